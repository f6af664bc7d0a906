* Stand-in clamp with two poly resistors, one continued onto a second line
.subckt clamp vdd vss
X0 vdd mid vss sky130_fd_pr__res_xhigh_po_0p35 l=14.08
X1 mid tap vss sky130_fd_pr__res_xhigh_po_0p35
+ l=9.68
Rw0 tap vss 23.5
.ends clamp
