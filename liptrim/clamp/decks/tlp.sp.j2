* pulsed I-V bench of the rail clamp
{% import "clamp.sp.j2" as clamp %}
{% import "physical.sp.j2" as physical %}
{% set edges %}{{ rise | number }} {{ rise | number }} {{ width | number }} 1{% endset %}
.include "{{ header }}"
.include "{{ netlist }}"
* The window read is settled, so the pulse bench's tight trtol is not kept; with it, the step at 2 A from
* 3.3 V fell below the smallest allowed.
.option noinit klu gminsteps=0

* clamp and its trim pins
xdut vdd 0 trim0 trim1 trim2 trim3 clamp
{{ clamp.tied(levels) }}
vsense rail vdd 0

* current pulse, altered for each amplitude and start, into the rail with the surge's load
* Without the load the rail's edge outran the solver (timestep too small at 0.05 A from 3.3 V). In 100 ns
* the load settles long before the read window, as the clamp's on-resistance is a few ohms.
ipulse 0 rail pulse(0 {{ pulses[0][2] | number }} {{ rail_start | number }} {{ edges }})
cload rail 0 {{ load | number }}

* precharge source, from 0 V so that every operating point is the discharged clamp
rprecharge rail supply {{ precharge_ohm | number }}
vsupply supply 0 pwl(0 0 {{ precharge_up | number }} {vdd})

.control
set num_threads=1
{% for start, index, amplitude in pulses %}
{% set begin = rail_start if start == "rail" else zero_start %}
{% set tag = start ~ "_" ~ index %}

* pulse {{ index }} from the {{ "rail at " ~ vdd_text if start == "rail" else "discharged rail" }}
{% if not loop.first %}
{# Reset before each later pulse, so that it keeps nothing of the pulse before; the reset also drops every stop and alter. #}
reset
{% endif %}
{% if start == "zero" %}
alter @vsupply[pwl] = [ 0 0 {{ precharge_up | number }} 0 ]
{% endif %}
alter @ipulse[pulse] = [ 0 {{ amplitude | number }} {{ begin | number }} {{ edges }} ]
{% if gear %}
option method=gear
{% endif %}
tran 1n {{ (begin + 2 * rise + width + tail) | number }} 0 20n
meas tran start_{{ tag }} find v(vdd) at={{ (begin - rise) | number }}
meas tran v_{{ tag }} avg v(vdd) from={{ (begin + rise + width - window) | number }} to={{ (begin + rise + width) | number }}
meas tran i_{{ tag }} avg i(vsense) from={{ (begin + rise + width - window) | number }} to={{ (begin + rise + width) | number }}
{% if probes or gate %}
{{ physical.measures("_" ~ tag, probes, gate, (0, begin - rise), span=(0, begin + rise + width)) }}
{% endif %}
destroy all
{% endfor %}
quit
.endc
.end
