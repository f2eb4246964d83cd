* a preamplifier netlist whose degeneration resistor joins nets that are not named xp and xn
.subckt preamp vdd vss inp inn outp outn ibias
XM1P yp inp sp sp sky130_fd_pr__pfet_g5v0d10v5 w=600.0 l=2.0
XM1N yn inn sn sn sky130_fd_pr__pfet_g5v0d10v5 w=600.0 l=2.0
XRS1 sp sn vss sky130_fd_pr__res_xhigh_po_1p41 l=9.826
.ends preamp
