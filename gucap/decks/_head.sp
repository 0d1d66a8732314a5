* {{ title }}
.include "{{ model }}"
.include "{{ netlist }}"
.temp {{ temperature }}
.option {{ options }}

* supply ramp from 0 V, started with uic
vdd vdd 0 pwl(0 0 {{ ramp }}p {{ vdd }})
vss vss 0 0
