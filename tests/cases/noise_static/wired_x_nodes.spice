* a preamplifier netlist with wiring resistance, whose devices sit on subnodes of xp and xn
.subckt preamp vdd vss inp inn outp outn ibias
XM1P yp inp xp_t0 xp_t0 sky130_fd_pr__pfet_g5v0d10v5 w=600.0 l=2.0
XM1N yn inn xn_t0 xn_t0 sky130_fd_pr__pfet_g5v0d10v5 w=600.0 l=2.0
XRS1 xp_t1 xn_t1 vss sky130_fd_pr__res_xhigh_po_1p41 l=9.826
R0 xp xp_t0 12.5
R1 xp xp_t1 8.25
R2 xn xn_t0 12.5
R3 xn xn_t1 8.25
C0 xp vss 1f
.ends preamp
