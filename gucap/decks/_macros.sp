{% macro supply() -%}
{% if start == "op" -%}
* supply at its level from the operating point on
vdd vdd 0 {{ vdd }}
{%- else -%}
* supply ramp from 0 V, started with uic
vdd vdd 0 pwl(0 0 {{ ramp }}p {{ vdd }})
{%- endif %}
{%- endmacro %}
{% macro level(name, volts) -%}
{% if start == "op" -%}
v{{ name }} {{ name }} 0 {{ volts }}
{%- else -%}
v{{ name }} {{ name }} 0 pwl(0 0 {{ ramp }}p {{ volts }})
{%- endif %}
{%- endmacro %}
{% macro instance(name, ports, cell) -%}
{% if start in ("low", "high") -%}
* every node that can float held at the {{ start }} rail through the supply ramp
x{{ name }} {{ ports }} {{ "vss" if start == "low" else "vdd" }} {{ cell }}_from_rail
{%- else -%}
x{{ name }} {{ ports }} {{ cell }}
{%- endif %}
{%- endmacro %}
{% macro tran() -%}
{% if start == "op" -%}
* Newton's method, then gmin and source stepping, and no transient fallback
optran 1 1 1 0 0 0
{% endif -%}
tran {{ print_step }}p {{ stop }}p 0 {{ max_step }}p{{ " uic" if start != "op" }}
{%- endmacro %}
