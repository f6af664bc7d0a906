* Fingers written both ways: NAME_k instances and the elements NAME[k] of an xschem instance array
.subckt clamp vdd vss g
XMBIG[2] vdd g vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=1 mult=1 m=1
XMBIG[1] vdd g vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=1 mult=1 m=1
XMBIG[0] vdd g vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=1 mult=1 m=1
XMP2_0 g x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=1 mult=1 m=1
XMP2_1 g x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=1 mult=1 m=1
XMS[1] k1 k1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=10 nf=1 mult=1 m=1
XMS[0] k2 k2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=10 nf=1 mult=1 m=1
XRT[1] x net1 vss sky130_fd_pr__res_xhigh_po W=0.35 L=10 mult=1 m=1
XRT[0] net1 vss vss sky130_fd_pr__res_xhigh_po W=0.35 L=10 mult=1 m=1
.ends
