* operating rail bench of the rail clamp
{% import "clamp.sp.j2" as clamp %}
{% import "physical.sp.j2" as physical %}
.include "{{ header }}"
.include "{{ netlist }}"
* The options are the pulse bench's, so that the clamp fires as it does in run A.
.option trtol=0.2 noinit klu gminsteps=0

* clamp and its trim pins
xdut vdd 0 trim0 trim1 trim2 trim3 clamp
{{ clamp.tied(levels) }}
vsense rail vdd 0

* surge and load
isurge 0 rail pulse(0 {{ surge | number }} {{ (start + delay) | number }} {{ rise | number }} {{ fall | number }} {{ width | number }} 1)
cload rail 0 {{ load | number }}

* precharge source, from 0 V so that every operating point is the discharged clamp
rprecharge rail supply {{ precharge_ohm | number }}
vsupply supply 0 pwl(0 0 {{ precharge_up | number }} {{ precharge_v | number }})

* stiff source at the test rail, switched on at the end of the surge's fall
sforce rail force close 0 forcing
.model forcing sw vt=0.5 vh=0 ron={{ ron | number }} roff={{ roff | number }}
vforce force 0 {{ forced | number }}
vclose close 0 pwl(0 0 {{ close | number }} 0 {{ (close + edge) | number }} 1)

.control
set num_threads=1

* Stop once the rail passes stop_v, as the pulse bench does, because a weak clamp crawls there.
stop when v(vdd) > {{ stop_v | number }}
{% if gear %}
option method=gear
{% endif %}

* surge, then the forced rail
tran 1n {{ end | number }} 0 {{ step | number }}
meas tran zero find v(vdd) at=0
meas tran start find v(vdd) at={{ (start + delay / 2) | number }}
meas tran peak max v(vdd) from={{ start | number }}
meas tran fired min i(vsense) from={{ (plateau + firing) | number }} to={{ (plateau + width) | number }}
meas tran rail find v(vdd) at={{ read | number }}
meas tran left find i(vsense) at={{ read | number }}
{% if probes or gate %}
{{ physical.measures("", probes, gate, (0, start), span=(close + settle, end)) }}
{% endif %}
quit
.endc
.end
