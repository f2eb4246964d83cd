* a cell with kit resistors and a capacitor beside its transistors
.subckt half vdd vss in out
X1 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.0 l=20.0
X2 vdd out vss sky130_fd_pr__res_xhigh_po_1p41 l=4.9
X3 out vss sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
X4 mid vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.0
+ l=4.0 nf=2
.ends half
