{% include "_head.sp" %}
* side inputs at {{ state }}
{% for name, level in sides %}
v{{ name }} {{ name }} 0 pwl(0 0 {{ ramp }}p {{ vdd * level }})
{% endfor %}

* pin driven by the driver waveform, rising then falling
v{{ pin }} {{ pin }} 0 pwl({{ pin_wave }})
x{{ cell }} {{ ports }} {{ cell }}
cload {{ output }} 0 {{ load }}f

* step bound over each hold
{% for line in bound %}
{{ line }}
{% endfor %}

.control
tran {{ print_step }}p {{ stop }}p 0 {{ max_step }}p uic
* the running integral serves both edges, since $& gives a crossing time to six digits, too few after a hold
let charge_run = integ(i(v{{ pin }}))
meas tran rise_from find charge_run when v({{ pin }})={{ rise_low }} rise=1 td={{ rise_start }}p
meas tran rise_to find charge_run when v({{ pin }})={{ rise_high }} rise=1 td={{ rise_start }}p
meas tran fall_from find charge_run when v({{ pin }})={{ fall_high }} fall=1 td={{ fall_start }}p
meas tran fall_to find charge_run when v({{ pin }})={{ fall_low }} fall=1 td={{ fall_start }}p
let rise_charge = rise_to - rise_from
let fall_charge = fall_to - fall_from
print rise_charge
print fall_charge
meas tran settled_low find v({{ output }}) at={{ rise_start }}p
meas tran settled_high find v({{ output }}) at={{ first_end }}p
meas tran settled_end find v({{ output }}) at={{ stop - 2 }}p
meas tran drift_low find v({{ output }}) at={{ drift_low }}p
meas tran drift_high find v({{ output }}) at={{ drift_high }}p
meas tran drift_end find v({{ output }}) at={{ drift_end }}p
.endc
.end
