* pulse bench of the rail clamp
{% import "clamp.sp.j2" as clamp %}
{% import "physical.sp.j2" as physical %}
{% set edges %}{{ rise | number }} {{ fall | number }} {{ width | number }} 1{% endset %}
.include "{{ header }}"
.include "{{ netlist }}"
* At the default trtol the firing edge is stepped over and the peak reads up to 0.7 V low.
* KLU runs the extracted netlist about 2.5 times faster than the default solver.
* Source stepping is kept: gmin stepping found a false operating point (s at -1.3 V) at ss_cold when it was solved at the precharged rail.
.option trtol=0.2 noinit klu gminsteps=0

* clamp and its trim pins
xdut vdd 0 trim0 trim1 trim2 trim3 clamp
{{ clamp.tied(levels) }}
vsense rail vdd 0

* surge and load
isurge 0 rail pulse(0 {{ surge | number }} {{ (start + delay) | number }} {{ edges }})
cload rail 0 {{ load | number }}

* precharge source, from 0 V so that every operating point is the discharged clamp
rprecharge rail supply {{ precharge_ohm | number }}
vsupply supply 0 pwl(0 0 {{ precharge_up | number }} {vdd})

* The ramp source stays open until run C, where it is made stiff by altering rforce.
rforce rail force 1e12
vforce force 0 pwl(0 0 {{ ramp_up | number }} {{ ramp_top | number }} {{ (ramp_up + ramp_dwell) | number }} {{ ramp_top | number }} {{ ramp_end | number }} {{ ramp_bottom | number }})

.control
{% if osdi %}
pre_osdi {{ osdi }}
{% endif %}
set num_threads=1

{% if surges %}
* Stop a surge run once the rail passes stop_v, above the 6.0 V row. The kit's models have no junction
* breakdown, and with the big FET at a quarter of its width ngspice crawled for minutes near 6.5 V.
stop when v(vdd) > {{ stop_v | number }}

* run A, surge on the rail once it is precharged
tran 1n {{ (recovery + 1e-6) | number }} 0 50n
{% if waveforms %}
wrdata surge_a.dat v(vdd)
{% endif %}
meas tran zero_a find v(vdd) at=0
meas tran start_a find v(vdd) at={{ (start + delay / 2) | number }}
meas tran peak_a max v(vdd) from={{ start | number }}
{% if gate %}
meas tran gate_min min v(xdut.g) from={{ (plateau + firing) | number }} to={{ (plateau + width) | number }}
{% endif %}
meas tran recovered find v(vdd) at={{ recovery | number }}
{% if surge_probes or surge_gate %}
{{ physical.measures("_a", surge_probes, surge_gate, (0, start), span=(plateau + width + fall + settle, recovery)) }}
{% endif %}

* run B from 0 V
{% if fresh %}
{# The reset drops the stop and every alter with the rest of run A. #}
reset
stop when v(vdd) > {{ stop_v | number }}
{% endif %}
alter @vsupply[pwl] = [ 0 0 {{ precharge_up | number }} 0 ]
alter @isurge[pulse] = [ 0 {{ surge | number }} {{ delay | number }} {{ edges }} ]
tran 1n {{ discharged_end | number }} 0 50n
{% if waveforms %}
wrdata surge_b.dat v(vdd)
{% endif %}
meas tran start_b find v(vdd) at={{ (delay / 2) | number }}
meas tran peak_b max v(vdd)
{% if surge_probes or surge_gate %}
{{ physical.measures("_b", surge_probes, surge_gate, (0, delay / 2), span=(delay + rise + width + fall + settle, discharged_end)) }}
{% endif %}

{% endif %}
{% if stiff %}
* run C on the stiff ramp
{% if surges %}
delete all
{% else %}
* hold the precharge supply at 0 V, as run B leaves it
alter @vsupply[pwl] = [ 0 0 {{ precharge_up | number }} 0 ]
{% endif %}
alter @isurge[pulse] = [ 0 0 {{ delay | number }} {{ edges }} ]
alter rforce 1m
{% if gear %}
option method=gear
{% endif %}

* Stop once a probed node leaves the rails. In false states the detector node ran to -133 kV and the sense
* node to 830 V, across poly bodies whose resistance the kit's voltage coefficient makes negative.
{% if probes %}
{{ physical.stops(probes, low_v, high_v) }}
{% endif %}
tran 100n {{ ramp_end | number }} 0 200n
meas tran trip_up find v(vdd) when i(vsense)={{ threshold | number }} rise=1
meas tran hold find v(vdd) when i(vsense)={{ threshold | number }} fall=last
{% if probes or gate %}
{{ physical.measures("", probes, gate, (end_from, ramp_end)) }}
{% endif %}
{% endif %}
quit
.endc
.end
