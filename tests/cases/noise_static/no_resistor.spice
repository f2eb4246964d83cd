* a preamplifier netlist that holds no kit resistor
.subckt preamp vdd vss inp inn outp outn ibias
XM1P yp inp xp xp sky130_fd_pr__pfet_g5v0d10v5 w=600.0 l=2.0
XCZP zp vdd sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
R1 xp xn 3.6k
.ends preamp
