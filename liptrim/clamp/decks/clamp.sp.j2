{# Trim pins of the clamp #}
{# Each macro takes the levels of trim0 to trim3 and leaves off its last newline, so that a call stands on its own line. #}

{# tie each pin to vdd or ground #}
{% macro tied(levels) -%}
vtrim0 trim0 {{ "vdd" if levels[0] else "0" }} 0
vtrim1 trim1 {{ "vdd" if levels[1] else "0" }} 0
vtrim2 trim2 {{ "vdd" if levels[2] else "0" }} 0
vtrim3 trim3 {{ "vdd" if levels[3] else "0" }} 0
{%- endmacro %}

{# let each pin follow vdd with its level as gain, so that a later run can alter the code #}
{% macro sources(levels) -%}
etrim0 trim0 0 vdd 0 {{ levels[0] }}
etrim1 trim1 0 vdd 0 {{ levels[1] }}
etrim2 trim2 0 vdd 0 {{ levels[2] }}
etrim3 trim3 0 vdd 0 {{ levels[3] }}
{%- endmacro %}

{# alter the gains of those sources to another code #}
{% macro retrim(levels) -%}
alter etrim0 gain={{ levels[0] }}
alter etrim1 gain={{ levels[1] }}
alter etrim2 gain={{ levels[2] }}
alter etrim3 gain={{ levels[3] }}
{%- endmacro %}
