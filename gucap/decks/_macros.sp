{% macro level(name, volts) -%}
{% if start == "uic" -%}
v{{ name }} {{ name }} 0 pwl(0 0 {{ ramp }}p {{ volts }})
{%- else -%}
v{{ name }} {{ name }} 0 {{ volts }}
{%- endif %}
{%- endmacro %}
{% macro instance(name, ports, cell) -%}
{% if start in ("low", "high") -%}
* every internal node held at the {{ start }} rail until the hold starts
x{{ name }} {{ ports }} {{ "vss" if start == "low" else "vdd" }} {{ cell }}_from_rail
{%- else -%}
x{{ name }} {{ ports }} {{ cell }}
{%- endif %}
{%- endmacro %}
{% macro tran() -%}
tran {{ print_step }}p {{ stop }}p 0 {{ max_step }}p{{ " uic" if start == "uic" }}
{%- endmacro %}
