# uxmal-drift

uxmal-drift is a regression bench for the input side of standard cells. It re-extracts cells of sky130_fd_sc_hd from the kit's layout with Magic, checks each extraction against the kit's netlist with netgen, measures the static and Miller pin capacitance of every input pin in ngspice at the corners tt, ss and ff, and writes the results as Liberty. It also builds VIVO noise tables, the receiver output peak that a triangle bump on a quiet input leaves, for every input pin and both senses, judges them against the ROP limits and plays them back against ngspice. A victim-net solver predicts the bump that a coupled attacker leaves on a quiet net from a first-stage model of the receiver pin, measured in ngspice, and is checked against ngspice on the extracted cells. The numbers are kept in long-format CSV files so that a model drop, an ngspice option change or a corner swap shows up on the pin that moved.

This release characterises six cells with both ngspice integration methods, trap and gear:

| Cell | Kind | Pins measured |
|---|---|---|
| sky130_fd_sc_hd__nand3_1 | single stage | A, B, C |
| sky130_fd_sc_hd__clkinv_8 | single stage | A |
| sky130_fd_sc_hd__a221oi_1 | single stage, 21 side states | A1, A2, B1, B2, C1 |
| sky130_fd_sc_hd__mux2i_2 | two-stage select | A0, A1, S |
| sky130_fd_sc_hd__ebufn_4 | three-state buffer | A, TE_B, and the output Z with the driver off |
| sky130_fd_sc_hd__sdfxtp_1 | scan flop | CLK, D, SCD, SCE |

The VIVO tables are kept in build/results/CORNER-METHOD/vivo.csv, and those of single-stage pins are written into the timing groups of written cells as Liberty noise groups; the tables of multi-stage pins (mux2i_2 S, ebufn_4 A and TE_B, the four sdfxtp_1 pins) stay in vivo.csv only. The delay and transition tables of the combinational arcs are measured by `make timing` and written for each cell whose own median error against the kit's tables is at most 10% at that corner, as grids/timing_write.csv records. A cell above it is written without timing, marked dont_use, and stands in signoff/pending. CI builds a fixed sample of them (ci/sample.toml), and lib/ holds the library that CI writes. Each corner's library is timed in an analysis of its own: the decision differs between corners for some cells, and OpenSTA, reading the three as corners of one analysis, warns (1111) and times a cell left out at one corner with another corner's tables (`missed:sta:multi_corner` in signoff/pending). A ring oscillator of the five combinational cells is simulated in ngspice and predicted by OpenSTA from our Liberty and a SPEF of its wires, and fanout-of-4 chains of the written cells are timed by OpenSTA on the written library against ngspice. The timing tables are measured with a driver waveform, the edge of a real cell output, which the written library declares as its normalized_driver_waveform. A cell and corner may instead be measured with the kit's straight ramp, which its input pins would then declare (driver_waveform_rise and driver_waveform_fall), only where that meets both the kit median and the timed paths; none does now, and nand3_1 is left out at tt, as at ss and ff (doc/method.rst, Driver waveform). Every build is compared row by row with the stored baseline in baseline/, and the report says per pin what moved, for each corner and method. The written library is made from the trap build; gear's numbers are compared, with trap's and with the baseline, and never written. The flop and three-state arcs are not built yet, and stand as a row of signoff/pending.

## Commands

