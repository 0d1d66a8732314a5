* {{ title }}
.include "{{ model }}"
.include "{{ netlist }}"
.temp {{ temperature }}
* a 1 Tohm shunt on every node, the same as signoff's runs take for their operating point at -55 C
.option {{ options }} rshunt=1e12

* supply ramp from 0 V, started with uic
vdd vdd 0 pwl(0 0 {{ ramp }}p {{ vdd }})
vss vss 0 0
