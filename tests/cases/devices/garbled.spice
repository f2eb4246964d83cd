* a device line cut short
.subckt levelshift vdd vddl vss in out outb
X2 b inb sky130_fd_pr__nfet_g5v0d10v5 w=2.09 l=0.5
.ends
