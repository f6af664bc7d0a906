* DC sweep bench of the rail clamp
{% import "clamp.sp.j2" as clamp %}
.include "{{ header }}"
.include "{{ netlist }}"
.option noinit klu

* clamp and its trim pins
xdut vdd 0 trim0 trim1 trim2 trim3 clamp
{{ clamp.tied(levels) }}
vsense rail vdd 0

* The rail is ramped up and down as a slow transient instead of a DC sweep. A DC sweep restarts a
* failed point from scratch and lands on false solutions, in which a poly resistor body is driven
* past the zero of its voltage coefficient (near 100 V), or jumps between the latch's two states.
vforce rail 0 pwl(0 0 {{ ramp | number }} {{ top | number }} {{ (2 * ramp) | number }} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) i(vsense) {% for net in nets %}v(xdut.{{ net }}) {% endfor %}{{ probes | join(" ") }}

* ramp at most one grid step a time step, then sample every grid step
tran {{ step | number }} {{ (2 * ramp) | number }} 0 {{ step | number }}
let body = {{ probes | join(" + ") }}
linearize {{ columns | join(" ") }}
wrdata {{ file }} {{ columns | join(" ") }}
quit
.endc
.end
