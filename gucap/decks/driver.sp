{% import "_macros.sp" as spice with context %}
{% include "_head.sp" %}

* fixed driver into a capacitor of the capacitance slew's load
vin in 0 pwl({{ pin_wave }})
xdriver {{ ports }} {{ cell }}
cload out 0 {{ load }}f

* step bound over each hold
{% for line in bound %}
{{ line }}
{% endfor %}

.control
{{ spice.tran() }}
meas tran rise_transition trig v(out) val={{ rise_first }} rise=1 td={{ fall_start }}p targ v(out) val={{ rise_second }} rise=1 td={{ fall_start }}p
meas tran fall_transition trig v(out) val={{ fall_first }} fall=1 td={{ rise_start }}p targ v(out) val={{ fall_second }} fall=1 td={{ rise_start }}p
meas tran settled_end find v(out) at={{ stop - 2 }}p
.endc
.end
