* A clamp without a poly resistor
.subckt clamp vdd vss trim0 trim1 trim2 trim3
X0 vdd g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5
.ends
