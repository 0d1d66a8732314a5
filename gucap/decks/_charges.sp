* the running integral serves both edges, since $& gives a crossing time to six digits, too few after a hold
let charge_run = integ(i(v{{ pin }}))
{% if rise_start is not none %}
meas tran rise_from find charge_run when v({{ pin }})={{ rise_low }} rise=1 td={{ rise_start }}p
meas tran rise_to find charge_run when v({{ pin }})={{ rise_high }} rise=1 td={{ rise_start }}p
let rise_charge = rise_to - rise_from
print rise_charge
meas tran settled_low find v({{ output }}) at={{ rise_start }}p
meas tran settled_high find v({{ output }}) at={{ first_end }}p
meas tran drift_low find v({{ output }}) at={{ drift_low }}p
meas tran drift_high find v({{ output }}) at={{ drift_high }}p
{% endif %}
{% if fall_start is not none %}
meas tran fall_from find charge_run when v({{ pin }})={{ fall_high }} fall=1 td={{ fall_start }}p
meas tran fall_to find charge_run when v({{ pin }})={{ fall_low }} fall=1 td={{ fall_start }}p
let fall_charge = fall_to - fall_from
print fall_charge
meas tran settled_end find v({{ output }}) at={{ stop - 2 }}p
meas tran drift_end find v({{ output }}) at={{ drift_end }}p
{% endif %}
