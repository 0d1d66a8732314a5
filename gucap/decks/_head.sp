* {{ title }}
.include "{{ model }}"
.include "{{ netlist }}"
{% if start in ("low", "high") %}
.include "{{ rail_netlist }}"
{% endif %}
.temp {{ temperature }}
.option {{ options }}

{% if start == "uic" %}
* supply ramp from 0 V, started with uic
vdd vdd 0 pwl(0 0 {{ ramp }}p {{ vdd }})
{% else %}
* supply at its level from the operating point on
vdd vdd 0 {{ vdd }}
{% endif %}
vss vss 0 0
