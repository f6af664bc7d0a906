* power-up ramp time bench of the rail clamp
{% import "clamp.sp.j2" as clamp %}
{% import "physical.sp.j2" as physical %}
.include "{{ header }}"
.include "{{ netlist }}"
.option noinit klu

* clamp and its trim pins
xdut vdd 0 trim0 trim1 trim2 trim3 clamp
{{ clamp.tied(levels) }}
vsense rail vdd 0

* rail from 0 V in a straight line, then held at vdd
vramp rail 0 pwl(0 0 {{ up | number }} {{ vdd | number }} {{ end | number }} {{ vdd | number }})

.control
set num_threads=1
save v(vdd) {{ probes | join(" ") }}{% for net in nets %} v(xdut.{{ net }}){% endfor %}{% if gate %} i(vsense) v(xdut.g){% endif %}

{% if nets %}
{{ physical.stops(nets, low_v, high_v) }}
{% endif %}
{% if gear %}
option method=gear
{% endif %}

* run one step past the hold, whose end the last time point can miss by rounding
tran {{ step | number }} {{ (end + step) | number }} 0 {{ step | number }}

* shunt current summed over the big FET's fingers
let shunt = {{ probes | join(" + ") }}
meas tran start_{{ code }} find v(vdd) at=0
meas tran top_{{ code }} find v(vdd) at={{ up | number }}
meas tran end_{{ code }} find v(vdd) at={{ end | number }}
meas tran peak_{{ code }} max shunt
{% if nets or gate %}
{{ physical.measures("", nets, gate, (end - rest, end)) }}
{% endif %}
quit
.endc
.end
