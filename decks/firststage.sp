* uxmal-drift first-stage model: {{title}}
{{models}}
{{includes}}
.temp {{temp}}
.option method={{method}} {{options}}
.param vdd={{vdd}}

vvdd vdd 0 {vdd}

* DUTs per pin and sense; each of the three decks holds only its own:
* l   pin at its quiet rail, outputs free: the quiet levels of the first-stage outputs (ac, charge)
* m   pin at each point of its span with an AC source on it, every first-stage output
*     clamped at its quiet level: the Miller capacitance from each clamp's AC current (ac)
* a   pin at its quiet rail, one first-stage output driven by an AC source 10 mV below its
*     quiet level, and b 10 mV above: that node's own capacitance (ac)
* q   pin ramped slowly across the span, every first-stage output clamped at its quiet
*     level: the pin's static charge (charge)
* d   pin on sv, one first-stage output forced from so: that node's DC current (dc)
{{instances}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
{{control}}
.endc
.end
