* {{ title }}
.include "{{ model }}"
.include "{{ driver_netlist }}"
{% if cell and netlist != driver_netlist %}
.include "{{ netlist }}"
{% endif %}
.temp {{ temperature }}
.option {{ options }}

* supply ramp from 0 V, started with uic
vdd vdd 0 pwl(0 0 {{ ramp }}p {{ vdd }})
vss vss 0 0
{% if cell %}

* side inputs at {{ state }}
{% for name, level in sides %}
v{{ name }} {{ name }} 0 pwl(0 0 {{ ramp }}p {{ vdd * level }})
{% endfor %}
{% endif %}

* driver input up and then down, so that the pin falls and then rises
vin in 0 pwl({{ driver_wave }})
xdriver {{ driver_ports }} {{ driver }}
vprobe drive {{ pin }} 0
{% if cell %}
x{{ cell }} {{ ports }} {{ cell }}
cload {{ output }} 0 {{ load }}f
{% else %}
cpin {{ pin }} 0 {{ capacitance }}f
{% endif %}

.control
tran {{ print_step }}p {{ stop }}p 0 {{ max_step }}p uic
meas tran fall_high when v({{ pin }})={{ fall_high }} fall=1 td={{ fall_start }}p
meas tran fall_low when v({{ pin }})={{ fall_low }} fall=1 td={{ fall_start }}p
meas tran fall_charge integ i(vprobe) from=$&fall_high to=$&fall_low
meas tran fall_delay trig v(in) val={{ in_rise_mid }} rise=1 td={{ fall_start }}p targ v({{ pin }}) val={{ fall_mid }} fall=1 td={{ fall_start }}p
meas tran fall_transition trig v({{ pin }}) val={{ fall_high }} fall=1 td={{ fall_start }}p targ v({{ pin }}) val={{ fall_low }} fall=1 td={{ fall_start }}p
meas tran rise_low when v({{ pin }})={{ rise_low }} rise=1 td={{ rise_start }}p
meas tran rise_high when v({{ pin }})={{ rise_high }} rise=1 td={{ rise_start }}p
meas tran rise_charge integ i(vprobe) from=$&rise_low to=$&rise_high
meas tran rise_delay trig v(in) val={{ in_fall_mid }} fall=1 td={{ rise_start }}p targ v({{ pin }}) val={{ rise_mid }} rise=1 td={{ rise_start }}p
meas tran rise_transition trig v({{ pin }}) val={{ rise_low }} rise=1 td={{ rise_start }}p targ v({{ pin }}) val={{ rise_high }} rise=1 td={{ rise_start }}p
{% if cell %}
meas tran settled_first find v({{ output }}) at={{ fall_start }}p
meas tran settled_second find v({{ output }}) at={{ rise_start }}p
meas tran settled_end find v({{ output }}) at={{ stop - 2 }}p
{% endif %}
.endc
.end
