* uxmal-drift timed path: {{title}}
{{models}}
{{includes}}
.temp {{temp}}
.option method={{method}}{{options}}

vvdd vdd 0 {{vdd}}

* The chain input rises, holds until the chain has settled, and falls
vin in 0 pwl({{pwl}})

* Stages s<k> drive n<k>; receivers r<k>_<j> and e load them
{{instances}}

* 2 fF of wire on each stage net, the kit's middle load on each receiver output
{{loads}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran {{step}} {{stop}} 0 {{step}}
wrdata path.dat {{nodes}}
.endc
.end
