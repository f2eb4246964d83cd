* levelshift in the form of an extracted netlist, with two shorted dummies
.subckt levelshift vdd vddl vss in out outb
X0 vddl vddl vddl vddl sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.7308 ps=6.78 w=0.84 l=0.15
X1 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.3654 ps=4.26 w=0.42 l=0.15
X2 b inb vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.6061 pd=4.76 as=0.6061 ps=4.76 w=2.09 l=0.5
X3 outb b vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.5945 pd=4.68 as=0.5945 ps=4.68 w=2.05 l=0.5
X4 a b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X5 outb b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.189 pd=8.78 as=1.189 ps=8.78 w=4.1 l=0.5
X7 a in vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.6061 pd=4.76 as=0.6061 ps=4.76 w=2.09 l=0.5
X8 b a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X9 inb in vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X10 out outb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.5863 pd=11.52 as=1.5863 ps=11.52 w=5.47 l=0.5
X11 inb in vddl vddl sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X13 out outb vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.7946 pd=6.06 as=0.7946 ps=6.06 w=2.74 l=0.5
Cw0 a b 6.5374e-16
Cw11 b outb 1.5103e-15
.ends