| Command | What it does |
|---|---|
| `make drift` | builds the whole matrix for the built-in cell list, three corners and both methods (extraction, LVS, pin capacitance, Liberty, the VIVO tables, the first-stage models, the timing tables of every cell and the ring oscillator), with a line for each finished job and the wall time of each method's half of each step, then compares every number with baseline/ and prints each pin that moved, the steady pins and the paths of build/report/drift.md, drift.json and drift.png; it fails when a number moved or is missing |
| `make test` | runs pytest (on the cores make is given, with pytest-xdist), then `make lib` (both methods), `make vivo-sample`, `make firststage`, `make timing-sample` and `make ring` (trap), `make compare`, then `signoff run signoff/drift.toml`, prints signoff/pending, and fails when the comparison or sign-off fails |
| `make compare` | this build against baseline/, into build/report/; exits 1 when a row moved or is missing or extra. Baseline rows outside what the build built are listed as not compared |
| `make baseline` | rewrites baseline/ from the results of the last `make drift` (the whole matrix); commit it with the reason for the change. It refuses a build with a failed or unfinished job and names the job. `uxmal-drift baseline --bench ring` (one or more benches) rewrites only that bench's files, from its own whole matrix, and leaves the other files as they are |
| `make kit` | the kit comparisons, after `make drift`: our pin capacitance against the kit's Liberty at every corner, and our Miller parts, propagated noise and first-stage DC currents against the kit's ccsnoise data at ss and ff. Full tables go to build/report/kit_*.txt, and only their summaries and a line per finished propagated-noise job are printed |
| `make lib` | extraction, LVS, the pin-capacitance bench with both methods and the Liberty writer (from trap), into build/ |
| `make vivo` | the VIVO tables of every cell on the committed grids, after `make lib`, with METHOD (trap unless given; also for `make firststage`, `make timing` and `make ring`) |
| `make vivo-sample` | the VIVO tables of the fixed sample in ci/sample.toml, whole cells: nand3_1, a single-stage cell, and sdfxtp_1, at tt, ss and ff. This is what `make test` and CI build; it took 535 s of CI's 25.5 minutes on two cores in run 40, against about 70 CPU minutes for every cell (run 39) |
| `make firststage` | the first-stage models of every input pin and sense for the victim solver, after `make lib` |
| `make timing` | cell_rise, cell_fall, rise_transition and fall_transition of every combinational arc on the committed grids, after `make lib`. Every table goes into build/lib/timing/uxmal_CORNER.lib, and the written library build/lib/uxmal_CORNER.lib gets the timing of the cells that grids/timing_write.csv writes, the others marked dont_use. `uxmal-drift timing-table` prints the median error against the kit's tables by cell and arc, and beside each cell's median at a corner its signed median and the entries more than 10% fast and more than 10% slow |
| `make timing-sample` | the timing tables of the fixed sample in ci/sample.toml, nand3_1 and clkinv_8 whole and the ring's arcs of the other cells, then their medians against the kit's tables. This is what `make test` and CI build; it took 219 s on six workers, 17 CPU minutes, in run 82, and 593 s on two cores in CI (run 83) |
| `make ring` | the ring oscillator at tt, ss and ff: its period in ngspice on the extracted cells and from OpenSTA with build/lib/timing/ and ring/ring.spef, the SDF round trip, and the kit's Liberty beside it, into ring.csv; after `make timing` or `make timing-sample` |
| `make path` | the timed paths at tt, ss and ff: fanout-of-4 chains of every chained cell that carries timing in build/lib/uxmal_CORNER.lib, OpenSTA on that library against ngspice on the extracted cells, every length from 9 to 15 stages, both input edges (nand3_1 with its pins in turn and on each pin alone); it fails where a path is more than 10% off. After `make timing` or `make timing-sample` |
| `make driver-waveform` | prints the driver waveform's points, from a fanout-of-4 chain of the kit's inv_1 at tt, for src/uxmal_drift/driver.py (CI never runs it) |
| `make map` | tests/cases/map_design.v mapped by Yosys onto lib/uxmal_CORNER.lib and timed by OpenSTA at every endpoint (T1); it fails at every corner for now, as signoff/pending says |
| `make timing-write` | the write decision: signoff's reference check on build/lib/timing/, then each cell's own median against 10%, into grids/timing_write.csv (CI never runs it) |
| `make timing-grids` | refines the timing grids from the kit's index at edge midpoints and cell centres, into grids/timing.csv (CI never runs it) |
| `make grids` | refines the VIVO grids against direct runs at the midpoints of grid edges and the centres of grid cells, and rewrites grids/vivo.csv and grids/vivo_playback.csv (about 7 hours of CPU: run 38 took 65 minutes on seven workers; CI never runs it). The committed grids come from run 38 |
| `make signoff` | `signoff run signoff/drift.toml` with every cell given to the bench `vivo` (`VIVO_CELLS` narrows it), then prints signoff/pending |
| `make samples` | copies build/lib/*.lib to lib/, the committed samples |

Both commands ran as the first command in a fresh clone, with HOME empty: `make drift` in run 64 of doc/results.rst (the whole matrix in 63 min 14 s on six cores, exit 0, nothing moved against baseline/) and `make test` through `.ci/run` in run 63 (44 min 47 s on two cores, SIGNOFF PASS). `make kit` ran on every cell in run 65 and stopped in its last step, the DC currents, on a fault that the next commit mends; that step then ran alone on the same results. Make creates the virtual environment `.venv` (`python3 -m venv`, then `pip install -e '.[test]'`) when it is missing or older than pyproject.toml, and runs the `uxmal-drift` command (`.venv/bin/uxmal-drift --help`) and pytest from it. The kit is read from `$PDK_ROOT/sky130A`. `.ci/run` installs the system packages it needs and calls `make test`, the same path a user takes.

| Path | Contents |
|---|---|
| build/extracted/ | extracted netlists and LVS reports |
| build/results/CORNER-METHOD/pincap.csv | every measured number: cell, pin, quantity, edge, conditions, value, unit |
| build/results/CORNER-METHOD/vivo.csv | the VIVO tables and their judgement: cell, pin, quantity, sense, conditions, value, unit |
| build/results/CORNER-METHOD/firststage.csv | the first-stage model of each input pin and sense, in the same long format |
| build/results/CORNER-METHOD/timing.csv | delays and transitions of every combinational arc at the points of the committed grids, each with the slowest side state, in the same long format; timing_failed.csv lists each arc whose measurement failed and each cell whose job failed as a whole (pin and sense `-`). A corner with any such row gets no written library from the trap build, and an earlier one is removed |
| grids/timing.csv, grids/timing_write.csv | the refined axes of each combinational arc and corner, written by `make timing-grids`, and the write decision of each cell and corner, written by `make timing-write` |
| build/lib/timing/uxmal_CORNER.lib | a Liberty with every timing group, including the cells left out of the written library; never copied to lib/ |
| grids/vivo.csv, grids/vivo_playback.csv | the refined VIVO axes of each pin, sense and corner, and the playback points off the grid, both written by `make grids` |
| ci/sample.toml | the cells and corners of the VIVO build and the cells and arcs of the timing build that CI runs |
| build/results/CORNER-METHOD/ring.csv | the ring's ngspice and OpenSTA periods, laps, input slews, SDF period, the kit's Liberty's period, ebufn_4 Z's share, the tied states and the ring cells left out of the written library |
| build/runs/path-CORNER-METHOD/ | each chain's Verilog, OpenSTA log and ngspice deck and log of `make path` |
| ring/ring_open.v, ring/ring.spef | the opened ring and its wires, written by `uxmal-drift ring-files` |
| yosys/, tcl/map_sta.tcl, tcl/ring.tcl, tcl/path.tcl | the Yosys mapping script with its techmaps and ABC's helper cells, and the OpenSTA scripts of the mapping check, the ring and the timed paths |
| build/lib/uxmal_CORNER.lib | the written Liberty, one file per corner, from the trap build |
| build/lib/timing/gear/uxmal_CORNER.lib | gear's timing tables, read by the ring of the gear half only |
| build/results/scope.csv | what the build was asked to build, by bench, corner, method and cell |
| build/results/CORNER-METHOD/write.csv | each whole cell's median error against the kit's timing tables and the write rule's state at that median |
| baseline/CORNER-METHOD/BENCH.csv.gz | the stored numbers, written by `make baseline` |
| build/report/ | drift.md, drift.json and drift.png of `make compare`, and the kit tables of `make kit` |
| build/runs/ | one folder per tool run, with its deck and log, and the derived netlists that add internal nodes as ports (the clamps of the pin-capacitance bench, for example) |
| lib/ | committed copies of the three Liberty files |

## Sign-off

The project needs the `signoff` tool of the machine. `signoff run signoff/drift.toml` reads the Liberty we write, simulates the cells again, runs our own benches and compares the locked files with the lock. Its last line is its verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which CI prints. Since the baseline comparison landed, CI's run ends with SIGNOFF PASS (run 63 of doc/results.rst): every check that signoff makes passed on what CI builds. That is not a release: signoff/pending still lists the project's own open items, which signoff does not judge (cells left out of the written library at some corners with their kit medians, the three-state and flop arcs, the Yosys mapping and the later release), and no release is cut while it holds a row. Its bench `vivo` plays back the VIVO tables of exactly the cells it is given, and fails on a given cell that has no tables. signoff/drift.toml gives it the CI sample of ci/sample.toml through its variable `vivo_cells`, and `make signoff` gives it every cell, for use after `make vivo`. A table that the build leaves out because its grid still misses its bound must stand in signoff/pending as `missed:vivo:CELL/PIN/SENSE/CORNER`, and the bench prints it as not played back. With every cell built on the committed grids the bench passes at tt, ss and ff (0.7252, 0.6494 and 0.8810 of the bound in run 39 of doc/results.rst), and no table is left out. Its bench `victim` runs the victim solver on the first-stage models of `make firststage` against ngspice on the extracted receivers, for every input pin and sense of the six cells. Its bench `ring` runs the ring oscillator's deck and OpenSTA again at each corner and prints `ring.period_error_pct`, at most 10%; its checks `liberty`, `arcs` and `reference` judge the timing that CI's library holds. Its bench `path` times the fanout-of-4 chains again at each corner and prints `path.worst_error_pct`, at most 10% (the row path_delay). Its bench `drift` compares the build with baseline/ at each corner, both methods, and prints `drift.pins_moved`, which the row pin_drift holds at 0. Its fault `double_length` doubles the length of the PMOS of nand3_1 A in a copy of the extracted netlist, builds that cell's pin capacitance again, and must fail pin_drift; `double_length_largest` checks that the comparison names A's static part as the largest move in nand3_1, over ten times its threshold.

The method is described in doc/method.rst, the measured results in doc/results.rst, and the findings of the design review with the tests that cover them in doc/design_review.rst.
