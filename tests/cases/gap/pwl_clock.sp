pwl switch gates with hand-computed crossings for the gap measurement

vphi1 phi1 0 pwl(0 3.3 500n 3.3 501n 0 1505n 0 1506.2n 3.3 2500n 3.3 2501n 0 3507n 0 3508n 3.3)
vphi1b phi1b 0 pwl(0 0 500.2n 0 502.2n 3.3 1503.5n 3.3 1504.5n 2.3 1506.5n 0 2500n 0 2500.6n 3.3 3507.6n 3.3 3509n 0)
vphi2 phi2 0 pwl(0 0 510n 0 511n 3.3 1500n 3.3 1502n 0 2506n 0 2508n 3.3 3500n 3.3 3501n 0)
vphi2b phi2b 0 pwl(0 3.3 509.6n 3.3 512n 0 1500n 0 1501n 3.3 2505n 3.3 2506n 0 3500.4n 0 3501.4n 3.3)

rphi1 phi1 0 100k
rphi1b phi1b 0 100k
rphi2 phi2 0 100k
rphi2b phi2b 0 100k

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 4u
wrdata clock_gates.txt v(phi1) v(phi1b) v(phi2) v(phi2b)
.endc
.end
