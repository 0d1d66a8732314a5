* {{ title }}
.include "{{ model }}"
{% for netlist in netlists %}
.include "{{ netlist }}"
{% endfor %}
.temp {{ temperature }}
.option {{ options }}

* supply ramp from 0 V, started with uic
vdd vdd 0 pwl(0 0 {{ ramp }}p {{ vdd }})
vss vss 0 0

* side inputs at each stage's state
{% for name, level in sides %}
v{{ name }} {{ name }} 0 pwl(0 0 {{ ramp }}p {{ vdd * level }})
{% endfor %}

* path input driven up and then down by the driver waveform
vin in 0 pwl({{ wave }})
{% for stage in stages %}
x{{ stage.instance }} {{ stage.ports }} {{ stage.cell }}
{% endfor %}
cload out 0 {{ load }}f

.control
* save only the path's nets, since the 0.25 ps step makes every vector long
save {{ saved | join(" ") }}
tran {{ print_step }}p {{ stop }}p 0 {{ max_step }}p uic
{% for measure in measures %}
meas tran {{ measure.name }} trig v({{ measure.source }}) val={{ measure.source_level }} {{ measure.source_edge }}=1 td={{ measure.start }}p targ v({{ measure.target }}) val={{ measure.target_level }} {{ measure.target_edge }}=1 td={{ measure.start }}p
{% endfor %}
meas tran settled_low find v(out) at={{ rise_start }}p
meas tran settled_high find v(out) at={{ fall_start }}p
meas tran settled_end find v(out) at={{ stop - 2 }}p
meas tran drift_low find v(out) at={{ drift_low }}p
meas tran drift_high find v(out) at={{ drift_high }}p
meas tran drift_end find v(out) at={{ drift_end }}p
.endc
.end
