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

* side inputs at each cell's state
{% for name, level in sides %}
v{{ name }} {{ name }} 0 pwl(0 0 {{ ramp }}p {{ vdd * level }})
{% endfor %}

* path input driven up and then down by the driver waveform
vin in 0 pwl({{ wave }})

* path stages, then the loads on their nets
{% for cell in cells %}
x{{ cell.instance }} {{ cell.ports }} {{ cell.cell }}
{% endfor %}
{% for name, net, load in capacitors %}
cload_{{ name }} {{ net }} 0 {{ load }}f
{% endfor %}
{% if bound %}

* step bound over each edge's window
{% for line in bound %}
{{ line }}
{% endfor %}
{% endif %}

.control
* save only the path's nets, which keeps a long run's vectors small
save {{ saved | join(" ") }}
tran {{ print_step }}p {{ stop }}p 0 {{ max_step }}p uic
{% for measure in measures %}
meas tran {{ measure.name }} trig v({{ measure.source }}) val={{ measure.source_level }} {{ measure.source_edge }}=1 td={{ measure.start }}p targ v({{ measure.target }}) val={{ measure.target_level }} {{ measure.target_edge }}=1 td={{ measure.start }}p
{% endfor %}
{% for finish in finishes %}
meas tran {{ finish.name }} when v(out)={{ finish.level }} {{ finish.edge }}=1 td={{ finish.start }}p
{% endfor %}
meas tran settled_low find v(out) at={{ rise_start }}p
meas tran settled_high find v(out) at={{ first_end }}p
meas tran settled_end find v(out) at={{ stop - 2 }}p
meas tran drift_low find v(out) at={{ drift_low }}p
meas tran drift_high find v(out) at={{ drift_high }}p
meas tran drift_end find v(out) at={{ drift_end }}p
.endc
.end
