* power-up ramp time bench of the rail clamp
{% import "clamp.sp.j2" as clamp %}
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
save v(vdd) {{ probes | join(" ") }}

* run one step past the hold, whose end the last time point can miss by rounding
tran {{ step | number }} {{ (end + step) | number }} 0 {{ step | number }}

* shunt current summed over the big FET's fingers
let shunt = {{ probes | join(" + ") }}
meas tran start_{{ code }} find v(vdd) at=0
meas tran top_{{ code }} find v(vdd) at={{ up | number }}
meas tran end_{{ code }} find v(vdd) at={{ end | number }}
meas tran peak_{{ code }} max shunt
quit
.endc
.end
