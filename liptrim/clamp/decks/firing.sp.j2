* firing thresholds of the rail clamp's chain
{% import "clamp.sp.j2" as clamp %}
{% import "physical.sp.j2" as physical %}
.include "{{ header }}"
.include "{{ netlist }}"
.option noinit klu

* The copy of the clamp brings out x as a port, so that a source can hold the detector's node.
xdut vdd 0 trim0 trim1 trim2 trim3 x clamp
{{ clamp.tied(levels) }}
vrail vdd 0 pwl(0 0 {{ rise | number }} {{ rails[0] | number }})
vx x 0 pwl(0 0 {{ rise | number }} 0 {{ (rise + sweep) | number }} {{ top | number }} {{ end | number }} 0)

.control
set num_threads=1
{% for rail in rails %}

* rail at {{ rail | number }} V
{% if not loop.first %}
{# Reset before each later rail, so that it keeps nothing of the rail before; the reset also drops every stop and alter. #}
reset
{% endif %}
alter @vrail[pwl] = [ 0 0 {{ rise | number }} {{ rail | number }} ]
{% if probes %}
{{ physical.stops(probes, low_v, rail + margin_v) }}
{% endif %}
tran {{ step | number }} {{ end | number }} 0 {{ step | number }}
meas tran rail_{{ loop.index0 }} find v(vdd) at={{ rise | number }}
meas tran fire_{{ loop.index0 }} find v(x) when v(xdut.g)={{ (rail / 2) | number }} rise=1
meas tran fall_{{ loop.index0 }} find v(x) when v(xdut.g)={{ (rail / 2) | number }} fall=1
{% if probes or gate %}
let inflow = -i(vrail)
{{ physical.measures("_" ~ loop.index0, probes, gate, (0, rise), "inflow") }}
{% endif %}
{% endfor %}
quit
.endc
.end
