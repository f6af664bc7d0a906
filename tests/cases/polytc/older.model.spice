* Stand-in poly resistor card with its coefficients on the instances
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub
+ w=1 l=1
.param leff = {l-0.06}
rend1 r0 t1 r = 100
+ tc1 = -4e-4
+ tc2 = -1e-5
rend2 t2 r1 r = 100
+ tc1 = -4e-4
+ tc2 = -1e-5
rbody t1 t2 r = {2000*leff/w*(1+1e-3*abs(v(t1,t2)))}
+ tc1 = -1.5e-3
+ tc2 = 2e-6
.ends sky130_fd_pr__res_xhigh_po
