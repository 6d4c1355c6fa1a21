* uxmal-drift delay and transition: {{title}}
{{models}}
{{includes}}
.temp {{temp}}
.option method={{method}} {{options}}
.param vdd={{vdd}}

vvdd vdd 0 {vdd}

* One DUT copy per side state. Its input ramps from {{first}} at {{start}} s, holds, and
* ramps back; the output load and the ramps change with alter between points.
{{instances}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
{{control}}
.endc
.end
