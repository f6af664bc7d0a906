* {{ title }}
{% import "clamp.sp.j2" as clamp %}
{% import "physical.sp.j2" as physical %}
{# Keep both ramps at four points, because the standby run alters vramp's pwl in place. #}
{% set trip_ramp %}0 0 {{ lead_up | number }} {{ lead_v | number }} {{ slow | number }} {{ lead_v | number }} {{ end | number }} {{ top_v | number }}{% endset %}
{% set standby_ramp %}0 0 {{ standby_up | number }} {{ vdd | number }} {{ early | number }} {{ vdd | number }} {{ held | number }} {{ vdd | number }}{% endset %}
{% set trip_stop %}stop when time > {{ (slow + step) | number }} when i(vsense) > {{ (stop * threshold) | number }}{% endset %}
.include "{{ header }}"
.include "{{ netlist }}"
.option noinit klu

* clamp and its trim pins
xdut vdd 0 trim0 trim1 trim2 trim3 clamp
{{ clamp.sources(levels[first]) }}
vsense rail vdd 0
{% if temp is not none %}

* The trim is set at 25 C at every corner, and this line overrides the header's temperature.
.temp {{ temp | number }}
{% endif %}

* rail from 0 V, never an operating point near 3.3 V, where the poly resistors give false solutions
vramp rail 0 pwl({{ trip_ramp if codes else standby_ramp }})

.control
set num_threads=1
{% if codes %}

* stop each run once the clamp has fired on the slow part
{{ trip_stop }}
{% endif %}
{% for code in codes %}

* run at code {{ code }}
{% if not loop.first %}
{# Reset before each later run, so that it keeps nothing of the run before; the reset also drops every stop and alter. #}
reset
{{ trip_stop }}
{{ clamp.retrim(levels[code]) }}
{% endif %}
{% if probes %}
{{ physical.stops(probes, low_v, high_v) }}
{% endif %}
{% if gear %}
option method=gear
{% endif %}
tran {{ step | number }} {{ end | number }} 0 {{ step | number }}
meas tran zero_{{ code }} find v(vdd) at=0
meas tran base_{{ code }} find v(vdd) at={{ slow | number }}
meas tran start_{{ code }} find i(vsense) at={{ slow | number }}
meas tran trip_{{ code }} find v(vdd) when i(vsense)={{ threshold | number }} rise=1
{% if probes or gate %}
{{ physical.measures("_" ~ code, probes, gate, (0, slow)) }}
{% endif %}
{% endfor %}
{% if standby is not none %}

* standby run at code {{ standby }}
{% if codes %}
reset
alter @vramp[pwl] = [ {{ standby_ramp }} ]
{% if standby != first %}
{{ clamp.retrim(levels[standby]) }}
{% endif %}
{% endif %}
{% if probes %}
{{ physical.stops(probes, low_v, standby_v) }}
{% endif %}
{% if gear %}
option method=gear
{% endif %}
tran {{ standby_step | number }} {{ held | number }} 0 {{ standby_step | number }}
meas tran zero_standby find v(vdd) at=0
meas tran rail_standby find v(vdd) at={{ held | number }}
meas tran early_standby find i(vsense) at={{ early | number }}
meas tran leak_standby find i(vsense) at={{ held | number }}
{% if probes or gate %}
{{ physical.measures("_standby", probes, gate, (0, held)) }}
{% endif %}
{% endif %}
quit
.endc
.end
