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

* step bound over each edge's window
{% for line in bound %}
{{ line }}
{% endfor %}

.control
{{ spice.tran() }}
{% for edge in edges %}
meas tran {{ edge.output }}_delay trig v({{ pin }}) val={{ edge.input_mid }} {{ edge.input }}=1 td={{ edge.start }}p targ v({{ output }}) val={{ edge.output_mid }} {{ edge.output }}=1 td={{ edge.start }}p
meas tran {{ edge.output }}_transition trig v({{ output }}) val={{ edge.output_first }} {{ edge.output }}=1 td={{ edge.start }}p targ v({{ output }}) val={{ edge.output_second }} {{ edge.output }}=1 td={{ edge.start }}p
{% endfor %}
{% include "_charges.sp" %}
.endc
.end
