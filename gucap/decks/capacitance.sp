{% import "_macros.sp" as spice with context %}
{% include "_head.sp" %}
* side inputs at {{ state }}
{% for name, level in sides %}
{{ spice.level(name, vdd * level) }}
{% endfor %}

* pin driven by the driver waveform, up and then down, or one edge of the two in a deck of its own
v{{ pin }} {{ pin }} 0 pwl({{ pin_wave }})
{{ spice.instance(cell, ports, cell) }}
cload {{ output }} 0 {{ load }}f

* step bound over each hold
{% for line in bound %}
{{ line }}
{% endfor %}

.control
{{ spice.tran() }}
{% include "_charges.sp" %}
.endc
.end
