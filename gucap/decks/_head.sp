{% import "_macros.sp" as spice with context %}
* {{ title }}
.include "{{ model }}"
.include "{{ netlist }}"
{% if start in ("low", "high") %}
.include "{{ rail_netlist }}"
{% endif %}
.temp {{ temperature }}
.option {{ options }}

{{ spice.supply() }}
vss vss 0 0
