* a preamplifier netlist whose only kit resistor is a shorted dummy segment
.subckt preamp vdd vss inp inn outp outn ibias
XM1P yp inp xp xp sky130_fd_pr__pfet_g5v0d10v5 w=600.0 l=2.0
X3 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=9.83
.ends preamp
