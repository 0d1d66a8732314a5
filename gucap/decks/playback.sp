{% import "_macros.sp" as spice with context %}
* {{ title }}
.include "{{ model }}"
.include "{{ driver_netlist }}"
{% if cell and netlist != driver_netlist %}
.include "{{ netlist }}"
{% endif %}
{% if start in ("low", "high") %}
.include "{{ rail_netlist }}"
{% endif %}
.temp {{ temperature }}
.option {{ options }}

{{ spice.supply() }}
vss vss 0 0
{% if cell %}

* side inputs at {{ state }}
{% for name, level in sides %}
{{ spice.level(name, vdd * level) }}
{% endfor %}
{% endif %}

* driver input up and then down, so that the pin falls and then rises
vin in 0 pwl({{ driver_wave }})
xdriver {{ driver_ports }} {{ driver }}
vprobe drive {{ pin }} 0
{% if cell %}
{{ spice.instance(cell, ports, cell) }}
cload {{ output }} 0 {{ load }}f
{% else %}
cpin {{ pin }} 0 {{ capacitance }}f
{% endif %}

* step bound over each hold
{% for line in bound %}
{{ line }}
{% endfor %}

.control
{{ spice.tran() }}
* the running integral serves both edges, since $& gives a crossing time to six digits, too few after a hold
let charge_run = integ(i(vprobe))
meas tran rise_from find charge_run when v({{ pin }})={{ rise_low }} rise=1 td={{ rise_start }}p
meas tran rise_to find charge_run when v({{ pin }})={{ rise_high }} rise=1 td={{ rise_start }}p
meas tran fall_from find charge_run when v({{ pin }})={{ fall_high }} fall=1 td={{ fall_start }}p
meas tran fall_to find charge_run when v({{ pin }})={{ fall_low }} fall=1 td={{ fall_start }}p
let rise_charge = rise_to - rise_from
let fall_charge = fall_to - fall_from
print rise_charge
print fall_charge
meas tran fall_delay trig v(in) val={{ in_rise_mid }} rise=1 td={{ fall_start }}p targ v({{ pin }}) val={{ fall_mid }} fall=1 td={{ fall_start }}p
meas tran fall_transition trig v({{ pin }}) val={{ fall_high }} fall=1 td={{ fall_start }}p targ v({{ pin }}) val={{ fall_low }} fall=1 td={{ fall_start }}p
meas tran rise_delay trig v(in) val={{ in_fall_mid }} fall=1 td={{ rise_start }}p targ v({{ pin }}) val={{ rise_mid }} rise=1 td={{ rise_start }}p
meas tran rise_transition trig v({{ pin }}) val={{ rise_low }} rise=1 td={{ rise_start }}p targ v({{ pin }}) val={{ rise_high }} rise=1 td={{ rise_start }}p
{% if cell %}
meas tran settled_first find v({{ output }}) at={{ fall_start }}p
meas tran settled_second find v({{ output }}) at={{ first_end }}p
meas tran settled_end find v({{ output }}) at={{ stop - 2 }}p
{% endif %}
.endc
.end
