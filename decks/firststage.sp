* uxmal-drift first-stage model: {{title}}
{{models}}
{{includes}}
.temp {{temp}}
.option method={{method}} {{options}}
.param vdd={{vdd}}

vvdd vdd 0 {vdd}

* Shared sweep nets of the DC DUTs: the pin on sv, the forced first-stage output on so
vsv sv 0 dc 0
vso so 0 dc 0

* Per pin and sense:
* l   pin at its quiet rail, outputs free: the quiet levels of the first-stage outputs
* q   pin ramped slowly across the span, every first-stage output clamped at its quiet
*     level: the pin's static charge and each clamp source's charge
* a   pin at its quiet rail, one first-stage output driven by an AC source at its quiet
*     level: that node's own capacitance
* d   pin on sv, one first-stage output forced from so: that node's DC current
{{instances}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
{{control}}
.endc
.end
