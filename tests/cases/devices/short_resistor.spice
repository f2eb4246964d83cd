* a resistor line cut short
.subckt half vdd vss in out
X1 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.0 l=20.0
X2 vdd out sky130_fd_pr__res_xhigh_po_1p41 l=4.9
.ends half
