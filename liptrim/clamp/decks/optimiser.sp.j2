* {{ title }}
{% import "clamp.sp.j2" as clamp %}
{% macro pulse(amps, delay) %}0 {{ amps | number }} {{ delay | number }} {{ rise | number }} {{ fall | number }} {{ width | number }} 1{% endmacro %}
{% macro pwl(points) %}{% for time, value in points %}{{ " " if not loop.first else "" }}{{ time | number }} {{ value | number }}{% endfor %}{% endmacro %}
{# drive the rail from the stiff source along points, with the surge and the precharge off #}
{% macro stiff(points) -%}
alter rforce 1m
alter @vsupply[pwl] = [ {{ pwl(discharge) }} ]
alter @isurge[pulse] = [ {{ pulse(0.0, delay) }} ]
alter @vforce[pwl] = [ {{ pwl(points) }} ]
{%- endmacro %}
{{ header }}
.temp {{ temp | number }}
.include "{{ netlist }}"
* At the default trtol the firing edge is stepped over and the peak reads low.
* Source stepping is kept: gmin stepping found a false operating point at ss_cold when it was solved at the precharged rail.
.option trtol=0.2 noinit klu gminsteps=0

* clamp, with each trim pin following vdd when its bit is set
xdut vdd 0 trim0 trim1 trim2 trim3 clamp
{{ clamp.sources((0, 0, 0, 0)) }}
vsense rail vdd 0

* surge, load and precharge
isurge 0 rail pulse({{ pulse(0.0, delay) }})
cload rail 0 {{ load | number }}
rprecharge rail supply {{ precharge_ohm | number }}
vsupply supply 0 pwl({{ pwl(discharge) }})

* stiff rail source, open until a run closes rforce
rforce rail force 1e12
vforce force 0 pwl({{ pwl(slow) }})

.control
set num_threads=1
{% for kind, code in runs %}

* {{ kind }} at code {{ code }}
{{ clamp.retrim(levels[code]) }}
{% if kind == "trip" %}
{{ stiff(slow) }}
tran 50n {{ slow_end | number }} 0 50n
meas tran trip_{{ code }} find v(vdd) when i(vsense)={{ threshold | number }} td={{ lead_end | number }} rise=1
meas tran hold_{{ code }} find v(vdd) when i(vsense)={{ threshold | number }} fall=last
{% elif kind == "ramp" %}
{{ stiff(power_up) }}
tran 20n {{ ramp_end | number }} 0 50n
meas tran ramp_{{ code }} max i(vsense)
meas tran standby_{{ code }} find i(vsense) at={{ ramp_end | number }}
{% elif kind == "pulse" %}
alter rforce 1e12
alter @vsupply[pwl] = [ {{ pwl(precharge) }} ]
alter @isurge[pulse] = [ {{ pulse(surge, start + delay) }} ]
tran 1n {{ (recovery + 1e-6) | number }} 0 50n
meas tran start_a find v(vdd) at={{ (start + delay / 2) | number }}
meas tran peak_a max v(vdd) from={{ start | number }}
meas tran plateau_low min v(vdd) from={{ (plateau + settled) | number }} to={{ (plateau + width) | number }}
meas tran plateau_high max v(vdd) from={{ (plateau + settled) | number }} to={{ (plateau + width) | number }}
meas tran gate_min min v(xdut.g) from={{ (plateau + firing) | number }} to={{ (plateau + width) | number }}
meas tran recovered find v(vdd) at={{ recovery | number }}
alter @vsupply[pwl] = [ {{ pwl(discharge) }} ]
alter @isurge[pulse] = [ {{ pulse(surge, delay) }} ]
tran 1n {{ discharged_end | number }} 0 50n
meas tran start_b find v(vdd) at={{ (delay / 2) | number }}
meas tran peak_b max v(vdd)
{% endif %}
{% endfor %}
quit
.endc
.end
