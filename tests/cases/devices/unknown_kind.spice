* a device of a kind the bench does not hold
.subckt levelshift vdd vddl vss in out outb
X2 b inb vss vss sky130_fd_pr__nfet_05v0_nvt w=2.09 l=0.5
.ends
