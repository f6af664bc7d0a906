* Stand-in poly resistor card whose body coefficient is unreadable
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param leff = {l-0.06}
rend1 r0 t1 reshead r = 100
rend2 t2 r1 reshead r = 100
rbody t1 t2 resbody r = {2000*leff/w*(1+1e-3*abs(v(t1,t2)))}
.model resbody r tc1 = {-1.0e-3-5e-7*} tc2 = 3e-6 tnom = 25
.model reshead r tc1 = -4e-4 tc2 = -1e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
