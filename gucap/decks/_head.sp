* {{ title }}
.include "{{ model }}"
.include "{{ netlist }}"
.temp {{ temperature }}
.option method=gear reltol=1e-3 chgtol=1e-16

* supply ramp from 0 V, started with uic
vdd vdd 0 pwl(0 0 {{ ramp }}p {{ vdd }})
vss vss 0 0
