{# Physical range of a run #}
{# Each macro leaves off its last newline, so that a call stands on its own lines. #}

{# stop the run once a probed net leaves the rails, so that a false state costs seconds #}
{% macro stops(nets, low, high=none) -%}
{% filter trim %}
{% for net in nets %}
stop when v(xdut.{{ net }}) < {{ low | number }}
{% if high is not none %}
stop when v(xdut.{{ net }}) > {{ high | number }}
{% endif %}
{% endfor %}
{% endfilter %}
{%- endmacro %}

{# measure each probed net and the rail's top over the span (the whole run by default), and the rail current
   and gate over the rest window #}
{% macro measures(tag, nets, gate, rest, current="i(vsense)", span=none) -%}
{% set within %}{% if span is not none %} from={{ span[0] | number }} to={{ span[1] | number }}{% endif %}{% endset %}
{% filter trim %}
{% for net in nets %}
meas tran {{ net }}_min{{ tag }} min v(xdut.{{ net }}){{ within }}
meas tran {{ net }}_max{{ tag }} max v(xdut.{{ net }}){{ within }}
{% endfor %}
{% if nets %}
meas tran rail_top{{ tag }} max v(vdd){{ within }}
{% endif %}
{% if gate %}
meas tran rail_rest{{ tag }} max {{ current }} from={{ rest[0] | number }} to={{ rest[1] | number }}
meas tran gate_rest{{ tag }} max v(xdut.g) from={{ rest[0] | number }} to={{ rest[1] | number }}
{% endif %}
{% endfilter %}
{%- endmacro %}
