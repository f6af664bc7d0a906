* standby current of the rail clamp at several trim codes
{% import "clamp.sp.j2" as clamp %}
{% import "physical.sp.j2" as physical %}
.include "{{ header }}"
.include "{{ netlist }}"
.option noinit klu

* clamp and its trim pins, which follow the rail with the code's levels
xdut vdd 0 trim0 trim1 trim2 trim3 clamp
{{ clamp.sources(levels[codes[0]]) }}
vsense rail vdd 0
vforce rail 0 pwl(0 0 {{ up | number }} {vdd})

.control
{% if osdi %}
pre_osdi {{ osdi }}
{% endif %}
set num_threads=1
{% for code in codes %}

* code {{ code }}
{% if not loop.first %}
{# Reset before each later code, so that it keeps nothing of the code before; the reset also drops every stop and alter. #}
reset
{{ clamp.retrim(levels[code]) }}
{% endif %}
{% if probes %}
{{ physical.stops(probes, low_v, high_v) }}
{% endif %}
tran {{ step | number }} {{ end | number }} 0 {{ step | number }}
meas tran rail_{{ code }} find v(vdd) at={{ end | number }}
meas tran early_{{ code }} avg i(vsense) from={{ (early - settled) | number }} to={{ early | number }}
meas tran standby_{{ code }} avg i(vsense) from={{ early | number }} to={{ end | number }}
{% if probes or gate %}
{{ physical.measures("_" ~ code, probes, gate, (0, end)) }}
{% endif %}
{% endfor %}
quit
.endc
.end
