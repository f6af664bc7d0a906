{# findings of the poly study, with the figures of the runs #}
{% macro at(corner, row, scaling, index=0) %}{{ "%.3f" | format(poly[(corner, row)][scaling].values[index]) }}{% endmacro %}
{% macro micro(corner, row, scaling, index=0) %}{{ "%.2f" | format(poly[(corner, row)][scaling].values[index] * 1e6) }}{% endmacro %}

What the study shows
--------------------

The hold voltage, the latch's margin above the operating rail, moves the other way from what the unscaled runs
suggest. Unscaled it falls from {{ at("ss_cold", "pulse_hold", "unscaled") }} V at ``ss_cold`` to
{{ at("ss_hot", "pulse_hold", "unscaled") }} V at ``ss_hot``. With the combined card it is
{{ at("ss_cold", "pulse_hold", "combined") }} V cold and {{ at("ss_hot", "pulse_hold", "combined") }} V hot, and with
the older card {{ at("ss_cold", "pulse_hold", "older") }} V and {{ at("ss_hot", "pulse_hold", "older") }} V. A hot
``R_S`` is lower, so the stack carries more current at the sense threshold and its diode voltage rises. The
lowest hold of the study is {{ at("ss_cold", "pulse_hold", "combined") }} V, cold with the combined card, above the
3.45 V that keeps the clamp from latching on the operating rail.

The trip with the code set at 25 C follows the hold. At ``ss`` the unscaled trip falls from
{{ at("ss_cold", "trip", "unscaled") }} V at -40 C to {{ at("ss_hot", "trip", "unscaled") }} V at 125 C, while with
the combined card it rises from {{ at("ss_cold", "trip", "combined") }} V to {{ at("ss_hot", "trip", "combined") }} V,
and with the older card it lies at {{ at("ss_cold", "trip", "older") }} V and {{ at("ss_hot", "trip", "older") }} V.
Over the six corners of the study the trip spans {{ "%.3f" | format(trip_range.unscaled[0]) }} to
{{ "%.3f" | format(trip_range.unscaled[1]) }} V unscaled, {{ "%.3f" | format(trip_range.older[0]) }} to
{{ "%.3f" | format(trip_range.older[1]) }} V with the older card and {{ "%.3f" | format(trip_range.combined[0]) }} to
{{ "%.3f" | format(trip_range.combined[1]) }} V with the combined card, inside the 3.6 to 4.4 V of the stretch row
``trip_temperature`` in every case.

The detector's time constant grows at -40 C, because ``R_T`` rises by the card's factor while ``C_T`` barely
moves, so a power-up ramp lifts ``x`` further. The peak current of the 20 us power-up ramp at ``ss_cold`` is
{{ micro("ss_cold", "ramp_peak", "unscaled") }} uA unscaled, {{ micro("ss_cold", "ramp_peak", "older") }} uA with the
older card and {{ micro("ss_cold", "ramp_peak", "combined") }} uA with the combined card (at code 0), and at
``ff_cold`` {{ micro("ff_cold", "ramp_peak", "unscaled") }}, {{ micro("ff_cold", "ramp_peak", "older") }} and
{{ micro("ff_cold", "ramp_peak", "combined") }} uA. This is the stack's standby current, far from the 10 uA limit,
so the detector stays quiet.

{% if poly_misses %}
The rows of the study that miss are:

{% for judged in poly_misses %}
* ``{{ judged.limit_row }}``{{ " (stretch)" if judged.limit.stretch else "" }} at ``{{ judged.case }}`` ({{ judged.scaling }}): {{ judged | shown }} against {{ judged.limit | limit }}
{% endfor %}
{% else %}
No row of the study misses.
{% endif %}

{% if case_misses %}
The crossing cases miss {{ case_misses | length }} row(s), listed in the table above.
{% else %}
No crossing case misses a row.
{% endif %}
