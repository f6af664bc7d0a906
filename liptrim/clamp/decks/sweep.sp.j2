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
save v(vdd) i(vsense)
{% for code in codes %}

* code {{ code }}
{% if not loop.first %}
{{ clamp.retrim(levels[code]) }}
{% endif %}
tran {{ step | number }} {{ (2 * ramp) | number }} 0 {{ step | number }}
linearize v(vdd) i(vsense)
wrdata {{ files[code] }} v(vdd) i(vsense)
{% endfor %}
quit
.endc
.end
