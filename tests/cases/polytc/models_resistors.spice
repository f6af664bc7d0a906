* Stand-in poly resistor card with its coefficients on .model cards
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param leff = {l-0.06}
+ rhead = 100
+ rbody = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/w}
rend1 r0 t1 reshead r = {rhead}
rend2 t2 r1 reshead r = {rhead}
rbody t1 t2 resbody r = {rbody*(1+1e-3*abs(v(t1,t2)))}
.model resbody r tc1 = {-1.0e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 3e-6 tnom = 25
.model reshead r tc1 = -4e-4 tc2 = -1e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po

.subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=0.35 mult=mult
.ends sky130_fd_pr__res_xhigh_po_0p35
