* rail sweep of the clamp at several trim codes
{% import "clamp.sp.j2" as clamp %}
.include "{{ header }}"
.include "{{ netlist }}"
.option noinit klu

* clamp and its trim pins, which follow the rail with the code's levels
xdut vdd 0 trim0 trim1 trim2 trim3 clamp
{{ clamp.sources(levels[codes[0]]) }}
vsense rail vdd 0

* The rail is ramped up and down as a slow transient, as in the dc bench, to keep off false DC solutions.
vforce rail 0 pwl(0 0 {{ ramp | number }} {{ top | number }} {{ (2 * ramp) | number }} 0)

.control
{% if osdi %}
pre_osdi {{ osdi }}
{% endif %}
set num_threads=1
set wr_singlescale
set wr_vecnames
{% set columns %}v(vdd) i(vsense){% for net in nets %} v(xdut.{{ net }}){% endfor %}{% endset %}
save {{ columns }}
{% for code in codes %}

* code {{ code }}
{% if not loop.first %}
{# Reset before each later code, so that it keeps nothing of the code before; the reset also drops the save and every alter. #}
reset
save {{ columns }}
{{ clamp.retrim(levels[code]) }}
{% endif %}
tran {{ step | number }} {{ (2 * ramp) | number }} 0 {{ step | number }}
linearize {{ columns }}
wrdata {{ files[code] }} {{ columns }}
{% endfor %}
quit
.endc
.end
