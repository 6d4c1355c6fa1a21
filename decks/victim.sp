* uxmal-drift victim net: {{title}}
{{models}}
{{includes}}
.temp {{temp}}
.option method={{method}} {{options}}
.param vdd={{vdd}}

vvdd vdd 0 {vdd}

* Every slot: the receiver's pin is the victim net, held to its quiet rail by R and
* coupled by Cc to an attacker that ramps across VDD; the cell output carries the
* reference load. The victim nets are written by wrdata for the bench to read.
{{instances}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
{{control}}
.endc
.end
