* power-up ramp bench of the rail clamp
{% import "clamp.sp.j2" as clamp %}
{% import "physical.sp.j2" as physical %}
.include "{{ header }}"
.include "{{ netlist }}"
.option noinit klu

* clamp and its trim pins
xdut vdd 0 trim0 trim1 trim2 trim3 clamp
{{ clamp.sources(levels[codes[0]]) }}
vsense rail vdd 0

* rail from 0 V, so the operating point is the discharged clamp
vramp rail 0 pwl(0 0 {{ up | number }} {{ vdd | number }} {{ end | number }} {{ vdd | number }})

.control
set num_threads=1
{% for code in codes %}

* run at code {{ code }}
{% if not loop.first %}
{# Reset before each later run, so that it keeps nothing of the run before; the reset also drops every stop and alter. #}
reset
{{ clamp.retrim(levels[code]) }}
{% endif %}
{% if probes %}
{{ physical.stops(probes, low_v, high_v) }}
{% endif %}
{% if gear %}
option method=gear
{% endif %}
tran 20n {{ end | number }} 0 50n
meas tran start_{{ code }} find v(vdd) at=0
meas tran top_{{ code }} find v(vdd) at={{ up | number }}
meas tran end_{{ code }} find v(vdd) at={{ end | number }}
meas tran peak_{{ code }} max i(vsense)
meas tran settled_{{ code }} find i(vsense) at={{ end | number }}
{% if probes or gate %}
{{ physical.measures("_" ~ code, probes, gate, (0, end)) }}
{% endif %}
{% endfor %}
quit
.endc
.end
