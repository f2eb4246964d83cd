* two nfet_01v8 gates, each fed from its port through a metal 1 wire, 100 um (short) and 300 um (long)
.subckt wires short long
XS short_drain short short_source vsubs sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XL long_drain long long_source vsubs sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends
