* power-up ramp bench of the rail clamp
{% import "clamp.sp.j2" as clamp %}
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
{{ clamp.retrim(levels[code]) }}
{% endif %}
tran 20n {{ end | number }} 0 50n
meas tran start_{{ code }} find v(vdd) at=0
meas tran top_{{ code }} find v(vdd) at={{ up | number }}
meas tran end_{{ code }} find v(vdd) at={{ end | number }}
meas tran peak_{{ code }} max i(vsense)
meas tran settled_{{ code }} find i(vsense) at={{ end | number }}
{% endfor %}
quit
.endc
.end
