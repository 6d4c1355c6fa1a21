Deliberate test bugs: patches that tests/test_faults.py applies to a copy of the project, one at a time, with `patch -p1`. Each must make the tests it names fail, which shows that those tests guard the line the patch breaks.

| Patch | Breaks | Caught by |
|---|---|---|
| interpolate_first_bracket | VIVO interpolation always takes the first interval of each axis | test_vivo.py, a table bent in every axis |
| victim_gate_strict | the victim gate leaves out a point exactly at 0.4 VDD | test_victim.py, the gate at its limit |
| victim_gate_limit | the victim gate at 0.6 VDD | test_victim.py, the gate at its limit |
| miller_rail_zero | a Miller capacitance of zero at the quiet rail passes | test_firststage.py, the Miller curve just past its limit |
| summary_below_as_above | the VIVO summary counts a column below 0.1 VDD as above 1.0 VDD | test_cli.py, a column below apart from one above |
| summary_drops_unchecked | the VIVO summary drops a table without its noise_check row | test_cli.py, a table without its noise check |
| bench_vivo_drops_absent | the VIVO bench drops a listed cell that has no tables | test_cli.py, a listed cell without tables |
| state_unchecked | a VIVO table is built whatever state its grid was refined in | test_vivo.py, a table built in another state |
| stored_state_free | the flop's latches are left to the operating point | test_vivo.py, a CLK DUT alone and in the full deck |
| no_centre_checks | the refinement checks the midpoints of grid edges only | test_vivo.py, a bump inside a grid cell |
| points_share_transients | a table's points share transients, 48 DUT slots to a deck | test_vivo.py, a point alone and among the points of its table |
| timing_fastest_state | an arc carries the fastest of its side states | test_timing.py, the slowest state in both orders |
| timing_edges_swapped | the output rise is written as the fall and the fall as the rise | test_timing.py, each edge under its own name |
| timing_no_centre_checks | the timing refinement checks the midpoints of grid edges only | test_timing.py, a bump inside a cell |
| timing_coarse_step | a fast output edge keeps the 10 ps time step | test_timing.py, one point against ngspice's measures |
