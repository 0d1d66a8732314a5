{% include "_head.sp" %}
* side inputs at {{ state }}
{% for name, level in sides %}
v{{ name }} {{ name }} 0 pwl(0 0 {{ ramp }}p {{ vdd * level }})
{% endfor %}

* pin driven by the driver waveform, rising then falling
v{{ pin }} {{ pin }} 0 pwl({{ pin_wave }})
x{{ cell }} {{ ports }} {{ cell }}
cload {{ output }} 0 {{ load }}f

.control
tran {{ print_step }}p {{ stop }}p 0 {{ max_step }}p uic
meas tran rise_low when v({{ pin }})={{ rise_low }} rise=1 td={{ rise_start }}p
meas tran rise_high when v({{ pin }})={{ rise_high }} rise=1 td={{ rise_start }}p
meas tran rise_charge integ i(v{{ pin }}) from=$&rise_low to=$&rise_high
meas tran fall_high when v({{ pin }})={{ fall_high }} fall=1 td={{ fall_start }}p
meas tran fall_low when v({{ pin }})={{ fall_low }} fall=1 td={{ fall_start }}p
meas tran fall_charge integ i(v{{ pin }}) from=$&fall_high to=$&fall_low
meas tran settled_low find v({{ output }}) at={{ rise_start }}p
meas tran settled_high find v({{ output }}) at={{ fall_start }}p
meas tran settled_end find v({{ output }}) at={{ stop - 2 }}p
meas tran drift_low find v({{ output }}) at={{ drift_low }}p
meas tran drift_high find v({{ output }}) at={{ drift_high }}p
meas tran drift_end find v({{ output }}) at={{ drift_end }}p
.endc
.end
