* uxmal-drift ring oscillator: {{title}}
{{models}}
{{includes}}
.temp {{temp}}
.option method={{method}}{{options}}

vvdd vdd 0 {{vdd}}

* B of the first nand3_1 rises at {{start}} s and starts the ring
vstart start 0 pwl(0 0 {{start}} 0 {{start_end}} {{vdd}})

* The stages: stage k drives n<k>, stage 1's input is the last stage's output
{{instances}}

* The wire of each stage, 2 fF to ground as in ring/ring.spef
{{wires}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran {{step}} {{stop}} 0 {{step}}
wrdata ring.dat v({{node}})
.endc
.end
