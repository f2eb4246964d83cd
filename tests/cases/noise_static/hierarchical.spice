* a preamplifier netlist whose resistors sit in a subcircuit of its own
.subckt rs a b vss
XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41 l=4.9
.ends rs
.subckt preamp vdd vss inp inn outp outn ibias
XM1P yp inp xp xp sky130_fd_pr__pfet_g5v0d10v5 w=600.0 l=2.0
XRS xp xn vss rs
.ends preamp
