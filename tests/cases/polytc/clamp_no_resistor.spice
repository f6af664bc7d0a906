* Stand-in clamp without a poly resistor
.subckt clamp vdd vss
Rw0 vdd vss 10k
Xmodel vdd vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends clamp
