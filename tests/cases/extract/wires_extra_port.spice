* the two gate wires with a vss port that the layout does not have
.subckt wires short long vss
XS short_drain short short_source vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XL long_drain long long_source vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends
