* held current into the rail clamp
{% import "clamp.sp.j2" as clamp %}
{% import "physical.sp.j2" as physical %}
.include "{{ header }}"
.include "{{ netlist }}"
.option trtol=0.2 noinit klu gminsteps=0

* clamp and its trim pins
xdut vdd 0 trim0 trim1 trim2 trim3 clamp
{{ clamp.tied(levels) }}
vsense rail vdd 0

* load, precharged from 0 V, then the current
cload rail 0 {{ load | number }}
rprecharge rail supply {{ precharge_ohm | number }}
vsupply supply 0 pwl(0 0 {{ precharge_up | number }} {vdd})
iheld 0 rail pwl({% for time, amps in current %} {{ time | number }} {{ amps | number }}{% endfor %} )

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
meas tran start find v(vdd) at={{ start | number }}
{% if window %}
meas tran level avg v(vdd) from={{ window[0] | number }} to={{ window[1] | number }}
meas tran low min v(vdd) from={{ window[0] | number }} to={{ window[1] | number }}
meas tran high max v(vdd) from={{ window[0] | number }} to={{ window[1] | number }}
{% else %}
{% for amps in held %}
meas tran held_{{ loop.index0 }} find v(vdd) when i(vsense)={{ amps | number }} rise=1
{% endfor %}
{% endif %}
{% if probes or gate %}
{{ physical.measures("", probes, gate, rest) }}
{% endif %}
quit
.endc
.end
