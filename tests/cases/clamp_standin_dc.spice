* Stand-in clamp for the DC testbench
* It draws 1 mA per volt above 2.995 V, so it crosses 0.86 mA at 3.855 V. From 1.005 to 1.495 V it
* draws 5 mA, a false crossing that tb_dc must leave out, as its inner net x lies 2 V below ground
* from 0.995 to 1.525 V. The wider window keeps the ramp's interpolated samples at the edges out too.
* Above 9.995 V x is out of the rails again, so the current at 10 V is withheld.
.subckt clamp vdd vss trim0 trim1 trim2 trim3
bshunt vdd vss i = (v(vdd) > 1.005 && v(vdd) < 1.495) ? 5e-3 : 1e-3 * max(v(vdd) - 2.995, 0)
bx x vss v = ((v(vdd) > 0.995 && v(vdd) < 1.525) || v(vdd) > 9.995) ? -2 : 0.5 * v(vdd)
en1 n1 vss vdd vss 0.5
eg g vss vdd vss 0.2
es s vss vdd vss 0.1
.ends
