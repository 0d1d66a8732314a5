{% import "_macros.sp" as spice with context %}
{% include "_head.sp" %}
* side inputs of the vector {{ state }}
{% for name, level in sides %}
{{ spice.level(name, vdd * level) }}
{% endfor %}

* pin held at its level, then one edge by the driver waveform
v{{ pin }} {{ pin }} 0 pwl({{ pin_wave }})
{{ spice.instance(cell, ports, cell) }}
cload {{ output }} 0 {{ load }}f

* step bound over the hold and the edge's window
{% for line in bound %}
{{ line }}
{% endfor %}

.control
{{ spice.tran() }}
{% if output_edge %}
meas tran delay trig v({{ pin }}) val={{ input_mid }} {{ edge }}=1 td={{ start_time }}p targ v({{ output }}) val={{ output_mid }} {{ output_edge }}=1 td={{ start_time }}p
meas tran transition trig v({{ output }}) val={{ output_first }} {{ output_edge }}=1 td={{ start_time }}p targ v({{ output }}) val={{ output_second }} {{ output_edge }}=1 td={{ start_time }}p
{% endif %}
* the running integral, read at the pin's own slew thresholds
let charge_run = integ(i(v{{ pin }}))
meas tran charge_from find charge_run when v({{ pin }})={{ pin_first }} {{ edge }}=1 td={{ start_time }}p
meas tran charge_to find charge_run when v({{ pin }})={{ pin_second }} {{ edge }}=1 td={{ start_time }}p
let charge = charge_to - charge_from
print charge
meas tran settled_before find v({{ output }}) at={{ start_time }}p
meas tran settled_end find v({{ output }}) at={{ stop - 2 }}p
.endc
.end
