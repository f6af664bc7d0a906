* Poly resistors written as the extraction and the schematic write them, and one outside the clamp
.subckt clamp vdd vss trim0 trim1 trim2 trim3
X2 net_98_505__a_19701t0 s__a_3675_392t0 vss__label1xt86 sky130_fd_pr__res_xhigh_po_0p35 l=9.68
X8 g__a_395_n7758t4 vss__label1xt88 vss__label1xt87 sky130_fd_pr__res_xhigh_po_0p35 l=6.8
XRT_0 x net1 vss sky130_fd_pr__res_xhigh_po W=0.35 L=10.5 mult=1 m=1
XRS vdd vss vss sky130_fd_pr__res_xhigh_po W=0.35 L=19.5 mult=1 m=1
X0 vdd g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5
.ends
.subckt other a b
XR a b b sky130_fd_pr__res_xhigh_po W=0.35 L=10
.ends
