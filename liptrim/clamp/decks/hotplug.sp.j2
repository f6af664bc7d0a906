* hot-plug of the rail clamp
{% import "clamp.sp.j2" as clamp %}
{% import "physical.sp.j2" as physical %}
.include "{{ header }}"
.include "{{ netlist }}"
.option trtol=0.2 noinit klu gminsteps=0

* clamp and its trim pins
xdut vdd 0 trim0 trim1 trim2 trim3 clamp
{{ clamp.tied(levels) }}
vsense rail vdd 0

* stiff supply, plugged in discharged
rplug rail supply {{ source_ohm | number }}
vplug supply 0 pwl(0 0 {{ rise | number }} {vdd})

.control
{% if osdi %}
pre_osdi {{ osdi }}
{% endif %}
set num_threads=1
{% if probes %}
{{ physical.stops(probes, low_v, high_v) }}
{% endif %}
tran 1n {{ end | number }} 0 {{ step | number }}
meas tran zero find v(vdd) at=0
meas tran top find v(vdd) at={{ end | number }}
meas tran peak max i(vsense)
{% if probes or gate %}
{{ physical.measures("", probes, gate, rest) }}
{% endif %}
quit
.endc
.end
