Results
=======

All figures on this page come from the runs below. Each section names its run.

======= ==========================================================================================================================================
Run     What was run
======= ==========================================================================================================================================
1       ``make drift JOBS=6`` (``make lib``, ``uxmal-drift table``, ``uxmal-drift miller``) on commit 6a2cd3d, pinned to six cores of the 8-core session machine (``taskset -c 2-7``), 2026-12-22, then ``uxmal-drift table --rst`` on its results. The table and miller steps read the kit's Liberty through the cell lookup of the next commit, which was already in the tree and changes no output
2       ``bash .ci/run`` on a clean clone of commit 6a2cd3d, pinned to two cores (``taskset -c 0,1``), with an empty HOME, at the same time as run 1 on the other cores
3       ``ngspice -b`` on a copy of the a221oi_1 deck of ``pincap.measure`` (A1 and C1 at tt, the first slew) with ``rusage`` after each step, and on a deck with one a221oi_1, on the session machine before commit 6a2cd3d
4       ``pincap.measure`` from a scratch script on a221oi_1 A1 and C1 at tt and on ebufn_4 TE_B and Z at ss, once with 40 points per edge and guard, five copies per state and a 500 ps maximum step, and once as built at commit 6a2cd3d except for the breakpoint at the end of the settle time, on the session machine
5       ``python -m pytest -q -s -rxX tests/test_threestate.py tests/test_flop.py`` on commit 6a2cd3d, on the session machine, for the values that the tests print
6       ``bash .ci/run`` on a clean clone of commit 21c2ecc, pinned to two cores (``taskset -c 0,1``), with an empty HOME, alone on the session machine, 2026-12-22
7       Scratch scripts on commit ba72e7b: ``pincap.measure`` and ``pincap.static_by_ac`` on nand3_1 A at tt (the case of ``test_static_part_against_ac``), and the hand sum of ``test_z_capacitance_by_hand`` with Z's group grown and with Z alone, on the session machine
8       ``make drift JOBS=6`` on the tree of commit 9da9c12 before it was committed, pinned to six cores (``taskset -c 2-7``), 2026-12-22, then ``uxmal-drift table --rst`` and ``uxmal-drift miller`` on its results. It took 90 s for ``make lib``
9       ``make drift`` as the first command in a fresh clone of commit 9af782e, pinned to two cores (``taskset -c 0,1``), with HOME an empty folder, 2026-12-22. A 7 s venv install ran on two other cores during it, and nothing else
10      ``make test`` as the first command in a fresh clone of commit 9af782e, pinned to two cores, with HOME an empty folder, alone on the session machine, right after run 9
11      ``bash .ci/run`` on a clean clone of commit 9af782e, pinned to two cores, with HOME an empty folder, alone on the session machine, right after run 10
12      ``uxmal-drift --jobs 6 grids`` (the refinement step of ``make grids``) on the tree of commit b6272dd, six workers on the 8-core session machine, 2026-12-22, 54 min of wall time. It wrote grids/vivo.csv and grids/vivo_playback.csv as committed in 2c5f8bf
13      ``uxmal-drift --jobs 6 vivo`` (the VIVO step of ``make vivo``, every cell at tt, ss and ff) on commit a8edb9b, pinned to six cores (``taskset -c 2-7``) while run 14 used the other two, then ``uxmal-drift vivo-table --rst`` on its results
14      ``bash .ci/run`` with CI=true on a clean clone of commit a8edb9b, pinned to two cores (``taskset -c 0,1``), with HOME an empty folder, while run 13 used the other six cores
15      ``make signoff`` in the work tree of commit a8edb9b on the results of run 13, so that the bench ``vivo`` played back every cell, right after runs 13 and 14
16      ``python -m uxmal_drift.kitvivo --corner CORNER`` at ss (2026-12-22 23:41 to 00:37) and at ff (23:41 to 23:59), from the working tree of 23:41 (kitvivo.py was committed later in b5671ef, and the edits made after the runs started were not checked against them), on the extraction that run 13 used, at most two ngspice processes at once on the session machine. The ss run took 56 minutes, 43 of them for sdfxtp_1, whose first deck stopped with a time step too small and was run again table by table
17      A scratch script on commit a2462bf: ``vivo.run_points`` on tests/cases/vivo_linear.spice at h 0.5 VDD, w 200 ps and C 8 fF, both senses, against the hand formula of ``test_vivo.py::hand_bump`` evaluated every 10 fs
18      ``uxmal-drift pincap`` and ``uxmal-drift liberty`` at tt, ss and ff with commit 493b66e (in a git worktree) and with the tree of commit c1f4446, each on a copy of the same extracted netlists, three workers each at once on the session machine, then ``cmp`` of the three Liberty files and of pincap.csv
19      ``ngspice -b`` with ``rusage`` on the first, uncommitted form of the VIVO deck (one DUT copy per point, all in one transient) with 216 points of nand3_1 at tt, on the session machine before commit b13e953
20      ``uxmal-drift --jobs 6 vivo`` on commit 2c5f8bf, every cell at tt, ss and ff, pinned to six cores; stopped after 17 of its 18 jobs when the slot sharing of a8edb9b replaced its plan
21      ``python -m pytest --runxfail tests/test_vivo.py -k mux2i_2`` on commit a2462bf, on the session machine
22      ``make grids JOBS=7`` on a clean clone of commit 153f2a9 (branch centre-checks), seven workers on the 8-core session machine, 2026-12-23, 2 h 1 min of wall time. Its grids/vivo.csv is committed on that branch as 4d5bde2
23      Scratch scripts during the build of the victim solver, 2026-12-23, one ngspice process at a time per corner, with the kit's model library: ``firststage.receivers``, ``victim.simulate`` and ``victim.solve`` at the 27 attacks of every pin and sense. a221oi_1 at tt and ff ran on the tree of commit 62ba6f9 (one mean Miller capacitance, 20 deck steps per ramp); every cell at tt, ss and ff ran on the tree of commit 5d07a13. The Miller curve of a221oi_1 A1 VH at ff (eleven bias points from the rail to 0.5 VDD) was printed on the tree of 62ba6f9, and the negative Miller capacitance of C1 VH at ff at -0.1 VDD stopped the first run of Cm(v), on the working tree just before 6727867. An earlier form, which took the Miller capacitance from the clamp's charge over the ramp, ran nand3_1 at tt. The step study ran ``victim.simulate`` on a221oi_1 A1 VH at ff with 20 and 200 steps per ramp, on the tree of 62ba6f9
24      ``bash .ci/run`` with CI=true on a clean clone of commit eeee287, pinned to two cores (``taskset -c 0,1``), with HOME an empty folder, while ``make vivo`` of branch centre-checks used the other six cores
25      ``uxmal-drift firststage --corners ss ff`` (two workers) on the tree of commit 7cda757 and ``uxmal-drift kitdc --corners ss ff --rst`` on its results with the tree of commit b04ab6f, on the session machine
26      ``make lib vivo-sample firststage JOBS=6`` on a clean clone of commit 9ddc27d, then ``uxmal-drift --jobs 6 vivo --sample ci/sample.toml`` and ``uxmal-drift --jobs 6 firststage`` on a clone of commit 0f7ef5b given a copy of the first clone's build/extracted, build/lib and pincap results, on the session machine, 2026-12-23; then ``cmp`` of vivo.csv, vivo_failed.csv and firststage.csv at tt, ss and ff between the two clones. vivo_runs.csv, whose seconds column holds wall times, was not compared
27      ``ngspice -b`` on probe decks of nand3_1 at ff on the extraction of run 26, on the session machine: the AC reading of Y with A low at its own quiet level and with the source set 1 nV to 20 mV either side of VDD, from 1 kHz to 100 GHz; the same reading in the ac part of the first-stage deck of run 26 with the default solver, ``.option sparse`` and ``.option klu``; and the Miller reading with the clamp 1 nV and 1 mV either side of VDD
28      Scratch scripts on the tree of commit d474e63 before it was committed, with the extraction of run 26: ``firststage.measure`` on nand3_1 at ff with all its pins, with A VL alone and with ``.option klu``, and on sdfxtp_1 at ff, against the rows of run 26; then ``/usr/bin/time -v ngspice -b`` on the sdfxtp_1 ff deck of run 26 (one deck) and on the three decks of run 29, one process at a time
29      ``uxmal-drift --jobs 6 vivo``, ``uxmal-drift --jobs 6 firststage`` and ``uxmal-drift --jobs 6 vivo --cells nand3_1 --corners tt`` on commit 8246054 in the clone of run 26 (same extraction), pinned to six cores (``taskset -c 2-7``) while run 30 used the other two, 12 min 20 s, then ``cmp`` of tt's vivo.csv before and after the one-cell build; then ``make signoff`` (every cell given to the bench ``vivo``) on its results with commit 9df004e, whose changes since 8246054 are the start order of VIVO jobs and documents
30      ``bash .ci/run`` with CI=true on a clean clone of commit 8246054, pinned to two cores (``taskset -c 0,1``), with HOME empty, while run 29 used the other six cores
31      ``bash .ci/run`` with CI=true on a clean clone of commit a5e5278, pinned to two cores (``taskset -c 0,1``), with HOME empty, alone on the machine but for scratch work on one core
32      A scratch script with the extraction of run 26, on the working tree after commit a5e5278: ``vivo.run_points`` on sdfxtp_1 CLK VH (state D0SCD0SCE0) at ff at four points, in a deck of its own and beside the state points of the cell's other pins, once with the flop's storage nodes held and once with them left to the operating point
33      ``uxmal-drift --jobs 8 grids --cells sdfxtp_1 mux2i_2 --corners tt ss ff`` on commit 3d5f18d (flop's bits held) in a clone with the extraction of make grids, on the 8-core session machine, 101 min of wall time, most of it one table (below). Only its mux2i_2 rows are committed, in grids/vivo.csv of commit 35cc7dc: mux2i_2 has no latch, so the code that made them is the committed code
34      ``uxmal-drift --jobs 6 vivo --sample ci/sample.toml`` and ``uxmal-drift bench vivo --cells nand3_1 sdfxtp_1`` at tt, ss and ff on commit 3d5f18d with tests/faults/stored_state_free.patch of that commit applied (the bits left to the operating point, as in the committed code), on the extraction of run 26, pinned to six cores
35      ``uxmal-drift --jobs 6 vivo --cells mux2i_2`` and ``uxmal-drift bench vivo --cells mux2i_2`` at tt, ss and ff on the working tree of commit 35cc7dc (the grids of run 33), in the clone of run 34, pinned to six cores
36      ``bash .ci/run`` with CI=true on a clean clone of commit 35cc7dc, pinned to two cores (``taskset -c 0,1``), with HOME empty, while run 35 used six other cores for its first 9 minutes
37      ``ngspice -b`` with ``rusage`` on a deck of run 33 (sdfxtp_1 SCE VL at ss, 48 DUT copies, 135 points in 3 rounds) and on copies of it cut to 1, 4, 8, 16 and 24 copies, and on decks of 1, 4 and 8 copies running 48 points in rounds with ``alter``, ``wrdata`` and ``destroy all``, on the 8-core session machine with at most two such processes at once, 2026-12-23; then ``uxmal-drift --jobs 1 vivo --cells nand3_1 --corners tt`` on commit f03d9fb (48 slots) and on the same tree with one slot, in a clone with its own extraction, and a comparison of the two vivo.csv files
38      ``uxmal-drift --jobs 7 extract`` and ``uxmal-drift --jobs 7 grids --corners tt ss ff`` (the two steps of ``make grids``, every cell) on commit 14ae554 in a clean clone, seven workers on the 8-core session machine, 2026-12-23, 14:28 to 15:34, 65 min of wall time, while test runs and the make lib of run 39 used the eighth core and, for two minutes, three more. Its grids/vivo.csv is committed as bab92c5; its grids/vivo_playback.csv was equal to the committed one
39      ``make lib JOBS=3`` on a clean clone of commit 24df1b1, then in the same clone at commit bab92c5 (the grids of run 38; no code changed between the two) ``make vivo firststage JOBS=6`` pinned to six cores (``taskset -c 2-7``), 14 min 55 s, while run 40 used the other two; then ``make signoff`` (every cell given to the bench ``vivo``) on its results, 2 min 26 s; then ``uxmal-drift --jobs 6 vivo --cells sdfxtp_1 nand3_1 --corners tt ss`` on the same build and ``cmp`` of tt's and ss's vivo.csv before and after
40      ``bash .ci/run`` with CI=true on a clean clone of commit bab92c5, pinned to two cores (``taskset -c 0,1``), with HOME empty, while run 39 used the other six cores
41      ``bash .ci/run`` with CI=true on a clean clone of commit 37fcda1, pinned to two cores (``taskset -c 0,1``), with HOME empty, while runs 42 and 44 and a Yosys probe used other cores. It took 26 min 36 s and ended with exit status 0, SIGNOFF OPEN and lock PASS
42      ``uxmal-drift --jobs 4 timing --corners tt ss ff`` (the step of ``make timing``) on commit 8147b6b in the clone of run 39 (same extraction), pinned to four cores (``taskset -c 2-5``), 2026-12-23, 5 min 15 s, while run 41 used two other cores; then ``uxmal-drift timing-table --corners tt ss ff --rst`` on its results with the working tree that became the next commit
43      A scratch Yosys probe on lib/uxmal_tt.lib of commit 37fcda1, on two cores (``taskset -c 6,7``): a small design of our own (NAND3, AOI221, MUX2I, inverters, an XOR, a three-state output and six flops, three of them a scan chain) read by Yosys 0.69 and mapped with ``dfflibmap`` and ``abc -liberty`` onto lib/uxmal_tt.lib, onto copies of it with cells removed, marked dont_use or added from the kit, and onto a six-cell library cut from the kit's tt Liberty; then OpenSTA 3.1 on the one mapping that succeeded. Its scripts were not committed
44      ``uxmal-drift --jobs 6 timing-grids --corners tt ss ff`` (the refinement step of ``make timing-grids``) on commit 2ac0344 in the clone of run 39, pinned to six cores (``taskset -c 2-7``), 2026-12-23, 10 min 7 s, while run 41 used the other two. Its grids/timing.csv is committed as 6c4e465
45      ``make timing-write JOBS=6`` on commit 6619033 in the same clone, pinned to six cores: ``make lib``, ``uxmal-drift timing --timing-library-only`` on the grids of run 44 (5 min 30 s in all), ``signoff run signoff/drift.toml --only reference -D lib_dir=build/lib/timing`` and ``uxmal-drift timing-write``. Its grids/timing_write.csv is committed as cedbc90
46      ``make samples JOBS=6`` (``make lib``, ``make timing`` on the committed grids and decision, and the copy to lib/) and ``make signoff`` (every cell given to the bench ``vivo``, on the VIVO tables of run 39) on commit 3f30842 in the same clone, pinned to six cores
47      A scratch script on commit 3f30842 with the extraction of run 39: ``timing.run_state`` on clkinv_8 A at ff (53.1329 ps, 0.5 fF) with maximum steps of 10, 2 and 0.5 ps, and with ``.option trtol=1`` and ``reltol=1e-4`` at 10 ps
48      ``uxmal-drift --jobs 6 timing-grids --corners tt ss ff`` on commit 66d334a (the finer step for fast edges) in the clone of run 39, pinned to six cores, 2026-12-23, 24 min 55 s (128 CPU minutes). Its grids/timing.csv is committed as e7c9800
49      ``make timing-write JOBS=6`` on commit 7d4170f with the grids of run 48 in the same clone, pinned to six cores, 2026-12-23, 12 min 11 s. Its grids/timing_write.csv is committed as ac54703
50      ``make lib JOBS=2`` and ``make timing-sample JOBS=2`` (the timing sample of ci/sample.toml, then ``uxmal-drift timing-table --sample``) on a clean clone of commit 80e02a0, pinned to two cores (``taskset -c 0,1``), with HOME empty, 2026-12-23, while run 51 used other cores for its first six minutes. ``make lib`` took 215 s and ``make timing-sample`` 733 s
51      ``make lib JOBS=6`` and ``uxmal-drift --jobs 6 timing --corners tt ss ff --timing-library-only`` (every arc on the committed grids) on a clean clone of commit be1984e, not pinned, 2026-12-23, 104 s and 14 min 9 s; then, with the working trees of commits 2c93687 to the next, ``uxmal-drift timing-table --rst``, the written library of each corner from its results and grids/timing_write.csv, and ``uxmal-drift map --lib-dir build/lib`` on it
52      ``make vivo-sample JOBS=6`` (with its ``make lib``) in the clone of run 50 at commit 2c93687, then the written library of each corner rewritten from the timing results of run 50 with the working tree of the next commit and copied to lib/ (the copy of ``make samples``), and ``uxmal-drift map`` on lib/
53      ``uxmal-drift ring --corners tt ss ff`` (the step of ``make ring``) in the clone of run 50, with the working tree of commit 12cfb1e, on the timing tables of run 50's sample and the extraction of run 52's ``make lib``, not pinned, 2026-12-23, 81 s
54      ``signoff sim signoff/drift.toml ring --corner ss`` on commit 8e1fe77 in the same clone: the bench ``ring`` with signoff's ``$SIGNOFF_HEADER``
55      ``signoff run signoff/drift.toml --only liberty,arcs,reference`` in the clone of run 50 at commit 00e877b, on the written library of run 52 (the library in lib/)
56      ``bash .ci/run`` with CI=true on a clean clone of commit d1f7dcf, pinned to two cores (``taskset -c 0,1``), with HOME empty, 2026-12-23, while run 57 used two other cores from its 14th minute. It took 43 min 6 s and ended with exit status 0, SIGNOFF OPEN and lock PASS
57      ``bash .ci/run`` with CI=true on a clean clone of commit a6d3ce2 (the ring oscillator), pinned to two cores (``taskset -c 2,3``), with HOME empty, 2026-12-23, while run 56 used two other cores for its first 33 minutes. It took 46 min 39 s and ended with exit status 0, SIGNOFF OPEN and lock PASS
59      ``make drift JOBS=6`` as the first command in a fresh clone of commit 300b357 (gear in the build), pinned to six cores (``taskset -c 2-7``), HOME not emptied, 2026-12-24 01:29 to 02:29, while runs 62 and test runs used the other two cores. Its build steps took 59 min 41 s and it ended with exit status 2 at its last step, ``uxmal-drift compare``, which that commit did not have yet. Then, on its results with the package of commit a7eb9ba: ``uxmal-drift baseline`` (the committed baseline/) and ``uxmal-drift compare``, 4.6 s
60      The planted fault by hand: a copy of run 59's build/extracted, build/results and baseline/, ``python3 tests/faults/double_length.py`` on the copy's nand3_1 netlist, ``uxmal-drift --jobs 2 pincap --cells nand3_1 --method trap gear`` (22 s) and ``uxmal-drift compare``, with the package of commit a7eb9ba
61      The reltol example: another such copy, ``uxmal-drift --jobs 6 --spice-options "reltol=1e-4" pincap --method trap gear`` (every cell, three corners, both methods, 2 min 41 s on six workers) and ``uxmal-drift compare``, with the package of commit 2ee2ccc (the pincap step) and a7eb9ba (the comparison)
62      ``make lib vivo-sample firststage timing-sample ring JOBS=2`` (CI's build, without pytest) on a clean clone of commit c001fd4, pinned to two cores (``taskset -c 0,1``), with HOME empty, 2026-12-24, while run 59 used six other cores, 1880 s; then in the same clone at commit 7ba3d5b ``uxmal-drift compare`` (3.1 s) and ``signoff run signoff/drift.toml`` (490 s, SIGNOFF FAIL, below), and at commit 00be322 ``signoff run signoff/drift.toml --only spec,faults`` (393 s)
63      ``bash .ci/run`` with CI=true on a clean clone of commit 0080ffc, pinned to two cores (``taskset -c 0,1``), with HOME empty, 2026-12-24 03:05 to 03:50, while run 64 used the other six cores. It took 44 min 47 s and ended with exit status 0, SIGNOFF PASS and lock PASS
64      ``make drift JOBS=6`` as the first command in a fresh clone of commit 0080ffc, pinned to six cores (``taskset -c 2-7``), with HOME empty, 2026-12-24 03:05 to 04:08, while run 63 used the other two cores. It took 63 min 14 s, printed 215 lines and ended with exit status 0: its comparison with the baseline of run 59 found 60,654 rows steady and none moved, missing or extra, in 5.2 s
65      ``make kit JOBS=6`` in the clone of run 64 at commit 26350ac, pinned to six cores (``taskset -c 2-7``), 2026-12-24 04:09 to 04:58, while the last CI run of this landing used the other two. Its pin-capacitance, Miller and propagated-noise steps ran (49 min, 48 of them sdfxtp_1's propagated noise at ss), and it stopped with exit status 2 in its DC-current step, on a fault of kitdc.py fixed in the next commit; ``uxmal-drift kitdc --corners ss ff`` with that fix on the same results
58      ``python -m pytest -q -n 2 tests`` (pytest-xdist) with the working tree of the commit after d17cf31 on the session machine, pinned to two cores (``taskset -c 4,5``), while no other job ran: 640 passed and 6 listed misses in 189 s
66      ``env -u TERM taskset -c 2,3 python -m pytest -q -n 2 tests/test_mapping.py --basetemp=/tmp/uxmal-drift-mapping-twenty-runs-with-a-long-base-folder/runN`` twenty times, one after another, in the session's work tree at commit 80dcfaf, 2026-12-24, 74 s in all, while run 68 used cores 0 and 1
67      Probes of the Yosys hang on the session machine, 2026-12-24, on commit 5adeb9b and then on its working tree with the map.ys of commit c9af396 before it was committed: tests/test_mapping.py under two pytest workers with TERM unset, dumb and xterm; one mapping with TMPDIR folders of 14 to 74 characters; strace of yosys and of the yosys-abc it starts, with and without ``abc -exe``; then a scratch script that mapped tests/cases/map_design.v and map_nand_inv.v onto lib/uxmal_tt.lib, uxmal_ss.lib and uxmal_ff.lib and map_nand_inv.v onto the timed library of ``test_mapping.py::timed_library``, once with 5adeb9b's map.ys under TERM=xterm and once with c9af396's under TERM unset, and compared the two mapped.v files of each case with ``filecmp``; the script ran again on commit 80dcfaf, 2026-12-24 15:05, for the faults of each case. Its scripts were not committed
68      ``bash .ci/run`` with CI=true on a clean clone of commit 80dcfaf, pinned to two cores (``taskset -c 0,1``), with HOME empty and TERM unset, 2026-12-24 10:55 to 11:53, while runs 66 and 67's last probes and other session work used other cores during its pytest step. It took 58 min 7 s and ended with exit status 0, SIGNOFF PASS and lock N/A (no ../shared/lock in the clone's parent)
69      pytest's time, on the session machine, 2026-12-24 14:41 to 15:23, each run with TERM unset and HOME empty: ``python -m pytest -q -n 2 tests --durations`` in the clone of run 68 (commit 80dcfaf) on cores 0 and 1 with nothing else running, and again on cores 4 and 5 while the same command ran on commit 0080ffc on cores 2 and 3; the two slowest tests alone in one process on both commits; the .meas deck of ``test_timing.py::test_one_point_against_ngspice_measures`` (nand3_1 at tt) by ``ngspice -b`` alone on one core, two copies at once on two, on two free cores, and with a ``.spiceinit`` holding ``set num_threads=1``, with its threads read from /proc and ``strace -c`` on a copy inside pytest; then the pytest command on cores 4 and 5 with the working tree of the commit after 80dcfaf, which writes that ``.spiceinit``
70      ``make lib JOBS=4`` (261 s) and ``uxmal-drift --jobs 4 timing --corners tt ss ff --method trap gear`` (1433 s for trap, 1124 s for gear) on a clean clone of commit ca11635, pinned to four cores (``taskset -c 4-7``), with TERM unset, 2026-12-24 15:10 to 16:02, while CI and test runs used the other cores; then ``uxmal-drift timing-table --corners tt ss ff --rst`` on a copy of its results with the tree of commit 0ed444b, and a separate scratch script with its own interpolation of the kit's tables on the same copy
71      In the clone of run 70 at commit 84cc054: ``uxmal-drift --jobs 3 ring --corners tt ss ff --method trap gear`` (34 s and 35 s, pinned to cores 4 to 7), then ``uxmal-drift baseline --bench ring`` with the header of commit b927b2f, whose six ring files are committed in baseline/, and ``uxmal-drift compare`` against that baseline (24,684 rows steady, none moved, missing or extra), 2026-12-24 16:04 to 16:10
72      ``bash .ci/run`` with CI=true on a clean clone of commit 7cf64af (the repairs of design review C1 to C4 and L1 to L4), pinned to two cores (``taskset -c 0,1``), with HOME empty and TERM unset, 2026-12-24 16:16 to 17:04, alone on the machine but for short test runs on other cores. It took 47 min 13 s and ended with exit status 0, SIGNOFF PASS and lock PASS
73      A scratch script (not committed) that stops ``spice.run`` before ngspice and keeps the first deck of each of 15 bench commands (pincap of nand3_1 at tt and of sdfxtp_1 at ff with gear, vivo, grids, firststage, three timing and three timing-grids decks of nand3_1, kitvivo's width deck, victim, and the ring at tt with trap and at ss with gear), with no ngspice options: once on an export of commit ca11635, 2026-12-24 about 15:40, and once on commit a8cc9d2, 2026-12-24 18:10, then ``diff -r`` of the two sets. Thirteen decks are equal byte for byte; the pincap deck of sdfxtp_1 and kitvivo's width deck differ only in their include lines, which name the netlists that each rendering's build folder gave (the clamp netlists of its run folder, and for the width deck the extracted nand3_1 in one and the kit's netlist in the other)
74      ``make lib JOBS=6`` on a clean clone of commit 64938eb (168 s, cores 2 to 7), lib/uxmal_*.lib copied to build/lib/, then ``uxmal-drift path --corners ss`` and ``--corners tt ff`` with the path code of commit 8892b84 before it was committed (1 ps steps), 2026-12-25 00:00 to 00:07: the fault of design review P1, on the libraries that CI wrote until then
75      ``uxmal-drift driver-waveform`` in the clone of run 74 (code of commit 8892b84 before it was committed), 2026-12-25, which printed driver.SHAPE; and copies of run 74's decks of nand3_1 at tt and ss and clkinv_8 at tt and ff that write every stage net, read by scratch scripts (not committed) that normalize each stage edge by its own 20 to 80% time and compare it with driver.SHAPE
76      Run 74's deck of the clkinv_8 chain at tt with maximum steps of 1, 2 and 4 ps, each alone on a core of the session machine, 2026-12-25: 156 s, 95 s and 79 s, and the delays at stages 9 and 15 of both input edges within 0.14 ps of the 1 ps run
77      ``uxmal-drift --jobs 6 timing --sample ci/sample.toml`` with the driver waveform on the grids of run 48 (301 s on cores 2 to 7), ``uxmal-drift timing-table --sample ci/sample.toml``, ``uxmal-drift path`` at tt, ss and ff, and ``signoff run signoff/drift.toml --only liberty,arcs`` with the ``[models] waveform`` of commit 8892b84, in the clone of run 74, 2026-12-25 00:10 to 00:25
78      ``uxmal-drift --jobs 6 timing-grids --corners tt ss ff`` on commit 8892b84 in the clone of run 74, pinned to cores 2 to 7, 2026-12-25 00:20 to 01:11 (50 min 41 s), which wrote grids/timing.csv
79      In the same clone on the grids of run 78: ``uxmal-drift --jobs 6 timing --corners tt ss ff --timing-library-only`` (927 s, 3,594 process-seconds), ``signoff run signoff/drift.toml --only reference -D lib_dir=build/lib/timing`` and ``uxmal-drift timing-write --corners tt ss ff``, which wrote grids/timing_write.csv, then ``uxmal-drift timing-table --corners tt ss ff --rst``, 2026-12-25 01:12 to 01:30
80      ``uxmal-drift path --corners tt``, ``ss`` and ``ff --every-group`` on run 79's build/lib/timing/, with the code of commit 8892b84, the path.py of commit eb64b5f (4 ps steps) and the ``--every-group`` option before it was committed, each on a core of its own, 2026-12-25 01:30 to 01:40
81      In the clone of run 79: ``uxmal-drift --jobs 6 timing --corners tt ss ff --method gear --timing-library-only`` (953 s), ``uxmal-drift --jobs 3 ring --corners tt ss ff --method trap gear`` (37 s for trap), ``uxmal-drift compare`` against the baseline of commit 64938eb (15,984 rows steady, 8,700 moved, none missing or extra), and ``uxmal-drift baseline --bench timing ring write``, whose 18 files are committed in baseline/, 2026-12-25 01:28 to 01:50
82      In the clone of run 79 on the decision of run 79: ``uxmal-drift --jobs 6 vivo --sample ci/sample.toml`` (820 s) and ``uxmal-drift --jobs 6 timing --sample ci/sample.toml`` (219 s, 1,030 process-seconds), whose build/lib/uxmal_*.lib are committed in lib/; then ``uxmal-drift path`` at tt, ss and ff on that library, ``signoff run signoff/drift.toml --only liberty,arcs,reference,rebuilt``, and pytest's test_mapping.py and test_sta_corners.py on the new lib/ in the session work tree; then ``cli.noise_groups("tt", "trap")`` on its vivo.csv for the propagated_noise_height_high entry of nand3_1 A, 2026-12-25 01:46 to 02:25
83      ``bash .ci/run`` with CI=true on a clean clone of commit 563b1ad (the driver waveform, its grids, decision, baseline and lib/), pinned to two cores (``taskset -c 0,1``), with HOME empty and TERM unset, 2026-12-25 02:16 to 03:01, while run 84 ran on cores 2 and 3. It took 45 min 39 s and ended with exit status 0, SIGNOFF PASS and lock PASS: pytest 880 passed and 6 listed misses in 189 s, the timing sample 593 s, 18,392 rows steady and none moved or missing, path_delay 3.3895% at ff (0.6978 to 3.3895 over the corners) and ring_period 7.0259% at ff
84      The same on a clean clone of commit 77c103d (path.py reading OpenSTA through ring.read_sta), pinned to cores 2 and 3, 2026-12-25 02:29 to 03:15, while run 83 ran on cores 0 and 1. It took 46 min 8 s and ended with exit status 0, SIGNOFF PASS and lock PASS, with the signoff figures of run 83 (pytest 198 s, the timing sample 601 s)
85      ``signoff run --only arcs`` in a clean clone of commit b549a73 on copies of lib/uxmal_*.lib (``-D lib_dir``), in which the tt library declares a second ``normalized_driver_waveform`` named ``uxmal_probe_ramp``, a straight ramp, and clkinv_8 A names it in ``driver_waveform_rise`` and ``driver_waveform_fall``, 2026-12-25 05:20: once with a copy of signoff/drift.toml without ``[models] waveform``, whose arcs decks drive clkinv_8 A at tt with the ramp and at ss with the library's default waveform (and its four between-point items at tt fail, as the tables were measured with the shape), and once with signoff/drift.toml of that commit, whose decks drive A at tt with its ``[models] waveform`` (78 of 78 passed)
86      In the clone of run 85 with the working tree of commit 847eab5 and ``driver.RAMP_CELLS`` holding nand3_1 at ss as well as at tt (not committed): ``uxmal-drift --jobs 6 timing-grids --cells sky130_fd_sc_hd__nand3_1 --corners tt ss`` (65 s), ``uxmal-drift --jobs 6 timing --cells sky130_fd_sc_hd__nand3_1 --corners tt ss --timing-library-only`` (49 s), ``signoff run signoff/drift.toml --only reference -D lib_dir=build/lib/timing`` (nand3_1's medians at tt and ss; the check errs at ff, whose library was not built) and ``uxmal-drift path --corners tt`` and ``ss --every-group``, 2026-12-25 05:24 to 05:30; its tt rows of grids/timing.csv are committed
87      A scratch script (not committed) that runs nand3_1's fanout-of-4 chain of path.py on its extracted netlist at ss and tt and prints the mean edges of stages 5 to 11, as ``uxmal-drift driver-waveform`` takes them; then, with the mean ss edge as nand3_1's input edge at ss in the working tree, ``timing-grids`` and ``timing`` of nand3_1 at ss with trap and with gear, 2026-12-25 05:31 to 05:38. Every run stopped on ngspice's "Timestep too small" at the end of the transient of the entry at 5 ns and 0.5 fF, at 64.55 ns, its stop time; that point alone, in a deck of its own, stops the same way, and the last point of the grid (5 ns, 0.230418 pF) alone runs to its end. No table was measured with that edge
88      The same scratch script on a fanout-of-4 chain of the kit's inv_1 on the kit's netlist at ss (and at tt, where it gives driver.SHAPE to within 0.013 of a slew), then with the mean ss edge as nand3_1's input edge at ss in the working tree (not committed): ``timing-grids`` (98 s), ``timing`` (68 s) and the reference check of run 86 for nand3_1 at ss, and ``uxmal-drift path --corners ss --every-group``, 2026-12-25 05:35 to 05:40
89      In the clone of run 85 with commit 769f007: ``uxmal-drift --jobs 4 vivo --sample ci/sample.toml`` (867 s, cores 4 to 7), ``uxmal-drift --jobs 6 timing --corners tt ss ff --timing-library-only`` (864 s), ``signoff run signoff/drift.toml --only reference -D lib_dir=build/lib/timing`` and ``uxmal-drift timing-write --corners tt ss ff``, which wrote grids/timing_write.csv, then ``uxmal-drift timing-table --corners tt ss ff --rst`` and ``uxmal-drift path --corners tt``, ``ss`` and ``ff --every-group``, 2026-12-25 05:36 to 05:57
90      In the clone of run 89: ``uxmal-drift --jobs 4 timing --corners tt ss ff --method gear --timing-library-only`` (971 s, cores 4 to 7), ``uxmal-drift --jobs 3 ring --corners tt ss ff --method trap gear`` (26 s for each half), ``uxmal-drift compare`` against the baseline of commit 769f007 (29,757 rows steady, 659 moved, none missing or extra) and ``uxmal-drift baseline --bench timing ring write``, whose tt-trap and tt-gear files are committed in baseline/ (the ss and ff files came out the same byte for byte), 2026-12-25 05:51 to 06:12
91      In the clone of run 89 on the decision of run 89: ``uxmal-drift --jobs 6 timing --sample ci/sample.toml`` (208 s) and ``uxmal-drift timing-table --sample ci/sample.toml``, whose build/lib/uxmal_*.lib, with the VIVO sample of run 89, are committed in lib/; then ``signoff run signoff/drift.toml --only liberty,arcs,reference,rebuilt``, ``uxmal-drift path`` at tt, ss and ff on that library, and pytest's test_mapping.py, test_sta_corners.py and test_nand3_median.py on the new lib/ in the session work tree, 2026-12-25 06:12 to 06:18
92      A clean clone of commit 778daa4 (``make lib JOBS=6``, 137 s) with the chains on one pin of path.py and cli.py of commit 62bbbed before it was committed, read at stages 9 and 15 as in 778daa4, and lib/uxmal_tt.lib of 778daa4 copied to build/lib/: ``uxmal-drift path --corners tt`` (138 s), then a scratch script (not committed) that times the chain nand3_1_A on the same library at the output of every stage from 1 to 15 with path.py's OpenSTA and ngspice runs, 2026-12-25 09:02 to 09:08
93      A clone of commit 778daa4 with the build of run 92 and a scratch patch of timing.Deck (not committed) that measures nand3_1's A arcs with driver.SHAPE and its B and C arcs with the straight ramp at tt: ``uxmal-drift --jobs 4 timing --cells nand3_1 --corners tt --timing-library-only`` (48 s) and ``signoff run signoff/drift.toml --only reference -D lib_dir=build/lib/timing`` (nand3_1's median at tt; the check errs at ss and ff, whose libraries were not built); then the same reference check with ``-D lib_dir=lib`` in the clone of run 92, for the entries of lib/ by pin and table, 2026-12-25 09:03 to 09:07
94      A clone of commit 778daa4 with the build of run 92, the path.py and cli.py of run 92, and nand3_1's tt rows of grids/timing.csv as run 78 wrote them (not committed): ``uxmal-drift --jobs 3 timing --cells nand3_1 --corners tt --timing-library-only`` with the straight ramp (48 s) and ``uxmal-drift path --corners tt --every-group``, 2026-12-25 09:07 to 09:10
95      The clone of run 92 with path.py of commit 62bbbed before it was committed (every length from 9 to 15): ``uxmal-drift path --corners tt`` on lib/uxmal_tt.lib of commit 778daa4, which exited 1, 2026-12-25 09:09 to 09:12
96      A clone of commit 62bbbed with the build of run 92 and the working tree of the next commit, in which driver.RAMP_CELLS is empty and nand3_1's tt rows of grids/timing.csv and grids/timing_write.csv and the tt files of baseline/ are as runs 78, 79 and 81 wrote them: ``uxmal-drift --jobs 6 timing --corners tt --method trap gear --timing-library-only`` (472 s and 514 s, cores 2 to 7), ``uxmal-drift --jobs 3 ring --corners tt --method trap gear``, ``uxmal-drift compare`` (13,660 rows steady, none moved, missing or extra, 49,508 not compared), ``signoff run signoff/drift.toml --only reference -D lib_dir=build/lib/timing`` (each cell's median at tt; the check errs at ss and ff, whose libraries were not built) and ``uxmal-drift path --corners tt --every-group``, 2026-12-25 09:13 to 09:34
97      Another clone of commit 62bbbed with the same working tree and the build of run 92: ``uxmal-drift --jobs 2 timing --cells nand3_1 clkinv_8 --corners ss ff --timing-library-only`` (213 s, cores 0 and 1) and ``uxmal-drift path --corners ss ff --every-group``, 2026-12-25 09:26 to 09:35. A first start of the same commands in that clone ran twice at once on one build folder; it was stopped, and the build folder was copied again before this run
98      lib/ of the next commit, in which lib/uxmal_tt.lib is again as run 82 wrote it: in the clone of run 97, ``signoff run signoff/drift.toml --only liberty,arcs,reference -D lib_dir=lib`` and ``uxmal-drift path --corners tt ss ff`` on copies of it in build/lib/; in the clone of run 96, ``uxmal-drift --jobs 6 timing --sample ci/sample.toml`` (234 s), whose build/lib/uxmal_*.lib, written without VIVO tables, equal lib/ under ``cmp`` at every corner, 2026-12-25 09:36 to 09:40
======= ==========================================================================================================================================

Pin capacitance against the kit
-------------------------------

Capacitances are in fF, at the reference slew (0.1224745 ns at tt and ff, 0.223607 ns at ss) and the reference load of each cell (the middle of its load index in the kit's Liberty of the corner). Rise and Fall are the values written to the Liberty, the largest total over the side states. Static and Miller are the parts of the same state. Kit is the kit's rise_capacitance or fall_capacitance of the same corner, and the error is ours against the kit's. The tables are printed by ``uxmal-drift table --rst`` from the results of run 8, and run 1 printed the same values to the digits shown.

tt (tt_025C_1v80, trap)
~~~~~~~~~~~~~~~~~~~~~~~

======== ==== ====== ====== ====== ====== ======= ====== ====== ====== ====== =======
Cell     Pin  Rise   Static Miller Kit    Error % Fall   Static Miller Kit    Error %
======== ==== ====== ====== ====== ====== ======= ====== ====== ====== ====== =======
a221oi_1 A1   2.195  2.132  0.062  2.391  -8.2    2.109  2.117  -0.007 2.230  -5.4
a221oi_1 A2   2.268  2.240  0.028  2.424  -6.5    2.062  2.067  -0.005 2.183  -5.5
a221oi_1 B1   2.221  2.147  0.073  2.446  -9.2    2.073  2.083  -0.010 2.203  -5.9
a221oi_1 B2   2.308  2.274  0.034  2.506  -7.9    2.049  2.055  -0.006 2.181  -6.0
a221oi_1 C1   2.301  2.162  0.140  2.421  -4.9    1.990  1.971  0.019  2.077  -4.2
clkinv_8 A    21.313 19.847 1.466  21.581 -1.2    18.298 17.356 0.942  18.840 -2.9
ebufn_4  A    2.480  2.282  0.198  2.601  -4.6    2.207  2.172  0.035  2.373  -7.0
ebufn_4  TE_B 7.232  6.974  0.258  7.476  -3.3    6.097  6.031  0.066  6.259  -2.6
mux2i_2  A0   4.338  4.133  0.205  4.567  -5.0    3.910  3.872  0.038  4.098  -4.6
mux2i_2  A1   4.222  3.987  0.235  4.435  -4.8    3.767  3.724  0.043  3.937  -4.3
mux2i_2  S    6.662  6.316  0.346  6.716  -0.8    5.952  5.881  0.072  6.107  -2.5
nand3_1  A    2.115  2.062  0.053  2.350  -10.0   2.076  2.055  0.021  2.253  -7.9
nand3_1  B    2.264  2.238  0.027  2.480  -8.7    2.136  2.114  0.022  2.311  -7.6
nand3_1  C    2.314  2.295  0.019  2.463  -6.1    2.095  2.078  0.017  2.247  -6.8
sdfxtp_1 CLK  1.814  1.670  0.144  1.858  -2.4    1.626  1.596  0.030  1.693  -4.0
sdfxtp_1 D    1.651  1.590  0.061  1.776  -7.1    1.510  1.502  0.008  1.616  -6.5
sdfxtp_1 SCD  1.804  1.749  0.054  1.899  -5.0    1.639  1.641  -0.003 1.722  -4.8
sdfxtp_1 SCE  3.900  3.495  0.406  3.583  +8.9    3.445  3.357  0.088  3.192  +7.9
======== ==== ====== ====== ====== ====== ======= ====== ====== ====== ====== =======

Median error 5.48% over 36 values.

Three-state outputs, against the kit's capacitance (not in the median):

======= === ===== ===== ===== ===== =======
Cell    Pin Rise  Fall  Mean  Kit   Error %
======= === ===== ===== ===== ===== =======
ebufn_4 Z   8.805 9.458 9.131 5.204 +75.5
======= === ===== ===== ===== ===== =======

ss (ss_n40C_1v60, trap)
~~~~~~~~~~~~~~~~~~~~~~~

======== ==== ====== ====== ====== ====== ======= ====== ====== ====== ====== =======
Cell     Pin  Rise   Static Miller Kit    Error % Fall   Static Miller Kit    Error %
======== ==== ====== ====== ====== ====== ======= ====== ====== ====== ====== =======
a221oi_1 A1   1.998  1.951  0.048  2.251  -11.2   1.925  1.931  -0.006 2.085  -7.7
a221oi_1 A2   2.034  2.016  0.018  2.243  -9.3    1.879  1.883  -0.005 2.036  -7.7
a221oi_1 B1   2.021  1.965  0.056  2.308  -12.4   1.921  1.929  -0.008 2.099  -8.5
a221oi_1 B2   2.072  2.050  0.023  2.325  -10.9   1.894  1.899  -0.005 2.085  -9.2
a221oi_1 C1   2.063  1.959  0.104  2.261  -8.8    1.854  1.858  -0.004 1.991  -6.9
clkinv_8 A    18.481 17.658 0.823  19.861 -6.9    15.737 15.709 0.028  17.160 -8.3
ebufn_4  A    2.246  2.079  0.167  2.437  -7.8    2.003  2.006  -0.003 2.202  -9.0
ebufn_4  TE_B 6.383  6.152  0.231  7.064  -9.6    5.321  5.333  -0.011 5.858  -9.2
mux2i_2  A0   3.922  3.772  0.150  4.333  -9.5    3.657  3.666  -0.008 3.938  -7.1
mux2i_2  A1   3.795  3.622  0.173  4.192  -9.5    3.502  3.512  -0.010 3.771  -7.1
mux2i_2  S    5.958  5.661  0.297  6.257  -4.8    5.315  5.323  -0.008 5.701  -6.8
nand3_1  A    1.926  1.888  0.038  2.212  -12.9   1.885  1.889  -0.004 2.094  -10.0
nand3_1  B    2.053  2.035  0.017  2.309  -11.1   1.944  1.949  -0.005 2.152  -9.7
nand3_1  C    2.076  2.064  0.012  2.284  -9.1    1.911  1.912  -0.002 2.098  -8.9
sdfxtp_1 CLK  1.626  1.527  0.099  1.558  +4.4    1.471  1.479  -0.008 1.439  +2.2
sdfxtp_1 D    1.507  1.464  0.044  1.590  -5.2    1.421  1.423  -0.002 1.451  -2.0
sdfxtp_1 SCD  1.622  1.592  0.030  1.688  -3.9    1.500  1.507  -0.007 1.564  -4.1
sdfxtp_1 SCE  3.493  3.208  0.285  3.235  +8.0    3.069  3.106  -0.037 2.967  +3.4
======== ==== ====== ====== ====== ====== ======= ====== ====== ====== ====== =======

Median error 8.39% over 36 values.

Three-state outputs, against the kit's capacitance (not in the median):

======= === ===== ===== ===== ===== =======
Cell    Pin Rise  Fall  Mean  Kit   Error %
======= === ===== ===== ===== ===== =======
ebufn_4 Z   8.530 8.064 8.297 5.035 +64.8
======= === ===== ===== ===== ===== =======

ff (ff_n40C_1v95, trap)
~~~~~~~~~~~~~~~~~~~~~~~

======== ==== ====== ====== ====== ====== ======= ====== ====== ====== ====== =======
Cell     Pin  Rise   Static Miller Kit    Error % Fall   Static Miller Kit    Error %
======== ==== ====== ====== ====== ====== ======= ====== ====== ====== ====== =======
a221oi_1 A1   2.273  2.153  0.120  2.411  -5.7    2.155  2.161  -0.006 2.226  -3.2
a221oi_1 A2   2.331  2.273  0.058  2.431  -4.1    2.107  2.111  -0.004 2.181  -3.4
a221oi_1 B1   2.312  2.168  0.145  2.481  -6.8    2.120  2.121  -0.001 2.241  -5.4
a221oi_1 B2   2.379  2.307  0.072  2.517  -5.5    2.094  2.094  0.000  2.212  -5.3
a221oi_1 C1   2.425  2.188  0.237  2.449  -1.0    2.037  2.004  0.034  2.138  -4.7
clkinv_8 A    22.635 20.035 2.600  21.483 +5.4    19.172 17.860 1.312  18.825 +1.8
ebufn_4  A    2.657  2.309  0.348  2.626  +1.2    2.289  2.229  0.060  2.390  -4.2
ebufn_4  TE_B 7.551  7.032  0.519  7.338  +2.9    6.247  6.120  0.128  6.161  +1.4
mux2i_2  A0   4.554  4.172  0.382  4.579  -0.5    4.004  3.934  0.070  4.083  -1.9
mux2i_2  A1   4.461  4.026  0.435  4.462  -0.0    3.869  3.788  0.081  3.934  -1.7
mux2i_2  S    7.034  6.409  0.626  6.747  +4.3    6.134  6.013  0.120  6.143  -0.2
nand3_1  A    2.179  2.077  0.102  2.362  -7.8    2.148  2.112  0.036  2.260  -4.9
nand3_1  B    2.327  2.266  0.060  2.495  -6.7    2.210  2.172  0.039  2.318  -4.7
nand3_1  C    2.379  2.333  0.046  2.462  -3.4    2.164  2.136  0.028  2.252  -3.9
sdfxtp_1 CLK  1.968  1.699  0.269  1.952  +0.8    1.691  1.630  0.061  1.749  -3.3
sdfxtp_1 D    1.732  1.613  0.119  1.824  -5.0    1.542  1.525  0.017  1.668  -7.6
sdfxtp_1 SCD  1.902  1.783  0.118  1.962  -3.1    1.683  1.673  0.010  1.775  -5.2
sdfxtp_1 SCE  4.290  3.491  0.798  3.971  +8.0    3.615  3.423  0.192  3.706  -2.5
======== ==== ====== ====== ====== ====== ======= ====== ====== ====== ====== =======

Median error 4.02% over 36 values.

Three-state outputs, against the kit's capacitance (not in the median):

======= === ===== ===== ===== ===== =======
Cell    Pin Rise  Fall  Mean  Kit   Error %
======= === ===== ===== ===== ===== =======
ebufn_4 Z   8.571 9.246 8.909 5.313 +67.7
======= === ===== ===== ===== ===== =======

The median error is 5.48% at tt, 8.39% at ss and 4.02% at ff, below the 10% bound at every corner. The signoff bench ``pincap`` printed the same medians in run 2 (``kit_median_error_pct`` in build/signoff/drift/spec/pincap/CORNER/command.log).

Most of our values lie below the kit's, by up to 12.9% (nand3_1 A rise at ss). The settled charge over the full swing lies above the kit's value (for example 2.50 fF on nand3_1 A at tt, quantity ``settled`` in build/results/tt-trap/pincap.csv), so the gap comes from the window, which ends at the far slew threshold, and the kit's own definition is not known to us. The slow corner has the smallest margin to the bound. Its Miller parts of the fall are near zero or slightly negative, because at ss the output has hardly moved when the input reaches its far threshold. sdfxtp_1 SCE is the one pin above the kit at every corner (+3% to +9%). It drives the scan mux's select inverter as well as the mux, and its Miller part is the largest of the flop's pins.

ebufn_4 Z is measured with the driver off. It lies 65% to 76% above the kit's capacitance of Z. The hand check of ``test_threestate.py::test_z_capacitance_by_hand`` (run 5) agrees with our value within 6% (7.92 fF by hand against 7.79 fF measured with A low, 8.22 fF against 7.76 fF with A high, each the mean of rise and fall), once the internal node that the off stack connects to Z is counted. We report the difference and do not gate it.

Every measurement of runs 1 and 8 met both rules of the method. The largest settled gap was 0.115% (total run) and 0.034% (static runs). The largest clamp current, the mean over the last 20 ns of the run, was 0.13 nA in run 8 (ebufn_4 TE_B with A high, Z clamped low). Run 1 read it as 0.15 nA, in the 0.05 nA steps of the integral it used (findings in doc/design_review.rst).

Miller parts against the kit's ccsn_first_stage
-----------------------------------------------

``uxmal-drift miller`` (run 8) sets our Miller part at the reference slew in the worst state against the kit's miller_cap_rise and miller_cap_fall of the pin's ccsn_first_stage at ss and ff. Rise and fall are our input's edges, so for an inverting stage our rise is paired with the kit's miller_cap_fall. The comparison is reported and not gated.

ss (ss_n40C_1v60_ccsnoise, trap)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Our rise (fF)
     - Kit rise (fF)
     - Our fall (fF)
     - Kit fall (fF)
     - Ratio rise
     - Ratio fall
     - Kit rise from
     - Kit fall from
   * - nand3_1
     - A
     - 0.03811
     - 0.824
     - -0.004369
     - 0.87
     - 0.04626
     - -0.005022
     - miller_cap_fall, only group (line 317650)
     - miller_cap_rise, only group (line 317650)
   * - nand3_1
     - B
     - 0.01748
     - 0.701
     - -0.004829
     - 0.5889
     - 0.02494
     - -0.008201
     - miller_cap_fall, only group (line 317893)
     - miller_cap_rise, only group (line 317893)
   * - nand3_1
     - C
     - 0.01217
     - 0.6427
     - -0.001784
     - 0.2967
     - 0.01893
     - -0.006015
     - miller_cap_fall, only group (line 318136)
     - miller_cap_rise, only group (line 318136)
   * - a221oi_1
     - A1
     - 0.04759
     - 0.2504
     - -0.00615
     - 0.7226
     - 0.1901
     - -0.00851
     - miller_cap_fall, only group (line 47308)
     - miller_cap_rise, only group (line 47308)
   * - a221oi_1
     - A2
     - 0.01815
     - 0.1302
     - -0.004673
     - 0.3351
     - 0.1394
     - -0.01395
     - miller_cap_fall, only group (line 47551)
     - miller_cap_rise, only group (line 47551)
   * - a221oi_1
     - B1
     - 0.05594
     - 0.3893
     - -0.007875
     - 0.7339
     - 0.1437
     - -0.01073
     - miller_cap_fall, only group (line 47794)
     - miller_cap_rise, only group (line 47794)
   * - a221oi_1
     - B2
     - 0.02272
     - 0.2597
     - -0.005308
     - 0.3193
     - 0.08747
     - -0.01662
     - miller_cap_fall, only group (line 48037)
     - miller_cap_rise, only group (line 48037)
   * - a221oi_1
     - C1
     - 0.1042
     - 0.9166
     - -0.003898
     - 0.6124
     - 0.1136
     - -0.006366
     - miller_cap_fall, only group (line 48280)
     - miller_cap_rise, only group (line 48280)
   * - mux2i_2
     - A0
     - 0.1502
     - 1.951
     - -0.008352
     - 1.61
     - 0.077
     - -0.005189
     - miller_cap_fall, only group (line 299092)
     - miller_cap_rise, only group (line 299092)
   * - mux2i_2
     - A1
     - 0.1731
     - 2.019
     - -0.01008
     - 1.669
     - 0.08573
     - -0.00604
     - miller_cap_fall, only group (line 299335)
     - miller_cap_rise, only group (line 299335)
   * - mux2i_2
     - S
     - 0.2969
     - 1.072
     - -0.007581
     - 0.8646
     - 0.277
     - -0.008768
     - miller_cap_fall, largest of 3 groups (line 298431)
     - miller_cap_rise, largest of 3 groups (line 298431)
   * - ebufn_4
     - A
     - 0.167
     - 0.8528
     - -0.002633
     - 0.6592
     - 0.1958
     - -0.003995
     - miller_cap_fall, only group (line 222517)
     - miller_cap_rise, only group (line 222517)
   * - ebufn_4
     - TE_B
     - 0.2312
     - 0.9924
     - -0.01128
     - 0.7792
     - 0.2329
     - -0.01448
     - miller_cap_fall, largest of 2 groups (line 221963)
     - miller_cap_rise, largest of 2 groups (line 221963)
   * - sdfxtp_1
     - CLK
     - 0.09869
     - 0.6838
     - -0.008081
     - 0.5374
     - 0.1443
     - -0.01504
     - miller_cap_fall, only group (line 555977)
     - miller_cap_rise, only group (line 555977)
   * - sdfxtp_1
     - D
     - 0.04382
     - 0.5558
     - -0.00196
     - 0.4522
     - 0.07884
     - -0.004335
     - miller_cap_fall, largest of 3 groups, no when matches (line 556353)
     - miller_cap_rise, largest of 3 groups, no when matches (line 556353)
   * - sdfxtp_1
     - SCD
     - 0.03041
     - 0.2658
     - -0.007047
     - 0.305
     - 0.1144
     - -0.02311
     - miller_cap_fall, largest of 3 groups, no when matches (line 557205)
     - miller_cap_rise, largest of 3 groups, no when matches (line 557205)
   * - sdfxtp_1
     - SCE
     - 0.2852
     - 0.8236
     - -0.03736
     - 0.6763
     - 0.3463
     - -0.05525
     - miller_cap_fall, largest of 2 groups, no when matches (line 557608)
     - miller_cap_rise, largest of 2 groups, no when matches (line 557608)
   * - clkinv_8
     - A
     - 0.823
     - 9.095
     - 0.02775
     - 4.609
     - 0.09048
     - 0.00602
     - miller_cap_fall, only group (line 165231)
     - miller_cap_rise, only group (line 165231)

ff (ff_n40C_1v95_ccsnoise, trap)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Our rise (fF)
     - Kit rise (fF)
     - Our fall (fF)
     - Kit fall (fF)
     - Ratio rise
     - Ratio fall
     - Kit rise from
     - Kit fall from
   * - nand3_1
     - A
     - 0.102
     - 0.7431
     - 0.03634
     - 0.7964
     - 0.1373
     - 0.04563
     - miller_cap_fall, only group (line 336438)
     - miller_cap_rise, only group (line 336438)
   * - nand3_1
     - B
     - 0.06041
     - 0.6317
     - 0.0385
     - 0.564
     - 0.09563
     - 0.06826
     - miller_cap_fall, only group (line 336681)
     - miller_cap_rise, only group (line 336681)
   * - nand3_1
     - C
     - 0.0459
     - 0.5565
     - 0.02805
     - 0.2991
     - 0.08247
     - 0.09377
     - miller_cap_fall, only group (line 336924)
     - miller_cap_rise, only group (line 336924)
   * - a221oi_1
     - A1
     - 0.1202
     - 0.2707
     - -0.005577
     - 0.6222
     - 0.4442
     - -0.008964
     - miller_cap_fall, only group (line 47314)
     - miller_cap_rise, only group (line 47314)
   * - a221oi_1
     - A2
     - 0.05834
     - 0.1412
     - -0.00394
     - 0.3311
     - 0.4132
     - -0.0119
     - miller_cap_fall, only group (line 47557)
     - miller_cap_rise, only group (line 47557)
   * - a221oi_1
     - B1
     - 0.1445
     - 0.3822
     - -0.000747
     - 0.6232
     - 0.3781
     - -0.001199
     - miller_cap_fall, only group (line 47800)
     - miller_cap_rise, only group (line 47800)
   * - a221oi_1
     - B2
     - 0.0721
     - 0.2611
     - 0.0002759
     - 0.3155
     - 0.2761
     - 0.0008746
     - miller_cap_fall, only group (line 48043)
     - miller_cap_rise, only group (line 48043)
   * - a221oi_1
     - C1
     - 0.2368
     - 0.7737
     - 0.03357
     - 0.5033
     - 0.306
     - 0.0667
     - miller_cap_fall, only group (line 48286)
     - miller_cap_rise, only group (line 48286)
   * - mux2i_2
     - A0
     - 0.3817
     - 1.48
     - 0.07039
     - 1.292
     - 0.2578
     - 0.05447
     - miller_cap_fall, only group (line 314024)
     - miller_cap_rise, only group (line 314024)
   * - mux2i_2
     - A1
     - 0.4352
     - 1.507
     - 0.0809
     - 1.337
     - 0.2888
     - 0.06052
     - miller_cap_fall, only group (line 314267)
     - miller_cap_rise, only group (line 314267)
   * - mux2i_2
     - S
     - 0.6256
     - 0.8789
     - 0.1204
     - 0.7664
     - 0.7118
     - 0.1571
     - miller_cap_fall, largest of 3 groups (line 314753)
     - miller_cap_rise, largest of 3 groups (line 314753)
   * - ebufn_4
     - A
     - 0.3479
     - 0.7072
     - 0.06009
     - 0.5273
     - 0.4919
     - 0.114
     - miller_cap_fall, only group (line 230008)
     - miller_cap_rise, only group (line 230008)
   * - ebufn_4
     - TE_B
     - 0.519
     - 0.7502
     - 0.1278
     - 0.5476
     - 0.6918
     - 0.2333
     - miller_cap_fall, largest of 3 groups (line 229337)
     - miller_cap_rise, largest of 3 groups (line 229337)
   * - sdfxtp_1
     - CLK
     - 0.269
     - 0.6619
     - 0.06101
     - 0.5152
     - 0.4065
     - 0.1184
     - miller_cap_fall, only group (line 578259)
     - miller_cap_rise, only group (line 578259)
   * - sdfxtp_1
     - D
     - 0.1191
     - 0.4963
     - 0.01689
     - 0.3911
     - 0.24
     - 0.04318
     - miller_cap_fall, largest of 3 groups, no when matches (line 578464)
     - miller_cap_rise, largest of 3 groups, no when matches (line 578464)
   * - sdfxtp_1
     - SCD
     - 0.1184
     - 0.2501
     - 0.01043
     - 0.3001
     - 0.4732
     - 0.03474
     - miller_cap_fall, largest of 3 groups, no when matches (line 579316)
     - miller_cap_rise, largest of 2 groups with a matching when (line 579316)
   * - sdfxtp_1
     - SCE
     - 0.7984
     - 0.7793
     - 0.1918
     - 0.6514
     - 1.024
     - 0.2944
     - miller_cap_fall, largest of 2 groups, no when matches (line 579890)
     - miller_cap_rise, largest of 2 groups, no when matches (line 579890)
   * - clkinv_8
     - A
     - 2.6
     - 6.357
     - 1.312
     - 3.513
     - 0.409
     - 0.3734
     - miller_cap_fall, only group (line 165237)
     - miller_cap_rise, only group (line 165237)

Our Miller parts are much smaller than the kit's: 0.02 to 1.02 of the kit's value on the input rise and -0.06 to 0.37 on the fall. The two quantities are not defined alike. The kit's is a small-signal Miller capacitance of the first stage, and ours is the extra charge that the stage output's motion draws within the input's window. The output has moved little by the end of that window, least on the fall and least at ss. We did not fit either to the other.

Shared cell setup
-----------------

The cell setup that every bench takes its cells from moved out of pincap.py into cells.py. On the same extracted netlists, the Liberty files and pincap.csv written before and after the move are equal byte for byte at tt, ss and ff (run 18). Two extractions of the same cell are not: Magic writes the coupling capacitors in a different order from run to run, which changes the order in which ngspice builds its matrix, and a221oi_1 C1's fall capacitance at tt read 1.99001 fF after one extraction and 1.99000 fF after another. signoff's rebuilt check allows Liberty figures 1% apart, so this does not reach it.

The waveform reading, the peak bound and the state names moved out of vivo.py into waveform.py and states.py, and the key=value reading of a row's conditions into results.py, so that firststage.py and victim.py no longer import the VIVO bench. With those changes (commit 0f7ef5b) vivo.csv, vivo_failed.csv and firststage.csv are equal under ``cmp`` at tt, ss and ff to those of 9ddc27d on the same extraction (run 26).

Delay and transition against the kit
------------------------------------

The tables are measured with the driver waveform (doc/method.rst, Driver waveform) on the grids of run 78. Run 79 built every arc at every corner and took the write decision from signoff's reference check on that library; ``uxmal-drift timing-table --rst`` on the same results gives each cell's median error of delays and slews against the kit's tables at our points, the signed median and the entries more than 10% fast (ours below the kit's) and more than 10% slow, and then the median and worst entry of each arc. Run 89 built them again and gave the same figures in every row but nand3_1's and the pooled row at tt, where nand3_1 was then measured with the straight ramp. Run 96 built every arc at tt again with the driver waveform, with both methods, and its delays and slews at the kit's index points were steady against the baseline of run 81:

======== ====== ======= ====== ============= ============ ============
Cell     Corner Entries Median Signed median Fast >10%    Slow >10%
======== ====== ======= ====== ============= ============ ============
nand3_1  tt     588     +12.0  +12.0         0 (0.0%)     383 (65.1%)
nand3_1  ss     712     -11.2  -1.5          250 (35.1%)  154 (21.6%)
nand3_1  ff     900     +25.9  +25.9         0 (0.0%)     810 (90.0%)
a221oi_1 tt     1072    +7.6   +7.6          0 (0.0%)     361 (33.7%)
a221oi_1 ss     1104    -6.7   -2.7          326 (29.5%)  103 (9.3%)
a221oi_1 ff     2124    +37.9  +37.9         0 (0.0%)     1924 (90.6%)
mux2i_2  tt     784     -7.5   -7.5          317 (40.4%)  3 (0.4%)
mux2i_2  ss     1064    -18.9  -18.9         725 (68.1%)  0 (0.0%)
mux2i_2  ff     1276    -8.2   -3.5          231 (18.1%)  248 (19.4%)
ebufn_4  tt     196     +14.3  +8.5          34 (17.3%)   94 (48.0%)
ebufn_4  ss     196     -17.1  -4.8          84 (42.9%)   51 (26.0%)
ebufn_4  ff     196     +19.4  +19.4         11 (5.6%)    128 (65.3%)
clkinv_8 tt     360     -4.2   -3.9          72 (20.0%)   4 (1.1%)
clkinv_8 ss     360     -7.3   -5.1          146 (40.6%)  8 (2.2%)
clkinv_8 ff     484     -6.0   -1.0          70 (14.5%)   53 (11.0%)
all      tt     3000    +8.6   +3.9          423 (14.1%)  845 (28.2%)
all      ss     3436    -11.3  -6.7          1531 (44.6%) 316 (9.2%)
all      ff     4980    +19.8  +19.2         312 (6.3%)   3163 (63.5%)
======== ====== ======= ====== ============= ============ ============

======== === ============== ================= ================= =================
Cell     Pin Sense          tt median (worst) ss median (worst) ff median (worst)
======== === ============== ================= ================= =================
nand3_1  A   negative_unate +13.0 (+36.9)     -10.9 (-44.9)     +27.8 (+1443.6)
nand3_1  B   negative_unate +10.4 (+30.0)     -10.3 (-35.2)     +25.1 (+37872.1)
nand3_1  C   negative_unate +13.5 (+37.0)     +13.3 (+45.1)     +24.9 (+14887.2)
a221oi_1 A1  negative_unate +6.7 (+16.9)      -5.9 (-38.9)      +29.6 (+3502.6)
a221oi_1 A2  negative_unate +6.4 (+18.9)      -6.6 (-34.7)      +33.0 (+48095.0)
a221oi_1 B1  negative_unate +8.3 (+18.0)      -7.0 (-40.8)      +38.2 (+2816.6)
a221oi_1 B2  negative_unate +8.3 (+21.4)      -5.6 (-33.2)      +37.3 (+2513.3)
a221oi_1 C1  negative_unate +9.9 (+23.3)      +7.7 (-46.7)      +59.4 (+1684.1)
mux2i_2  A0  negative_unate -7.1 (-17.1)      -17.3 (-44.6)     -10.0 (+956.2)
mux2i_2  A1  negative_unate -5.4 (-17.5)      -16.2 (-42.1)     -9.1 (+3495.5)
mux2i_2  S   negative_unate -8.1 (-20.0)      -19.2 (-34.5)     -6.0 (+3331.6)
mux2i_2  S   positive_unate -12.6 (-17.5)     -21.6 (-32.4)     -8.3 (+200.0)
ebufn_4  A   positive_unate +14.3 (+56.5)     -17.1 (+53.0)     +19.4 (+139.9)
clkinv_8 A   negative_unate -4.2 (-18.1)      -7.3 (-27.9)      -6.0 (+673.6)
======== === ============== ================= ================= =================

The write decision of run 79 (grids/timing_write.csv), medians in % of \|ours - kit\| / \|kit\| as signoff's reference check gives them; run 96 gave every cell the same median at tt:

======== ============== ============== ==============
Cell     tt             ss             ff
======== ============== ============== ==============
a221oi_1 7.60 written   6.73 written   37.91 left out
clkinv_8 4.18 written   7.25 written   5.99 written
ebufn_4  14.30 left out 17.06 left out 19.38 left out
mux2i_2  7.55 written   18.91 left out 8.24 written
nand3_1  11.97 left out 11.21 left out 25.90 left out
======== ============== ============== ==============

nand3_1 is written at no corner. At tt and ss three input edges were tried for its tables, and each misses one of the two bounds, so it is left out at both with the tables of the driver waveform. Medians as signoff's reference check gives them, and the worst of the chains of Timed paths from build/lib/timing/ at the corner; the chains on one pin and the lengths from 10 to 14 were timed in runs 95 to 97 only, so the worst path of the other runs is over the chain in turn at 9 and 15 stages:

====== ================================================ ============ ========== ======
Corner Input edge of nand3_1's tables                   Kit median   Worst path Run
====== ================================================ ============ ========== ======
tt     Driver waveform (inv_1 at tt)                    11.97        -3.04      79, 96
tt     Straight ramp                                    9.51         -10.26     86, 95
tt     Driver waveform on A, straight ramp on B and C   10.58        not timed  93
ss     Driver waveform (inv_1 at tt)                    11.21        -0.76      79, 97
ss     Straight ramp                                    8.75         -10.33     86
ss     Fanout-of-4 edge of the kit's inv_1 at ss        10.58        -2.48      88
====== ================================================ ============ ========== ======

With the straight ramp at tt, nand3_1's chain driven on A misses the path bound (Timed paths). Measured with the driver waveform on A alone, the medians of its four A tables against the kit's move from 9.1 to 11.5% to 11.0 to 16.0%, and the cell's median from 9.51 to 10.58% (run 93); the B and C tables are the same in both. At ss its A and B arcs are about 10% fast against the kit and its C arc 13% slow, so with the driver waveform its median is 11.2% while its signed median is -1.5%. The kit's own tables are measured with a straight ramp (its ``normalized_driver_waveform`` is named ``ramp``), so part of each median is the difference of the two input edges. Run 79 took 3,594 process-seconds over the 15 cells and corners, 927 s on six workers.

The rest of this section and the next record the runs with straight ramps that came before, on their own grids.

Run 42 measured every combinational arc at the kit's own 7 by 7 index of each cell and corner (doc/method.rst, Delay and transition). The median error of delays and slews together against the kit's tables at the same points, in %, with the sign of the median signed error (+ is ours slower or slower to switch), printed by ``uxmal-drift timing-table --rst``:

======== ===== ===== =====
Cell     tt    ss    ff
======== ===== ===== =====
nand3_1  +9.5  -8.5  +23.9
a221oi_1 +5.3  -4.5  +36.7
mux2i_2  -10.3 -21.9 -8.6
ebufn_4  +13.3 -15.9 +18.5
clkinv_8 -8.7  -14.8 -6.2
all      +8.3  -13.2 +18.1
======== ===== ===== =====

All is the median over every entry of the corner. By arc, with the error of largest magnitude in parentheses:

======== === ============== ================= ================= =================
Cell     Pin Sense          tt median (worst) ss median (worst) ff median (worst)
======== === ============== ================= ================= =================
nand3_1  A   negative_unate +10.2 (+25.2)     -6.5 (-45.1)      +24.1 (+597.3)
nand3_1  B   negative_unate +7.4 (+28.0)      -10.5 (-35.3)     +23.3 (+692.3)
nand3_1  C   negative_unate +10.4 (+26.1)     -7.4 (-38.6)      +24.1 (+14499.8)
a221oi_1 A1  negative_unate +3.2 (+11.9)      -6.2 (-38.9)      +30.5 (+695.2)
a221oi_1 A2  negative_unate +3.9 (+13.8)      -6.0 (-34.7)      +30.9 (+2245.6)
a221oi_1 B1  negative_unate +5.9 (+13.6)      -3.6 (-40.9)      +36.7 (+1270.8)
a221oi_1 B2  negative_unate +6.3 (+13.8)      -4.2 (-33.2)      +36.0 (+2461.4)
a221oi_1 C1  negative_unate +4.9 (+15.9)      -4.0 (-46.8)      +54.2 (+1652.8)
mux2i_2  A0  negative_unate -11.9 (-17.1)     -21.5 (-44.7)     -14.1 (+805.1)
mux2i_2  A1  negative_unate -8.3 (-17.9)      -21.3 (-42.3)     -10.4 (+1698.6)
mux2i_2  S   negative_unate -9.8 (-22.5)      -22.2 (-34.5)     -7.8 (+1806.6)
mux2i_2  S   positive_unate -12.3 (-17.5)     -22.4 (-32.4)     -7.5 (+192.9)
ebufn_4  A   positive_unate +13.3 (+56.6)     -15.9 (+44.5)     +18.5 (+136.7)
clkinv_8 A   negative_unate -8.7 (-18.1)      -14.8 (-28.1)     -6.2 (+619.7)
======== === ============== ================= ================= =================

A probe before this bench, with the same models on the same extractions and the slowest side state at each entry, gave 8.3%, 13.2% and 17.5% pooled at tt, ss and ff, and run 42 agrees with it to within 0.6 points. No threshold, waveform, supply, temperature or model was set from the kit's tables. At ff every cell's worst entries are cell_fall at 0.650743 ns and the smallest loads, where the kit's delay is near zero or negative (0.0002492 ns for nand3_1 C at 0.5 fF, where ours is 0.0364 ns), so the relative error runs to thousands of percent. No arc failed. Run 42 was on the kit's own index, before the grids were refined, and the next section gives what is written.

The build ran one process for each side state of each arc, 32 at each corner, and each point's transient gives both edges:

======== ====== ========== ================ ===== ========== ================ ===== ========== ================ =====
Cell     States tt points  tt transients    tt s  ss points  ss transients    ss s  ff points  ff transients    ff s
======== ====== ========== ================ ===== ========== ================ ===== ========== ================ =====
a221oi_1 21     1029       1029             118.3 1029       1306             270.8 1029       1029             165.5
mux2i_2  6      294        294              39.6  294        294              49.5  294        294              44.9
nand3_1  3      147        147              18.3  147        147              26.5  147        147              17.6
clkinv_8 1      49         49               19.0  49         49               23.1  49         49               23.3
ebufn_4  1      49         49               8.9   49         49               15.5  49         49               14.6
======== ====== ========== ================ ===== ========== ================ ===== ========== ================ =====

ngspice time per corner: tt 204 s, ss 385 s and ff 266 s, 14.3 CPU minutes in all, against the probe's 3.4 CPU hours with one point to a process. At ss, a221oi_1 ran 277 more transients, for points whose output had not settled in the first window and ran again with it doubled.

Timing grids and what is written
--------------------------------

Runs 44 and 45 took the grids and the write decision with a 10 ps time step throughout. Run 46 then wrote the timing of the cells that decision wrote and ran ``make signoff``. Its reference check passed at every corner on the written cells, and its arcs check passed 247 of 248 items but failed clkinv_8's rise transition at ff, at 53.13 ps and 0.5 fF: the table gave 19.55 ps and signoff's ngspice 16.05 ps (+21.8%, 2 ps allowed). Run 47 traced it to the time step. The same point gave 19.55 ps with 10 ps steps, 16.47 ps with 2 ps and 16.34 ps with 0.5 ps, and the fall transition 15.03, 12.90 and 12.81 ps. A tighter ``trtol`` and ``reltol`` at 10 ps gave 16.85 ps. A point whose output edge spans fewer than 40 steps now runs again with a finer step (doc/method.rst, Delay and transition), and the point gives 16.33 ps.

Run 48 refined the kit's index of the 14 timing groups at each corner again with that rule, 42 grids, in 25 minutes on six workers (128 CPU minutes, 14,215 points run). 20 grids fit on the kit's own 7 by 7 index, and 20 more after one to three halvings, the worst of them at 0.9945 of the bound (nand3_1 C at ff). a221oi_1 A1 and A2 at ff still miss after three halvings, at 1.7854 and 1.2066 of the bound, with their axes refined near the fast transitions and the small loads. The grids hold 775 points at tt, 988 at ss and 1,388 at ff, against 686 on the kit's index.

Run 49 built every table on those grids, 38.3 CPU minutes over three corners (12 min 11 s on six workers with ``make lib``), and ran signoff's reference check on the library that holds every timing group. Pooled over every cell it failed at ss (12.907% over 3,952 entries) and at ff (18.313% over 5,552) and passed at tt. Each cell's own median, from signoff's models/reference.CORNER.csv, decided what is written (grids/timing_write.csv):

======== ============== ============== ==============
Cell     tt             ss             ff
======== ============== ============== ==============
a221oi_1 5.39 written   4.48 written   36.01 left out
clkinv_8 7.27 written   14.22 left out 5.20 written
ebufn_4  13.40 left out 15.93 left out 18.43 left out
mux2i_2  10.87 left out 21.55 left out 8.64 written
nand3_1  9.51 written   8.75 written   22.63 left out
======== ============== ============== ==============

Medians are in %, of \|ours - kit\| / \|kit\| over delays and slews. Run 45, with 10 ps steps, wrote and left out the same cells with medians up to 0.53 points apart. a221oi_1 at ff would be left out for its grids as well. The eight cells left out at a corner keep their pins and function, are marked dont_use, and stand in signoff/pending as ``missed:arc:CELL/*/CORNER`` with their medians. Three cells are written at tt, two at ss and two at ff, and ebufn_4 at none. No threshold, waveform, supply, temperature or model was changed to move a cell across 10%.

Run 51 built every arc again on the same grids and code (the timing bench has not changed since run 49), and ``uxmal-drift timing-table --rst`` compared its tables with the kit's, interpolated at our points: the median error of delays and slews in %, with the sign of the median signed error (+ is ours slower), by cell and by arc, with the arc's worst entry in brackets. The cell medians agree with signoff's of run 49 to within 0.05 points.

======== ===== ===== =====
Cell     tt    ss    ff
======== ===== ===== =====
nand3_1  +9.5  -8.7  +22.6
a221oi_1 +5.4  -4.5  +36.0
mux2i_2  -10.9 -21.5 -8.6
ebufn_4  +13.4 -15.9 +18.4
clkinv_8 -7.3  -14.2 -5.2
all      +8.2  -12.9 +18.3
======== ===== ===== =====

======== === ============== ================= ================= =================
Cell     Pin Sense          tt median (worst) ss median (worst) ff median (worst)
======== === ============== ================= ================= =================
nand3_1  A   negative_unate +10.0 (+22.8)     -6.6 (-45.1)      +23.0 (+1410.6)
nand3_1  B   negative_unate +7.3 (+28.0)      -10.6 (-35.3)     +22.1 (+37168.8)
nand3_1  C   negative_unate +10.4 (+24.5)     -7.3 (-38.6)      +22.6 (+14447.1)
a221oi_1 A1  negative_unate +3.1 (+11.9)      -6.2 (-38.9)      +29.3 (+3429.5)
a221oi_1 A2  negative_unate +3.9 (+13.7)      -6.0 (-34.7)      +33.4 (+47098.5)
a221oi_1 B1  negative_unate +5.9 (+13.6)      -3.6 (-40.9)      +33.9 (+2750.1)
a221oi_1 B2  negative_unate +6.3 (+13.7)      -4.1 (-33.2)      +34.7 (+2459.8)
a221oi_1 C1  negative_unate +4.7 (+16.4)      -3.6 (-46.8)      +51.7 (+1636.6)
mux2i_2  A0  negative_unate -11.8 (-17.1)     -21.2 (-44.7)     -11.5 (+938.9)
mux2i_2  A1  negative_unate -8.5 (-17.5)      -21.0 (-42.3)     -9.6 (+3030.5)
mux2i_2  S   negative_unate -9.6 (-21.4)      -22.3 (-34.5)     -7.5 (+3265.3)
mux2i_2  S   positive_unate -13.1 (-17.5)     -22.4 (-32.4)     -8.3 (+193.1)
ebufn_4  A   positive_unate +13.4 (+55.9)     -15.9 (+44.2)     +18.4 (+136.6)
clkinv_8 A   negative_unate -7.3 (-19.4)      -14.2 (-29.5)     -5.2 (+621.6)
======== === ============== ================= ================= =================

The reason for letting this comparison fall where it falls is the kit's own: the kit's netlists on the same models sit 18.3, 24.6 and 14.9% from its tables (median delay error at nine points of four arcs, in the probe that issue 17 records), so the tables are not those of these models. No threshold, waveform, supply, temperature or model was set from the kit's tables. At ff the worst entries are the fall delays at the fastest input transitions and smallest loads, where the kit's delay is near zero or negative, so the relative error runs to thousands of percent.

Run 51's jobs, one a cell and corner, with each side state a process, took in ngspice (summed over the processes, six jobs at once on eight cores):

======== ====== ========= ============= ===== ========= ============= ===== ========= ============= =====
Cell     States tt points tt transients tt s  ss points ss transients ss s  ff points ff transients ff s
======== ====== ========= ============= ===== ========= ============= ===== ========= ============= =====
a221oi_1 21     1236      2361          455.4 1308      2499          597.7 2502      4935          819.3
mux2i_2  6      294       542           176.5 482       799           223.4 499       971           283.6
clkinv_8 1      100       187           77.0  121       187           95.2  132       237           122.5
nand3_1  3      162       276           45.8  252       366           50.0  252       446           57.4
ebufn_4  1      49        91            37.9  49        91            34.7  49        98            40.0
======== ====== ========= ============= ===== ========= ============= ===== ========= ============= =====

That is 3,116 process-seconds in 14 min 9 s of wall time; run 49 gave 38.3 CPU minutes for the same work with fewer jobs beside it. A point takes more than one transient where its output had not settled in the first window or its edge was fast enough to run again with a finer step.

A median can hide an error to one side. Run 70 built every arc of every cell again on the same grids, and ``uxmal-drift timing-table --rst`` on its trap results gives beside each cell's median at each corner the signed median and the entries more than 10% fast (ours below the kit's) and more than 10% slow. The median is the one above, the median magnitude with the sign of the signed median, and it is that of run 51 to the digit in every cell and corner. These figures are reported, and nothing is judged on them.

======== ====== ======= ====== ============= ============ ============
Cell     Corner Entries Median Signed median Fast >10%    Slow >10%
======== ====== ======= ====== ============= ============ ============
nand3_1  tt     648     +9.5   +9.5          0 (0.0%)     291 (44.9%)
nand3_1  ss     1008    -8.7   -7.6          446 (44.2%)  21 (2.1%)
nand3_1  ff     1008    +22.6  +22.6         0 (0.0%)     907 (90.0%)
a221oi_1 tt     1072    +5.4   +5.3          0 (0.0%)     209 (19.5%)
a221oi_1 ss     1104    -4.5   -3.9          411 (37.2%)  4 (0.4%)
a221oi_1 ff     2544    +36.0  +36.0         0 (0.0%)     2209 (86.8%)
mux2i_2  tt     784     -10.9  -10.7         415 (52.9%)  3 (0.4%)
mux2i_2  ss     1160    -21.5  -21.5         957 (82.5%)  0 (0.0%)
mux2i_2  ff     1276    -8.6   -5.4          295 (23.1%)  212 (16.6%)
ebufn_4  tt     196     +13.4  +7.4          35 (17.9%)   84 (42.9%)
ebufn_4  ss     196     -15.9  -7.8          89 (45.4%)   32 (16.3%)
ebufn_4  ff     196     +18.4  +18.4         12 (6.1%)    125 (63.8%)
clkinv_8 tt     400     -7.3   -7.3          156 (39.0%)  0 (0.0%)
clkinv_8 ss     484     -14.2  -14.2         325 (67.1%)  0 (0.0%)
clkinv_8 ff     528     -5.2   -2.2          118 (22.3%)  39 (7.4%)
all      tt     3100    +8.2   +2.5          606 (19.5%)  587 (18.9%)
all      ss     3952    -12.9  -12.6         2228 (56.4%) 57 (1.4%)
all      ff     5552    +18.3  +17.4         425 (7.7%)   3492 (62.9%)
======== ====== ======= ====== ============= ============ ============

A cell written with a median inside 10% can still hold many entries past it. nand3_1 is written at ss with -8.7%, and 446 of its 1,008 entries are more than 10% fast. At tt, written with +9.5%, 291 of its 648 are more than 10% slow. a221oi_1 at ss (411 of 1,104 fast) and clkinv_8 at tt (156 of 400 fast) are written in the same way. Only ebufn_4, and mux2i_2 and clkinv_8 at ff, have many entries past 10% on both sides; in every other cell and corner the other side holds at most 2.1% of the entries. A cell's signed median lies within 1.1 points of its median except for ebufn_4 at tt and ss and mux2i_2 and clkinv_8 at ff, where it lies 3.0 to 8.1 points nearer zero. A separate script with its own interpolation of the kit's tables counted the same entries past 10% each way, and gave the same signed medians, in all 15 cells and corners.

What CI builds
~~~~~~~~~~~~~~

CI builds the sample of ci/sample.toml (doc/method.rst, What is written): nand3_1 and clkinv_8 whole, with a221oi_1 A1, mux2i_2 A0 and ebufn_4 A for the ring oscillator. With the driver waveform it took 219 s on six workers and 1,030 process-seconds in run 82, of which clkinv_8 took 77 to 119 s a corner and a221oi_1 A1 at ff 120 s. CI writes with the committed decision, so its library holds the timing of clkinv_8 at every corner. nand3_1 is built whole and left out at every corner. a221oi_1 and mux2i_2, which the decision writes at some corners, are built by one arc only, so CI writes them without timing and dont_use, and the header says so. The sampled medians that CI prints are the full build's for nand3_1 and clkinv_8.

signoff's checks on that library (run 82): rebuilt passed 3 of 3 items, liberty 66 of 66, reference 3 of 3 and arcs 78 of 78, and liberty, reference and arcs passed the same again in run 98. signoff notes that it does not simulate the noise tables, and CI's library now holds none (signoff/pending, ``unbuilt:vivo:liberty_noise_groups``). The same checks on the straight-ramp library of run 50 are recorded in run 55: arcs passed 118 of 118, the worst nand3_1 C to Y's fall delay at tt between grid points at 0.937 of the bound.

Ring oscillator
---------------

Run 81 ran the ring at each corner with the tables of run 79, measured with the driver waveform, and run 96 gave the same figures at tt with both methods. Periods in ns, errors in % of the ngspice period:

====== ======= ======================== ===== ===================== =============== ===============================
Corner ngspice OpenSTA (laps)           Error Kit's Liberty (error) ebufn_4 Z share Left out of the written library
====== ======= ======================== ===== ===================== =============== ===============================
tt     1.7110  1.8156 (0.9882 + 0.8274) 6.11  1.6896 (1.25)         +4.65           ebufn_4, nand3_1
ss     3.1688  3.3756 (1.8159 + 1.5597) 6.53  3.7250 (17.55)        +4.62           ebufn_4, mux2i_2, nand3_1
ff     1.2455  1.3359 (0.7126 + 0.6233) 7.25  0.9966 (19.99)        +4.57           a221oi_1, ebufn_4, nand3_1
====== ======= ======================== ===== ===================== =============== ===============================

The gear half gave the same periods to 0.1 ps. Our prediction is 6 to 7% slow, while the fanout-of-4 chains lie within 3.04% (Timed paths). Each ring stage drives one pin through 2 fF, so its edges are fast and its stages are partly of other kinds (a221oi_1, mux2i_2 and ebufn_4, whose Z capacitance adds 4.6% of the period); which of these sets the difference was not run apart. The bound of 10% is unchanged.

Run 53 ran the ring at each corner (doc/method.rst, Ring oscillator), with OpenSTA on the library with every timing group that CI's sample builds, which holds every arc the ring uses. Periods in ns, errors in % of the ngspice period:

====== ======= ======================== ===== ===================== =============== ===============================
Corner ngspice OpenSTA (laps)           Error Kit's Liberty (error) ebufn_4 Z share Left out of the written library
====== ======= ======================== ===== ===================== =============== ===============================
tt     1.7110  1.7362 (0.9516 + 0.7846) 1.47  1.6896 (1.25)         +4.75           ebufn_4, mux2i_2
ss     3.1688  3.1860 (1.7181 + 1.4679) 0.54  3.7250 (17.55)        +4.71           clkinv_8, ebufn_4, mux2i_2
ff     1.2455  1.2927 (0.6937 + 0.5990) 3.79  0.9966 (19.99)        +4.69           a221oi_1, ebufn_4, nand3_1
====== ======= ======================== ===== ===================== =============== ===============================

The SDF round trip gave the same laps to 0.1 ps at every corner, and OpenSTA printed no warning, with no unannotated driver and 2 fF on every stage net. The input transitions after three passes were 100.2 and 51.4 ps at tt, 182.8 and 68.3 ps at ss, and 81.5 and 40.6 ps at ff (rise and fall). The kit's Liberty, read with the same netlist and SPEF, predicts this ring 17.6% slow at ss and 20.0% fast at ff, against our 0.5% and 3.8%: a user who correlates a ring against sky130_fd_sc_hd sees these figures, which follow the sign of the kit's table errors of run 51 (slow at ss, fast at ff, where our tables are faster and slower than the kit's). ebufn_4 Z's driver-off capacitance adds 4.7% of the period at every corner (review D5), more than the 2.6 to 2.9% that the review found with the kit's Liberty; our Z capacitance lies 65 to 76% above the kit's (Pin capacitance against the kit), which would account for it, but the two were not run apart. Neither figure widens the 10% bound.

Run 54, the bench ``ring`` at ss through signoff, gave 3.1762 ns in ngspice with ``$SIGNOFF_HEADER`` against 3.1688 ns with the kit's model library in run 53, the same prediction, and ``ring.period_error_pct`` 0.3087. In CI (run 57) the bench gave 1.4738% at tt (1.7110 ns, the same as run 53), 0.3087% at ss and 4.8658% at ff, where signoff's models give 1.2327 ns against 1.2455 ns with the kit's model library, 1.0% apart. Which part of signoff's header makes that difference was not traced. ``make ring`` in the same run printed the figures of run 53 to the last digit.

Timed paths
-----------

The fanout-of-4 chains of doc/method.rst, Timed paths, as (OpenSTA - ngspice) / ngspice in %, for a rising and a falling chain input: the error of largest magnitude over the lengths from 9 to 15 stages, with its length in brackets, and the error at 15 stages. Runs 96 (tt) and 97 (ss and ff) timed build/lib/timing/, which holds both cells at every corner, every table measured with the driver waveform; run 98 timed the written library of CI's sample in lib/, which holds clkinv_8 alone at every corner, and gave its figures to the digit:

====== ========== ============= ============= ======== ========
Corner Chain      Worst rise    Worst fall    15 rise  15 fall
====== ========== ============= ============= ======== ========
tt     nand3_1    -2.99 (12)    -2.45 (15)    -2.63    -2.45
tt     nand3_1_A  -3.04 (14)    -2.84 (15)    -2.87    -2.84
tt     nand3_1_B  -3.03 (14)    -2.49 (15)    -2.81    -2.49
tt     nand3_1_C  -2.88 (10)    -2.04 (15)    -2.63    -2.04
tt     clkinv_8   -1.57 (14)    -1.55 (15)    -1.22    -1.55
ss     nand3_1    -0.62 (12)    +0.43 (12)    -0.27    +0.11
ss     nand3_1_A  -0.15 (9)     +0.36 (15)    +0.02    +0.36
ss     nand3_1_B  -0.76 (10)    -0.24 (9)     -0.65    -0.19
ss     nand3_1_C  -0.74 (10)    +0.18 (10)    -0.59    +0.04
ss     clkinv_8   -2.79 (14)    -2.58 (15)    -2.56    -2.58
ff     nand3_1    -1.40 (12)    -1.13 (9)     -1.09    -1.07
ff     nand3_1_A  -1.06 (10)    -1.03 (9)     -0.90    -0.98
ff     nand3_1_B  -1.60 (10)    -1.21 (9)     -1.40    -1.21
ff     nand3_1_C  -1.70 (10)    -1.09 (13)    -1.47    -1.09
ff     clkinv_8   +2.77 (9)     +2.44 (10)    +2.43    +1.98
====== ========== ============= ============= ======== ========

Every chain lies within 3.04%. nand3_1's chains lie within 3.04% at tt, every one of them fast, within 0.76% at ss and within 1.70% at ff; the chain on A, timed furthest off with the tables of the straight ramp (run 95), is 0.05 points further off than the chain in turn at tt. The 15-stage nand3_1 chain in turn at ss takes 4575.4 ps in ngspice and 4563.0 ps in OpenSTA for a rising input. OpenSTA printed no warning. Each chain starts from the edge that its cell's pins declare, the driver waveform for every cell; the chains of run 80 started from a straight ramp, which moved clkinv_8's errors by 0.4 to 2.0 points (run 89). The edges of stages 3 to 15 of the chains of run 75 (nand3_1 at tt and ss, clkinv_8 at tt and ff), normalized as the driver waveform is, lie within 0.029 of its share at every time from 0.25 slews before their 20% point to 3 slews after it, though the waveform comes from inv_1 at tt alone. Run 74 timed the same chains on the libraries of straight-ramp tables (design review P1).

Run 95 timed lib/uxmal_tt.lib of commit 778daa4, in which nand3_1 carried the tables of the straight ramp, with the chains on one pin and every length from 9 to 15. The chain nand3_1_A misses the bound for a rising input at 10, 12 and 14 stages (-10.08, -10.18 and -10.26%), paths that end on an output rise, and lies within it at 9, 11, 13 and 15 stages (-9.96% at 15). Stage by stage (run 92), from the fourth stage on each stage of that chain whose output rises is timed 30.5 to 30.7 ps fast against 204.1 to 204.4 ps in ngspice, and each whose output falls 8.7 to 9.0 ps fast against 167.3 to 167.6 ps, so the error of a longer chain tends to -10.6 to -10.7%. nand3_1_B and nand3_1_C lie within 9.41 and 8.90%, the chain in turn within 9.52% and clkinv_8 within 1.57%.

Mapping with Yosys
------------------

Since lib/ was written again with the driver waveform (run 82), its written cells are clkinv_8 alone at every corner, and ABC stops at all three with "Library with only 2 cell classes cannot be used"; ``test_mapping.py::test_mapping_onto_the_committed_library`` keeps the three as listed misses. Run 52 ran ``uxmal-drift map`` (doc/method.rst, Mapping with Yosys) on the lib/ of straight ramps, and it failed at all three:

* tt: the design maps onto nand3_1 (11, with the NAND2 helper's), clkinv_8 (9) and sdfxtp_1, with a221oi_1 and mux2i_2 dont_use. ebufn_4 is dont_use, so the three-state buffer stays ``$_TBUF_`` and OpenSTA makes it a black box (warning 198). The five combinational outputs have paths; the flop's D, q and z have none, as sdfxtp_1 has no timing yet.
* ss: the written cells are nand3_1 alone, with no inverter among them, and ABC stops with status B, a segmentation fault in its mapper; since the repair of the hang (below) the fault reads "ABC: Segmentation fault" with return code 139 (run 67).
* ff: the written cells are clkinv_8 alone, and ABC stops with "Library with only 2 cell classes cannot be used".

On the library that the full build writes (run 51), tt maps the same way with a221oi_1 in use, and ABC stops at ss (a221oi_1 and nand3_1 written, no inverter) with status B and at ff (clkinv_8 written, mux2i_2 too) with status 6. The mapping check passes on a library that holds timing for every cell it maps (``test_mapping.py::test_a_library_with_timing_maps_and_times_every_endpoint``). It stays open in signoff/pending (``unbuilt:yosys:map``) until the flop and three-state arcs are built and enough cells are written at ss and ff.

**A mapping that never ended.** CI runs on two cores with TERM unset hung in Yosys's mapping (design review H1). Run 67 found the cause on this machine. Yosys 0.69 starts ``yosys-abc -s`` once and feeds it ``empty`` and ``source SCRIPT`` over a pipe, through ABC's readline prompt. Where TERM is unset or dumb, readline scrolls a command line longer than 80 columns, and then ABC prints its end marker, ``YOSYS_ABC_DONE``, and waits at its ``abc 07>`` prompt while Yosys keeps reading the pipe (strace of both). The line is long when the script's path is: one mapping passed with TMPDIR folders of 14 and 34 characters and hung with 44 to 74, and tests/test_mapping.py under two pytest workers hung with TERM unset and with TERM=dumb and passed with TERM=xterm, on commit 5adeb9b. With ``abc -exe`` naming a wrapper that execs yosys-abc, Yosys runs ``yosys-abc -s -f SCRIPT`` afresh for each call (strace), and no mapping hung. yosys/map.ys now does that for both of its ABC calls (doc/method.rst, Mapping with Yosys).

The same run mapped each case with 5adeb9b's map.ys under TERM=xterm and with the new one under TERM unset, with the mapping code of commit 80dcfaf; the tt cases also gave the same faults of the check (ebufn_4 unmapped, no path to the flop's D, q and z):

=========================== ==================== =========================================================================================================================
Library                     Design               Outcome
=========================== ==================== =========================================================================================================================
timed library of the tests  map_nand_inv.v       mapped.v equal byte for byte
lib/uxmal_tt.lib            map_design.v         mapped.v equal byte for byte
lib/uxmal_tt.lib            map_nand_inv.v       mapped.v equal byte for byte
lib/uxmal_ss.lib            both                 fails with both: "ABC failed with status B" before, "ABC: Segmentation fault" and return code 139 after
lib/uxmal_ff.lib            both                 fails with both: "Current library is not available" before, "Library with only 2 cell classes cannot be used" first after
=========================== ==================== =========================================================================================================================

Run 66 ran tests/test_mapping.py twenty times with TERM unset, two pytest workers and a base folder of 65 and 66 characters, long enough for the hang: all twenty ended with 14 passed and 3 listed misses (tt, ss and ff, each with the faults it lists), in 3.0 to 3.4 s each. Every tool run now goes through a hang guard (doc/method.rst, Tool runs), so a hang of any other kind fails its job within the guard instead of stalling CI.

The probe before the check (run 43):

Run 43 tried to map a small design onto our six cells before any timing is written. Yosys cannot do it with the library as it is, for two reasons, and neither is the missing timing:

* ``dfflibmap`` finds no usable flop, because sdfxtp_1's next_state, ``(D&!SCE)|(SCD&SCE)``, is not a bare pin, and stops with "D flip-flops are not supported".
* ``abc -liberty`` stops with "ABC failed with status B", a segmentation fault in ABC's mapper, because ABC keeps only clkinv_8, nand3_1, mux2i_2 and a221oi_1 and finds neither a buffer nor a two-input gate among them. A copy with the kit's buf_1 and nand2_1 added maps, buf_1 alone stops at an assertion, and inv_1 or nand2_1 without a buffer fails as before. A six-cell library cut from the kit's tt Liberty fails the same way, with or without its timing groups.

With a buffer and a NAND2 that only ABC sees, mapped back afterwards to a wire and to nand3_1 with C high, flops mapped to sdfxtp_1 with SCE low and ``tribuf`` to ebufn_4, the design mapped to 22 of our cells and passed Yosys's equivalence check against the RTL (8 of 8 proven). OpenSTA then found no path on it with our Liberty ("No paths found."), and with the kit's six cells the same netlist gave a setup path of 9.03 ns slack, so the empty report comes from the arcs our Liberty does not have yet. The mapping stays open in signoff/pending (``unbuilt:yosys:map``).

VIVO tables
-----------

The judgement of every table at each corner, printed by ``uxmal-drift vivo-table --rst`` from the results of run 39, on the grids of run 38. State is the sensitizing state chosen at RIP 0.4 VDD, 200 ps and 8 fF. Points is the size of the table on its committed grid. Worst ROP at 0.4 VDD is the largest rop_at_rip_limit over the table's width and load columns, and Least immunity the lowest noise immunity among the columns that cross the limit ("-" where none does). Columns below 0.1 VDD counts the columns whose ROP is already past the limit at the lowest height of the grid, and Columns above 1.0 VDD those whose ROP never reaches it on the grid. Latched counts the points whose judged node had not returned 1 ns after the bump.

tt (tt_025C_1v80, trap)
~~~~~~~~~~~~~~~~~~~~~~~

======== ==== ===== ============ ====== =========== ====================== ================ ===================== ===================== ======= ===========
Cell     Pin  Sense State        Points ROP limit V Worst ROP at 0.4 VDD V Least immunity V Columns below 0.1 VDD Columns above 1.0 VDD Latched Noise check
======== ==== ===== ============ ====== =========== ====================== ================ ===================== ===================== ======= ===========
a221oi_1 A1   VH    A21B10B21C10 1368   0.540       0.022                  1.464            0 of 72               57 of 72              0       pass
a221oi_1 A1   VL    A21B10B21C10 1512   0.540       0.030                  1.090            0 of 72               7 of 72               0       pass
a221oi_1 A2   VH    A11B10B21C10 1064   0.540       0.012                  1.520            0 of 56               46 of 56              0       pass
a221oi_1 A2   VL    A11B10B20C10 1584   0.540       0.022                  1.110            0 of 72               7 of 72               0       pass
a221oi_1 B1   VH    A10A21B21C10 1520   0.540       0.023                  1.462            0 of 80               64 of 80              0       pass
a221oi_1 B1   VL    A11A20B21C10 1323   0.540       0.056                  1.046            0 of 63               7 of 63               0       pass
a221oi_1 B2   VH    A10A21B11C10 588    0.540       0.011                  1.525            0 of 42               36 of 42              0       pass
a221oi_1 B2   VL    A11A20B11C10 1512   0.540       0.046                  1.055            0 of 72               4 of 72               0       pass
a221oi_1 C1   VH    A10A21B10B20 1008   0.540       0.015                  1.350            0 of 63               40 of 63              0       pass
a221oi_1 C1   VL    A11A20B10B21 2640   0.540       0.085                  0.952            0 of 110              1 of 110              0       pass
clkinv_8 A    VH    -            1944   0.540       0.030                  1.040            0 of 81               0 of 81               0       pass
clkinv_8 A    VL    -            3456   0.540       0.063                  0.910            0 of 144              0 of 144              0       pass
ebufn_4  A    VH    TE_B0        144    0.540       0.014                  1.349            0 of 12               3 of 12               0       pass
ebufn_4  A    VL    TE_B0        714    0.540       0.039                  1.016            0 of 42               0 of 42               0       pass
ebufn_4  TE_B VH    A0           26400  0.540       0.020                  1.211            0 of 660              0 of 660              7437    fail
ebufn_4  TE_B VL    A1           1368   0.540       0.051                  0.973            0 of 72               0 of 72               0       pass
mux2i_2  A0   VH    A10S0        1152   0.540       0.026                  1.235            0 of 72               22 of 72              0       pass
mux2i_2  A0   VL    A11S0        1863   0.540       0.080                  0.940            0 of 81               0 of 81               0       pass
mux2i_2  A1   VH    A00S1        1152   0.540       0.028                  1.234            0 of 72               22 of 72              0       pass
mux2i_2  A1   VL    A01S1        1863   0.540       0.082                  0.939            0 of 81               0 of 81               0       pass
mux2i_2  S    VH    A00A11       675    0.540       0.018                  1.238            0 of 45               0 of 45               0       pass
mux2i_2  S    VL    A01A10       1197   0.540       0.054                  0.949            0 of 63               0 of 63               0       pass
nand3_1  A    VH    B1C1         1377   0.540       0.038                  1.209            0 of 81               19 of 81              0       pass
nand3_1  A    VL    B1C1         1458   0.540       0.048                  1.003            0 of 81               13 of 81              0       pass
nand3_1  B    VH    A1C1         1260   0.540       0.029                  1.254            0 of 63               16 of 63              0       pass
nand3_1  B    VL    A1C1         1440   0.540       0.044                  1.029            0 of 72               8 of 72               0       pass
nand3_1  C    VH    A1B1         1260   0.540       0.016                  1.291            0 of 63               19 of 63              0       pass
nand3_1  C    VL    A1B1         2100   0.540       0.040                  1.019            0 of 100              10 of 100             0       pass
sdfxtp_1 CLK  VH    D0SCD0SCE0   240    0.360       0.019                  1.251            0 of 20               0 of 20               0       pass
sdfxtp_1 CLK  VL    D0SCD1SCE1   400    0.360       0.048                  0.973            0 of 25               0 of 25               0       pass
sdfxtp_1 D    VH    CLK0SCD1SCE0 240    0.540       0.023                  1.475            0 of 20               10 of 20              0       pass
sdfxtp_1 D    VL    CLK0SCD1SCE0 240    0.540       0.053                  1.080            0 of 15               0 of 15               0       pass
sdfxtp_1 SCD  VH    CLK0D0SCE1   240    0.540       0.014                  1.491            0 of 20               15 of 20              0       pass
sdfxtp_1 SCD  VL    CLK0D1SCE1   225    0.540       0.031                  1.109            0 of 15               0 of 15               0       pass
sdfxtp_1 SCE  VH    CLK0D0SCD1   375    0.540       0.027                  1.189            0 of 25               0 of 25               0       pass
sdfxtp_1 SCE  VL    CLK0D0SCD1   1197   0.540       0.073                  0.950            0 of 63               0 of 63               0       pass
======== ==== ===== ============ ====== =========== ====================== ================ ===================== ===================== ======= ===========

36 tables, 1 fail the noise check.

ss (ss_n40C_1v60, trap)
~~~~~~~~~~~~~~~~~~~~~~~

======== ==== ===== ============ ====== =========== ====================== ================ ===================== ===================== ======= ===========
Cell     Pin  Sense State        Points ROP limit V Worst ROP at 0.4 VDD V Least immunity V Columns below 0.1 VDD Columns above 1.0 VDD Latched Noise check
======== ==== ===== ============ ====== =========== ====================== ================ ===================== ===================== ======= ===========
a221oi_1 A1   VH    A21B10B21C10 637    0.480       0.023                  above 1.0 VDD    0 of 49               49 of 49              0       pass
a221oi_1 A1   VL    A21B10B21C10 1323   0.480       0.032                  1.152            0 of 63               18 of 63              0       pass
a221oi_1 A2   VH    A11B10B21C10 432    0.480       0.013                  above 1.0 VDD    0 of 36               36 of 36              0       pass
a221oi_1 A2   VL    A11B10B20C10 1368   0.480       0.022                  1.167            0 of 72               18 of 72              0       pass
a221oi_1 B1   VH    A10A21B21C10 840    0.480       0.024                  above 1.0 VDD    0 of 56               56 of 56              0       pass
a221oi_1 B1   VL    A11A20B21C10 1440   0.480       0.056                  1.119            0 of 72               18 of 72              0       pass
a221oi_1 B2   VH    A10A21B11C10 540    0.480       0.013                  above 1.0 VDD    0 of 36               36 of 36              0       pass
a221oi_1 B2   VL    A11A20B11C10 1368   0.480       0.044                  1.127            0 of 72               15 of 72              0       pass
a221oi_1 C1   VH    A10A21B10B20 672    0.480       0.016                  1.587            0 of 42               41 of 42              0       pass
a221oi_1 C1   VL    A11A20B10B21 2772   0.480       0.087                  1.020            0 of 132              6 of 132              0       pass
clkinv_8 A    VH    -            10982  0.480       0.035                  1.209            0 of 323              0 of 323              0       pass
clkinv_8 A    VL    -            16758  0.480       0.117                  0.983            0 of 441              0 of 441              0       pass
ebufn_4  A    VH    TE_B0        450    0.480       0.014                  1.538            0 of 30               24 of 30              0       pass
ebufn_4  A    VL    TE_B0        510    0.480       0.046                  1.082            0 of 30               0 of 30               0       pass
ebufn_4  TE_B VH    A0           1980   0.480       0.021                  1.392            0 of 99               18 of 99              29      fail
ebufn_4  TE_B VL    A1           3400   0.480       0.069                  1.038            0 of 170              0 of 170              0       pass
mux2i_2  A0   VH    A10S0        1520   0.480       0.026                  1.447            0 of 80               66 of 80              0       pass
mux2i_2  A0   VL    A11S0        3168   0.480       0.097                  1.003            0 of 132              3 of 132              0       pass
mux2i_2  A1   VH    A00S1        1296   0.480       0.027                  1.446            0 of 72               61 of 72              0       pass
mux2i_2  A1   VL    A01S1        2070   0.480       0.100                  1.003            0 of 90               3 of 90               0       pass
mux2i_2  S    VH    A00A11       270    0.480       0.020                  1.424            0 of 18               9 of 18               0       pass
mux2i_2  S    VL    A01A10       1656   0.480       0.075                  1.012            0 of 72               0 of 72               0       pass
nand3_1  A    VH    B1C1         1980   0.480       0.035                  1.399            0 of 99               72 of 99              0       pass
nand3_1  A    VL    B1C1         1458   0.480       0.068                  1.067            0 of 81               26 of 81              0       pass
nand3_1  B    VH    A1C1         1296   0.480       0.027                  1.449            0 of 72               57 of 72              0       pass
nand3_1  B    VL    A1C1         2200   0.480       0.060                  1.100            0 of 110              23 of 110             0       pass
nand3_1  C    VH    A1B1         588    0.480       0.014                  1.488            0 of 42               36 of 42              0       pass
nand3_1  C    VL    A1B1         3630   0.480       0.054                  1.085            0 of 165              28 of 165             0       pass
sdfxtp_1 CLK  VH    D0SCD0SCE0   420    0.320       0.022                  1.458            0 of 30               20 of 30              0       pass
sdfxtp_1 CLK  VL    D0SCD1SCE1   864    0.320       0.058                  1.081            0 of 54               0 of 54               0       pass
sdfxtp_1 D    VH    CLK0SCD1SCE0 300    0.480       0.022                  above 1.0 VDD    0 of 25               25 of 25              0       pass
sdfxtp_1 D    VL    CLK0SCD1SCE0 1008   0.480       0.057                  1.172            0 of 63               0 of 63               0       pass
sdfxtp_1 SCD  VH    CLK0D0SCE1   300    0.480       0.017                  above 1.0 VDD    0 of 25               25 of 25              0       pass
sdfxtp_1 SCD  VL    CLK0D1SCE1   1512   0.480       0.036                  1.221            0 of 72               0 of 72               0       pass
sdfxtp_1 SCE  VH    CLK0D0SCD1   4284   0.480       0.035                  1.387            0 of 204              68 of 204             0       pass
sdfxtp_1 SCE  VL    CLK0D0SCD1   8580   0.480       0.104                  1.051            0 of 330              0 of 330              0       pass
======== ==== ===== ============ ====== =========== ====================== ================ ===================== ===================== ======= ===========

36 tables, 1 fail the noise check.

ff (ff_n40C_1v95, trap)
~~~~~~~~~~~~~~~~~~~~~~~

======== ==== ===== ============ ====== =========== ====================== ================ ===================== ===================== ======= ===========
Cell     Pin  Sense State        Points ROP limit V Worst ROP at 0.4 VDD V Least immunity V Columns below 0.1 VDD Columns above 1.0 VDD Latched Noise check
======== ==== ===== ============ ====== =========== ====================== ================ ===================== ===================== ======= ===========
a221oi_1 A1   VH    A21B10B21C10 1224   0.585       0.017                  1.467            0 of 72               48 of 72              0       pass
a221oi_1 A1   VL    A21B10B21C10 1872   0.585       0.051                  1.025            0 of 72               1 of 72               0       pass
a221oi_1 A2   VH    A11B10B21C10 1197   0.585       0.009                  1.515            0 of 63               46 of 63              0       pass
a221oi_1 A2   VL    A11B10B20C10 1575   0.585       0.023                  1.052            0 of 63               1 of 63               0       pass
a221oi_1 B1   VH    A10A21B21C10 1296   0.585       0.017                  1.465            0 of 72               45 of 72              0       pass
a221oi_1 B1   VL    A11A20B21C10 1584   0.585       0.054                  0.991            0 of 72               1 of 72               0       pass
a221oi_1 B2   VH    A10A21B11C10 896    0.585       0.009                  1.521            0 of 56               40 of 56              0       pass
a221oi_1 B2   VL    A11A20B11C10 1782   0.585       0.049                  1.007            0 of 81               0 of 81               0       pass
a221oi_1 C1   VH    A10A21B10B21 952    0.585       0.011                  1.398            0 of 56               28 of 56              0       pass
a221oi_1 C1   VL    A11A20B10B21 5220   0.585       0.081                  0.919            0 of 180              0 of 180              0       pass
clkinv_8 A    VH    -            2016   0.585       0.021                  1.096            0 of 96               0 of 96               0       pass
clkinv_8 A    VL    -            2250   0.585       0.060                  0.901            0 of 90               0 of 90               0       pass
ebufn_4  A    VH    TE_B0        300    0.585       0.011                  1.364            0 of 20               0 of 20               0       pass
ebufn_4  A    VL    TE_B0        972    0.585       0.048                  0.977            0 of 54               0 of 54               0       pass
ebufn_4  TE_B VH    A0           30682  0.585       0.015                  1.240            0 of 667              0 of 667              10576   fail
ebufn_4  TE_B VL    A1           1584   0.585       0.062                  0.943            0 of 72               0 of 72               0       pass
mux2i_2  A0   VH    A10S0        840    0.585       0.021                  1.265            0 of 56               7 of 56               0       pass
mux2i_2  A0   VL    A11S0        2662   0.585       0.083                  0.913            0 of 121              0 of 121              0       pass
mux2i_2  A1   VH    A00S1        840    0.585       0.021                  1.265            0 of 56               7 of 56               0       pass
mux2i_2  A1   VL    A01S1        2662   0.585       0.084                  0.913            0 of 121              0 of 121              0       pass
mux2i_2  S    VH    A00A11       375    0.585       0.014                  1.265            0 of 25               0 of 25               0       pass
mux2i_2  S    VL    A00A11       1026   0.585       0.073                  0.922            0 of 54               0 of 54               0       pass
nand3_1  A    VH    B1C1         2052   0.585       0.029                  1.231            0 of 108              19 of 108             0       pass
nand3_1  A    VL    B1C1         1656   0.585       0.057                  0.970            0 of 72               2 of 72               0       pass
nand3_1  B    VH    A1C1         1134   0.585       0.022                  1.268            0 of 63               10 of 63              0       pass
nand3_1  B    VL    A1C1         2400   0.585       0.041                  0.990            0 of 100              3 of 100              0       pass
nand3_1  C    VH    A1B1         833    0.585       0.013                  1.298            0 of 49               7 of 49               0       pass
nand3_1  C    VL    A1B1         2400   0.585       0.037                  0.981            0 of 120              1 of 120              0       pass
sdfxtp_1 CLK  VH    D0SCD0SCE0   156    0.390       0.014                  1.273            0 of 12               0 of 12               0       pass
sdfxtp_1 CLK  VL    D0SCD1SCE1   972    0.390       0.048                  0.935            0 of 54               0 of 54               0       pass
sdfxtp_1 D    VH    CLK0SCD1SCE0 108    0.585       0.018                  1.464            0 of 9                3 of 9                0       pass
sdfxtp_1 D    VL    CLK0SCD1SCE0 1197   0.585       0.047                  1.020            0 of 63               0 of 63               0       pass
sdfxtp_1 SCD  VH    CLK0D0SCE1   108    0.585       0.011                  1.473            0 of 9                3 of 9                0       pass
sdfxtp_1 SCD  VL    CLK0D1SCE1   1071   0.585       0.030                  1.052            0 of 63               0 of 63               0       pass
sdfxtp_1 SCE  VH    CLK0D0SCD1   400    0.585       0.021                  1.226            0 of 25               0 of 25               0       pass
sdfxtp_1 SCE  VL    CLK0D0SCD1   1260   0.585       0.074                  0.921            0 of 63               0 of 63               0       pass
======== ==== ===== ============ ====== =========== ====================== ================ ===================== ===================== ======= ===========

36 tables, 1 fail the noise check.

VIVO build cost (trap)

======== ====== ========= ============= ===== ========= ============= ===== ========= ============= =====
Cell     Tables tt points tt transients tt s  ss points ss transients ss s  ff points ff transients ff s
======== ====== ========= ============= ===== ========= ============= ===== ========= ============= =====
nand3_1  6      8901      8896          68.1  11158     11153         80.5  10481     10476         84.4
a221oi_1 10     14161     14120         167.3 11434     11393         147.1 17640     17599         249.1
mux2i_2  6      7914      7903          132.2 9992      9981          183.0 8417      8406          167.1
ebufn_4  4      28632     28627         526.2 6346      6341          128.2 33544     33539         690.5
sdfxtp_1 8      3173      3158          120.9 17284     17269         562.5 5288      5273          197.7
clkinv_8 2      5402      5401          93.6  27742     27741         481.2 4268      4267          77.0
======== ====== ========= ============= ===== ========= ============= ===== ========= ============= =====

ngspice time per corner: tt 1108 s, ss 1582 s, ff 1466 s; 69.3 CPU minutes in all

At every corner 35 of the 36 tables pass the noise check, with rop_at_rip_limit far below the limit: at most 0.085 V against 0.54 V at tt (a221oi_1 C1 VL), 0.117 V against 0.48 V at ss (clkinv_8 A VL) and 0.084 V against 0.585 V at ff (mux2i_2 A1 VL). The largest are the VL tables of inverting single-stage inputs. sdfxtp_1 CLK passes its 0.2 VDD limit with at most 0.058 V (VL at ss).

ebufn_4 TE_B, VH, fails the noise check at every corner, because a tall enough bump turns the driver on and leaves Z at A's level: 7,437 of its 26,400 points latched at tt, 29 of 1,980 at ss and 10,576 of 30,682 at ff. This is a property of the cell as it is used here (Z precharged to the rail opposite to A and left floating), and it does not fail CI. Its rop_at_rip_limit is small (at most 0.021 V), so the latching needs bumps well above 0.4 VDD. The step between latched and returned points is why its grids are the largest of run 38.

VIVO playback
-------------

The signoff bench ``vivo`` plays back five points of every pin and sense at each corner (180 points per corner with every cell). On the grids of run 38 the full build of run 39 played back every table of every cell within its bound, and ``make signoff`` with every cell given to the bench passed vivo_playback at each corner (SIGNOFF OPEN on the rows of signoff/pending alone):

====== =========== ============================================================================================
Corner Worst ratio Worst point (direct, table)
====== =========== ============================================================================================
tt     0.7252      sdfxtp_1 SCD, VH, h 0.67 VDD, w 263 ps, C 5.3 fF (0.0569 V, 0.0642 V)
ss     0.6494      mux2i_2 S, VH, h 0.955 VDD, w 317 ps, C 17.3 fF (0.6601 V, 0.6815 V)
ff     0.8810      sdfxtp_1 SCD, VL, h 0.52 VDD, w 171 ps, C 21.2 fF (0.1743 V, 0.1831 V)
====== =========== ============================================================================================

No table was left out, so signoff/pending holds no ``missed:vivo`` row. Building sdfxtp_1 and nand3_1 again on their own at tt and ss on that build left vivo.csv of both corners equal under ``cmp`` to the full build's (run 39). In CI the sample played back at 0.7252, 0.3517 and 0.8810 (run 40): the worst points at tt and ff are the full build's, and at ss, where the full build's worst is mux2i_2, the sample's is nand3_1 A VH at h 0.955 VDD, w 317 ps, C 17.3 fF.

The rest of this section is the history of the miss that run 38 closed. With the full build of run 13, on the grids of run 12, run 15 gave:

====== ================= =========================================================================
Corner Worst ratio       Worst point
====== ================= =========================================================================
tt     0.7416            a221oi_1 C1, VL, h 0.955 VDD, w 317 ps, C 17.3 fF
ss     0.8597            a221oi_1 B2, VL, h 0.67 VDD, w 263 ps, C 5.3 fF
ff     1.0798            mux2i_2 A1, VL, h 0.52 VDD, w 171 ps, C 21.2 fF (direct 0.1689 V, table 0.1797 V)
====== ================= =========================================================================

The full build does not pass vivo_playback at ff, so run 15 ended with SIGNOFF FAIL. One point of 540 misses. The refinement checks the midpoint of every grid edge, but not the inside of a grid cell, where all three coordinates lie between grid values. The point lies in the cell between 0.5 and 0.55 VDD, 150 and 200 ps and 16.5 and 25 fF, where the table bends in height and load at once. ``test_vivo.py::test_playback_inside_a_refined_cell_of_mux2i_2`` runs that cell's eight corners and the point and stayed a listed miss until run 33 (1.03 of the bound in that test in run 21, where the point shares its transient with the corners only). Refining at the centres of grid cells was built then on the branch centre-checks (commit 153f2a9) and not on main. There the centre of every cell is run against the mean of its eight corners, and a miss is traced by the cell's face centres to the axes it splits (run 22). 107 of the 108 tables fit, but clkinv_8 A VH at ss still misses by 1.0395 of the bound after four halvings. Its heights are refined to steps of 1/160 VDD between 0.70 and 0.81 VDD, where the table steepens, and its widths to 6.25 ps between 100 and 125 ps. That table would have been left out of the build, and signoff/pending could not hold a row for it then (the lock admitted no new key), so the branch was not merged. Its refined tables held about 2.5 times the points of the committed ones (52,499, 49,734 and 60,640 at tt, ss and ff), and the refinement ran 761,438 points. In CI the bench plays back the sample of ci/sample.toml, nand3_1 and sdfxtp_1 (14 tables and 70 points a corner), and gave 0.7349 at tt, 0.8302 at ss and 0.8659 at ff in run 30. This text gave the first two the other way round until run 30 was read.

With the grids of run 33 the mux2i_2 tables played back at 0.4466, 0.5219 and 0.4570 at tt, ss and ff (run 35), the worst point being S VH each time, so the point at ff that missed by 1.0798 now lies within its bound. ``test_vivo.py::test_playback_inside_a_refined_cell_of_mux2i_2`` runs that point against the eight corners of the cell of the new grid that holds it and passes, so it is no longer a listed miss. The other cells' grids were not refined again, and the whole build has not been played back on them.

Run 29 gave every cell to the bench through ``make signoff`` after a full build, and it played back all 36 tables at each corner with the same worst ratios and points as the table above (0.7416, 0.8597 and 1.0798), so it ended with SIGNOFF FAIL on vivo_playback at ff, as run 15 did. Building nand3_1 alone at tt again on that full build (``uxmal-drift vivo --cells nand3_1 --corners tt``) left tt's vivo.csv equal to the full build's under ``cmp``, so the rows of the other five cells were kept as written and nand3_1's own rows came out the same.

The flop's stored bits were left to the operating point until run 32. CLK VH of sdfxtp_1 at ff, in a deck of its own and beside the state points of the cell's other pins:

===================== ============== ============== ==============
Point                 Alone V        Beside V       Held: alone, beside V
===================== ============== ============== ==============
h 0.4, 200 ps, 8 fF   0.007326       0.007323       0.007326, 0.007326
h 0.7, 400 ps, 2 fF   0.635463       0.636230       0.635463, 0.635463
h 1.0, 100 ps, 25 fF  0.824666       0.826971       0.824666, 0.824674
h 0.9, 400 ps, 8 fF   1.606515       1.678727       1.606515, 1.606515
===================== ============== ============== ==============

With the storage nodes held at the bit the side state gives (0 here), the two decks agree within 0.01 mV, and without it they differ by up to 72.2 mV. Holding the bits (commit a941ab8) moved the state choice of sdfxtp_1 CLK VL at ff from D0SCD0SCE0 to D0SCD1SCE1, whose ROPs at the state point agree to 0.1 mV, so the CI build failed that table against its committed grid, as it must.

Run 33 refined sdfxtp_1 and mux2i_2 again with the bits held, the centre checks, the fifth halving and a job for each table. All 42 tables fit. mux2i_2's tables hold 7,902, 10,032 and 8,405 points at tt, ss and ff, and its worst ratio is 0.9877 (S VH at ss). sdfxtp_1's hold 3,397, 16,362 and 5,272. At ss, SCE VL alone holds 9,438 points after the fifth halving and took 86 minutes. At about 110 ms a point, the sample of sdfxtp_1 at three corners would take about 46 CPU minutes in CI, so the flop's held bits were taken out again and only mux2i_2's rows were committed. With the bits left to the operating point and a process for each table, the sample on the committed grids played back at 0.7356, 0.8300 and 0.8840 at tt, ss and ff (run 34).

Run 38 refined every cell again with the bits held, the centre checks, the fifth halving and one DUT copy a table, in 65 minutes on seven workers (run 22 took 2 h 1 min on seven, with 48 copies a deck). All 108 tables fit, the worst at 0.9960 of the bound in the last pass (mux2i_2 A1 VH at ss). The tables hold 68,099 points at tt, 83,872 at ss and 79,554 at ff, and the refinement ran 1,094,411 points. clkinv_8 A VH at ss, which missed by 1.0395 after four halvings on the branch, fits at 0.9778 after the fifth, with heights in steps of 1/320 VDD near 0.76 VDD. The largest tables are ebufn_4 TE_B VH at tt and ff (26,400 and 30,682 points), where the step between latched and returned points is refined as far as the halvings go. sdfxtp_1's tables hold 3,157, 17,268 and 5,272 points at tt, ss and ff, and with one copy a table its share of CI's sample took 492 s at ss on one core (run 40).

The hand check of the deck on the linear receiver (run 17) gave a ROP of 0.242130 V against 0.242111 V by hand and an output width of 314.04 ps against 313.97 ps, for VL and VH alike. VL moved the output down from 0.9 V and VH up from 0 V, as the sense requires.

VIVO packing
------------

Up to commit f03d9fb a table's points shared transients, 48 DUT copies to a deck. Run 37 took one such deck of run 33, sdfxtp_1 SCE VL at ss with 135 points in 3 rounds: it ran 52.7 s, of which 38.2 s went to reading the models and expanding the 48 copies (3.3 s with one copy) and 12.8 s to analysis. The analysis of one transient, per copy, grows with the copies beside it:

====== =============================
Copies Analysis per copy and transient
====== =============================
1      22 ms
4      25 ms
8      35 ms
16     46 ms
24     60 ms
48     80 ms
====== =============================

48 points run in rounds, with ``alter``, ``wrdata`` and ``destroy all`` between transients, took 4.05 s in all on one copy, 4.54 s on four and 5.40 s on eight. The deck now runs a table's points one to a transient on a single copy (doc/method.rst, Many points per process). On nand3_1 at tt, on the grids of run 12, the build took 35.9 s with one slot against 51.5 s with 48. Of its 3,570 ROPs the median moved by 0.8 uV and the largest by 1.74 mV (C VL, state A1B1, h 1 VDD, w 100 ps, 3.5 fF).

VIVO tables against the kit
---------------------------

Our deck at every propagated-noise vector of the kit's ccsnoise Liberty, from run 16 (method in doc/method.rst, VIVO tables against the kit). The width reading was confirmed first: on the first propagated_noise_high vector of nand3_1 A at ss, the kit's output is lowest at 2.115 ns, ours at 2.10 ns with w = w_kit / 2 and at 4.09 ns with w = w_kit, so the kit's width is the base of the triangle.

====== ======== ============ ============ =============================== ============== ==================================
Corner Compared Not compared Peak, median Peak, worst                     Height, median Height, worst
====== ======== ============ ============ =============================== ============== ==================================
ss     333      31           48.3%        +323% (a221oi_1 A2, line 47663) 4.8%           -17.4% (mux2i_2 S, line 298370)
ff     348      23           17.3%        +382% (mux2i_2 S, line 314652)  2.6%           -14.3% (ebufn_4 TE_B, line 229497)
====== ======== ============ ============ =============================== ============== ==================================

Errors are ours against the kit's: in the peak domain our deviation against the kit's deviation from the rail its output rests at, in the height domain the input height at which our deviation reaches the kit's against the kit's height. Medians are of absolute errors. Lines are those of the kit's ccsnoise Liberty of the corner. Our height was found for every compared vector.

The kit's vectors sit close to the switching point of each stage, where the output peak rises steeply with height, so a few percent in height becomes tens of percent in peak. In the height domain our receivers reach the kit's output peaks within 5% (median) of the kit's input heights. The worst peak errors are where our output has already switched much further than the kit's at the same height.

Of the kit's 364 vectors at ss and 371 at ff, those not compared stand in signoff/pending under ``unbuilt:compare:kit_noise``. They are mux2i_2 S (16 at ss, 2 at ff) and ebufn_4 TE_B (7 at ff, whose group has no propagated_noise_low either), where the kit's output rests at the other rail from our judged node, and sdfxtp_1 SCE (14 at each corner), whose groups with ``when !D&!SCD`` have no sensitizing state of ours, with one more SCE vector at ss on the other rail.

``make kit`` (run 65) printed the same pin-capacitance medians as above (5.476%, 8.388% and 4.017%) and, for the propagated noise, 334 vectors compared at ss and 348 at ff, with peak medians of 48.69% and 17.23% and height medians of 4.84% and 2.57%. One more mux2i_2 S vector at ss is compared than in run 16 (15 not compared where there were 16); the rest of the list is the same. Its DC-current step stopped on sdfxtp_1 SCE: where a receiver had two stages and the first was compared, the comparison replaced the state that the second stage's ``when`` is matched against with the state's name. The fix is in kitdc.py with ``test_kitdc.py::test_a_second_stage_is_matched_by_when_after_a_first_one_was_compared``, and ``uxmal-drift kitdc`` on the same results then gave 31.6% at ss and 16.6% at ff, the figures of run 25.

Three differences remain in what is compared. Our table judges the worst of a pin's first-stage outputs, so mux2i_2 S is judged on a_27_47# even for kit groups listed under Y, and ebufn_4 TE_B on Z, where all 14 of its compared propagated_noise_low rows latched at both corners. For a group placed directly under a pin, the kit's load is on the stage's own output, while our deck loads the cell output. And the height error changes sign between corners: with the output resting high, nand3_1, a221oi_1 and ebufn_4 reach the kit's deviation at 7 to 12% lower heights at ss, and at 4 to 12% higher heights at ff. The peak times agree, so this is not the width reading. We have not found its cause.

Checks of the method
--------------------

.. list-table::
   :header-rows: 1

   * - Check
     - Test
     - Bound
   * - Miller part by hand, linear circuit
     - ``test_pincap.py::test_miller_hand_values``
     - 1%
   * - Miller part by hand at the three kit slews
     - ``test_pincap.py::test_miller_hand_values_at_kit_slews``
     - 1%
   * - Rise and fall differ, one-edge circuit
     - ``test_pincap.py::test_miller_on_one_edge_only``
     - 1%
   * - Static part against AC, nand3_1 A at tt
     - ``test_pincap.py::test_static_part_against_ac``
     - 2%
   * - Settled rise and fall, nand3_1 C at tt
     - ``test_pincap.py::test_preconditioning_closes_the_settled_gap``
     - 0.5%
   * - Settled rise and fall, ebufn_4 Z with the driver off, tt, ss and ff
     - ``test_threestate.py::test_z_settled_charges_agree``
     - 0.5%
   * - ebufn_4 Z by hand at tt
     - ``test_threestate.py::test_z_capacitance_by_hand``
     - 35%
   * - ebufn_4 TE_B with and without the precharge of Z, tt
     - ``test_threestate.py::test_te_b_enable_depends_on_the_output_state``
     - 0.05 fF apart
   * - sdfxtp_1 D with CLK low, clamp current and Miller part, tt
     - ``test_flop.py::test_d_clamp_currents`` and ``::test_d_miller_part_with_clock_low``
     - 1 nA, 0.05 fF
   * - Clamp current of 1.03 nA behind 1.8 pC of edge charge, hand circuit
     - ``test_pincap.py::test_clamp_current_resolved_behind_edge_charge``
     - 0.2%
   * - VIVO ROP and output width by hand, linear receiver, VL and VH
     - ``test_vivo.py::test_rop_and_width_by_hand``
     - 0.5% and 1%
   * - ebufn_4 TE_B VH latches at ss and the tables of A are still written
     - ``test_vivo.py::test_te_b_latches_and_a_is_still_written``
     - latched, noise check fails
   * - One propagated-noise vector of the kit worked through, nand3_1 A at ss
     - ``test_kitvivo.py``
     - sense and width reading

Each of these except the last ran in the pytest step of runs 2 and 6, and the ebufn_4 and sdfxtp_1 checks also in run 5, whose printed values are given below. In runs 2 and 6 the static part against AC compared values in farads under pytest's default absolute tolerance of 1e-12, so it could not fail. Run 7 gave -0.13% on the rise and +0.06% on the fall, and the test now compares in fF. All of them, the clamp-current check and the static part in fF included, passed in the pytest step of runs 10 and 11 (299 passed and 3 xfailed in each). Three cases are listed misses (strict xfail), which runs 2, 5 and 6 reported as expected:

* ``test_flop.py::test_d_miller_part_with_clock_low[fall]``: the Miller part of the D fall is 0.0084 fF, below the test's 0.05 fF floor (the rise is 0.0611 fF). The scan mux output has moved little when D reaches the end of its fall window.
* ``test_threestate.py::test_z_gap_without_preconditioning[A0TE_B1-False]``: with A low, Z shows no settled gap without preconditioning either (0.028% against 0.030% with it). With A high the gap is 7.8% without preconditioning, and that case passes.
* ``test_threestate.py::test_te_b_precharge_adds_output_charge``: the precharge of Z lowers the TE_B total fall (6.009 fF against 6.195 fF without it) instead of raising it, as the enable PMOS turns on with its Z side low.

The VIVO checks above ran in the pytest step of run 14 (384 passed and 3 xfailed). The listed miss ``test_vivo.py::test_playback_inside_a_refined_cell_of_mux2i_2`` was added after it (section VIVO playback). It passes on the grids of run 33 and has lost its xfail.

Victim solver
-------------

The signoff bench ``victim`` in run 30 compared the solver with ngspice at the 27 attacks of all 36 pins and senses at each corner (972 cases per corner), with the first-stage models that ``make firststage`` built in the same run on commit 8246054. Every gated point agrees within its bound:

====== ===== ======= =========== ===================================================================================
Corner Gated Ungated Worst ratio Worst gated point (solver, ngspice)
====== ===== ======= =========== ===================================================================================
tt     820   152     0.5688      a221oi_1 A1 VH, R 3 kOhm, Cc 3 fF, tr 20 ps (0.6223 V, 0.6051 V)
ss     820   152     0.5988      mux2i_2 S VL, R 10 kOhm, Cc 3 fF, tr 20 ps (0.4792 V, 0.4940 V)
ff     822   150     0.3311      a221oi_1 B1 VL, R 10 kOhm, Cc 1 fF, tr 20 ps (0.4478 V, 0.4554 V)
====== ===== ======= =========== ===================================================================================

Run 29 printed the same figures from its own models. Run 24, on commit eeee287 before the deck renderer and the victim reading changed (d1d548c, 340b01d) and before the first-stage decks were split, gave 0.5622, 0.5911 and 0.3357 at the same points. At those points ngspice's peaks are the same to the digits shown and the solver's moved by 0.2 mV or less, on models that now come from the split decks with the node capacitance read on both sides (section First-stage decks and node capacitance). Which of these changes moved them was not run apart.

Every pin and sense has gated points, 22 to 27 of its 27. The ungated points are those where both peaks pass 0.4 VDD, the strongest and fastest attacks (Cc 10 fF at 20 ps, and R 10 kOhm with Cc 3 fF at 20 ps). There the receiver begins to switch and the solver is reported only (run 30):

====== ======= =========== ===================================================================================
Corner Ungated Worst ratio Worst ungated point (solver, ngspice)
====== ======= =========== ===================================================================================
tt     152     2.137       a221oi_1 A1 VH, R 10 kOhm, Cc 3 fF, tr 20 ps (0.9886 V, 0.8932 V)
ss     152     0.827       a221oi_1 A1 VH, R 10 kOhm, Cc 10 fF, tr 20 ps (1.2888 V, 1.2376 V)
ff     150     1.394       a221oi_1 A1 VH, R 10 kOhm, Cc 3 fF, tr 20 ps (1.0284 V, 0.9614 V)
====== ======= =========== ===================================================================================

a221oi_1 A2 VH follows A1 (1.873 at tt, 0.783 at ss, 1.201 at ff). Elsewhere the ungated worst is at most 0.446 (mux2i_2 S VL at tt). The bench prints the worst ratio of every pin and sense in both tables, in build/signoff/drift/spec/victim/CORNER/command.log.

The two points of the plan sit well inside the bound in run 23: nand3_1 A VL at tt, R 10 kOhm, Cc 1 fF, tr 20 ps, gives 419.3 mV from the solver against 420.2 mV from ngspice (0.04 of the bound), and mux2i_2 A1 VL at ff, R 10 kOhm, Cc 3 fF, tr 20 ps, 0.7200 V against 0.7230 V (0.08). ``test_firststage.py`` holds both.

Two findings of run 23 shaped the method. With one mean Miller capacitance (over the rail to 0.5 VDD) the solver overpredicted a221oi_1 A1 VH at R 10 kOhm, Cc 1 fF, tr 20 ps by 1.88 of the bound at tt and 1.15 at ff, because the mean (2.27 fF at ff, against 0.85 fF at the rail) dragged the output along with the pin. With Cm(v) the same point is at 0.32 and 0.06. And 20 deck steps per ramp put ngspice's plateau of a221oi_1 A1 VH at ff, R 10 kOhm, Cc 3 fF, tr 400 ps, at 0.1520 V, 4% above the largest a linear victim can reach (R Cc VDD / tr = 0.1463 V), where the solver gave 0.1462 V. With 200 steps ngspice gave 0.1468 V, so the deck's step now also resolves R Cc.

First-stage decks and node capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each cell's first-stage models come from three decks now, each holding only its own DUTs (doc/method.rst, First-stage model). On sdfxtp_1 at ff, one process at a time (run 28):

============================== ========= ===================
Deck                           Wall time Largest memory GiB
============================== ========= ===================
one deck, every DUT (9ddc27d)  191 s     4.23
ac (l, m, a and b DUTs)        34 s      0.94
charge (l and q DUTs)          10 s      0.42
dc (d DUTs)                    15 s      0.27
============================== ========= ===================

``make firststage`` of every cell at three corners took 70 s of wall time on six workers in run 29, against 225 s in run 26, and 177 s on two cores in run 30. Against the rows of run 26 on the same extraction, the largest moves over every cell and corner of run 29 are 0.10% in a DC current (clkinv_8 A VH at tt, -531.4 against -530.9 uA), 0.09% in a clamped charge (ebufn_4 TE_B VH at ff) and 0.0001% in a quiet level. A Miller capacitance of ebufn_4 TE_B VH at ss, on Z at 1.04 V, moved from 0.0742 to 0.0731 fF, 1.5% of a value that small. The node capacitances moved by up to 4.1% (sdfxtp_1 SCE VL at tt, a_299_47#, 3.265 to 3.400 fF), since each is now the mean of its two sides.

The AC reading of a node at its quiet level stepped with the side of VDD the ``op`` landed on (run 27). On nand3_1 Y with A low at ff, in a deck of that DUT alone:

=================== ==============
AC source at        Capacitance fF
=================== ==============
VDD - 20 mV         13.228
VDD - 10 mV         13.236
VDD - 1 nV          13.244
VDD + 1 nV          12.826
VDD + 10 mV         12.835
VDD + 20 mV         12.843
=================== ==============

The reading at the quiet level was 13.242 fF in that small deck, whose ``op`` put Y 8 nV below VDD, and 12.827 fF in the first-stage deck of run 26, with the default solver and with ``.option sparse`` alike, and 12.826 fF with ``.option klu``. On C VL the same deck read 12.854 fF with the default solver and 13.269 fF with KLU. The reading is flat from 1 kHz to 1 GHz, so it is not a frequency effect. The mean of the two sides at 10 mV is 13.035 fF, and 13.035 fF at 1 and 5 mV as well. Run 28 measured nand3_1 at ff with every pin, with A VL alone and with KLU, and its node capacitances agree to all nine digits written. The Miller reading has no step: 0.93770 fF with the clamp 1 nV below or above VDD, and 0.93773 and 0.93768 fF at 1 mV below and above.

First-stage DC currents against the kit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Our DC current tables against the kit's ccsn_first_stage dc_current at ss and ff, from run 25. Each kit index point inside our table is compared, where the kit's current is above 1% of the largest in that table. Where several kit groups of a pin remain after the pin, output node, ``when`` and output side are matched, the first in the file is taken. Errors are (ours - kit) / kit:

======== ============ =========== ============ ===========
Cell     ss, compared ss, median  ff, compared ff, median
======== ============ =========== ============ ===========
nand3_1  1456         21.0%       1659         23.8%
a221oi_1 4166         24.9%       4947         22.8%
mux2i_2  2790         33.2%       3300         11.1%
ebufn_4  1365         30.0%       1650         18.1%
sdfxtp_1 2796         38.2%       3308         13.9%
clkinv_8 462          36.6%       552          15.1%
======== ============ =========== ============ ===========

Compared counts the kit's points above the floor and inside our table, and median is the median of the absolute error over them. ``uxmal-drift kitdc`` also prints the points below the floor and outside our table (our pin axis spans -0.1 to 1.1 VDD, the kit's reaches further).

The median over the six cells is 31.6% at ss and 16.6% at ff. The worst points lie at mid-swing (0.88 V of 1.6 V at ss, 0.78 V of 1.95 V at ff), where the current changes sign and a small shift of threshold is a large relative error. Away from it the errors differ by cell and have not been traced. The kit has no S group of mux2i_2 on Y at ss and no TE_B group of ebufn_4 on Z, and those stages are not compared. The figures are reported, not gated. ``test_kitdc.py`` works one point through, so that a swapped sign or swapped indices fail.

Run cost
--------

Each cell runs in one ngspice process per corner, with all its side states and the three slews as three transients of one ``.control`` loop. Times are wall times of each process in run 1 (six processes at once on six cores):

========= ============ =========== ======== ======== ========
Cell      Pin states   Transients  tt (s)   ss (s)   ff (s)
========= ============ =========== ======== ======== ========
nand3_1   3            3           16.6     15.0     13.5
clkinv_8  1            3           14.7     13.9     9.4
a221oi_1  21           3           121.6    122.4    120.4
mux2i_2   6            3           53.9     56.7     47.6
ebufn_4   5            3           41.5     42.9     45.3
sdfxtp_1  8            3           153.8    132.8    128.6
========= ============ =========== ======== ======== ========

Pin states counts every pin in every side state (one deck holds them all), and there is one transient for each slew. The 18 processes took 19.2 minutes together.

Much of the cost is the setup of the kit's device subcircuits for every copy of the cell. In run 3, a deck of a221oi_1 A1 and C1 at tt (12 states with five copies each, as built before commit 6a2cd3d) spent about 20 s reading and setting up the circuit, 6 s in each ``reset`` and 20 s in one transient of 2,076 time points, and a deck with one copy of the cell took 8 s. Taking the clamp levels from the static copies themselves removed two of the five copies of every state. The transients are long (the 1 us hold after the last edge), so one costs far more than the plan's 150 ms for a single small-cell transient.

VIVO cost
---------

The VIVO build of run 39, on the grids of run 38, ran six cell jobs at once on six cores. Each job is a process for the state choice and one for each table, with one DUT copy a table, so each point but the state points has a transient of its own:

======== ====== ========= ============= ===== ========= ============= ===== ========= ============= =====
Cell     Tables tt points tt transients tt s  ss points ss transients ss s  ff points ff transients ff s
======== ====== ========= ============= ===== ========= ============= ===== ========= ============= =====
ebufn_4  4      28632     28627         526.2 6346      6341          128.2 33544     33539         690.5
sdfxtp_1 8      3173      3158          120.9 17284     17269         562.5 5288      5273          197.7
clkinv_8 2      5402      5401          93.6  27742     27741         481.2 4268      4267          77.0
a221oi_1 10     14161     14120         167.3 11434     11393         147.1 17640     17599         249.1
mux2i_2  6      7914      7903          132.2 9992      9981          183.0 8417      8406          167.1
nand3_1  6      8901      8896          68.1  11158     11153         80.5  10481     10476         84.4
======== ====== ========= ============= ===== ========= ============= ===== ========= ============= =====

ngspice time per corner: tt 1108 s, ss 1582 s, ff 1466 s; 69.3 CPU minutes in all, for 3.7 times the points of run 13 in 1.12 times its time. Points counts the table points and the state points. sdfxtp_1 costs about 34 ms a point and nand3_1 about 7.6 ms.

Before, the VIVO build of run 13 ran six cell jobs at once on six cores. Each job is a process for the state choice and one for all the cell's tables:

======== ====== ========= ============= ===== ========= ============= ===== ========= ============= =====
Cell     Tables tt points tt transients tt s  ss points ss transients ss s  ff points ff transients ff s
======== ====== ========= ============= ===== ========= ============= ===== ========= ============= =====
ebufn_4  4      6360      144           412.1 2307      53            167.1 7192      210           619.4
sdfxtp_1 8      1502      35            208.8 2183      50            360.0 1685      39            329.3
a221oi_1 10     5484      127           143.9 4422      105           183.7 5790      129           203.8
mux2i_2  6      2289      50            95.7  3558      79            222.0 2436      54            155.2
clkinv_8 2      1304      29            64.7  4368      94            291.1 820       19            81.2
nand3_1  6      3570      80            45.0  3542      80            77.9  3150      71            59.3
======== ====== ========= ============= ===== ========= ============= ===== ========= ============= =====

ngspice time per corner: tt 970 s, ss 1302 s, ff 1448 s; 62.0 CPU minutes in all

Points is the number of grid points of the cell's tables and transients the number of ``tran`` runs, each with up to 48 DUT copies. Before the slots were shared in proportion to each table's points (commit a8edb9b), ebufn_4 took 1,092 s at tt in 477 transients (run 20), because TE_B VH, with 5,704 points, ran on a quarter of the slots while the others idled.

``make grids`` (run 12) ran 2,871 to 27,048 points per cell and corner, 223,984 in all, in 54 minutes on six workers. The refined tables hold 20,461 points at tt, 20,332 at ss and 21,025 at ff, against 3,240 on the base grid. ebufn_4 TE_B VH is the largest (5,704 points at tt and 6,440 at ff), because its table steps where Z latches.

The full build costs about an hour of CPU, which would take about 31 minutes on two cores on its own, so CI builds the sample of ci/sample.toml (nand3_1 and sdfxtp_1 at the three corners). In run 14 the sample took 513 s on two cores.

CI time
-------

Run 2 took 12 min 23 s of wall time on two cores, from the virtual environment to the signoff verdict, printed no error and ended with SIGNOFF OPEN, the open rows being those of signoff/pending. Its parts, as printed in the run:

=============================================== ============
Step                                            Time
=============================================== ============
pytest, 291 passed and 3 listed misses          177 s
make lib (extraction, LVS, pincap, Liberty)     515 s
venv, pip and signoff run signoff/drift.toml    51 s (the rest)
=============================================== ============

CI's limit is 60 minutes on two cores. In run 2 the pincap processes ran two at a time and took 9 s (nand3_1) to 119 s (sdfxtp_1) each.

Run 6 repeated the same job on the last commit of this landing (21c2ecc, whose changes since 6a2cd3d touch no measurement) with nothing else running on the machine. It took 5 min 12 s and also ended with SIGNOFF OPEN and the same medians (5.476% at tt, 8.388% at ss, 4.017% at ff). Its pytest step took 77 s (291 passed and the same 3 listed misses), ``make lib`` 209 s, and its pincap processes 5 s (clkinv_8) to 45 s (sdfxtp_1) each. We take run 2 as the bound to plan by, since CI may share its host as run 2 did.

Run 14 took the same job on commit a8edb9b, with the VIVO sample, in 15 min 36 s of wall time on two cores, while run 13 kept the other six cores busy. It ended with exit status 0, SIGNOFF OPEN and lock PASS, vivo_playback passing at 0.8659:

=============================================== ============
Step                                            Time
=============================================== ============
pytest, 384 passed and 3 listed misses          119 s
make lib (extraction, LVS, pincap, Liberty)     263 s
make vivo-sample (nand3_1 and sdfxtp_1)         513 s
venv, pip and signoff run signoff/drift.toml    41 s (the rest)
=============================================== ============

CI must stay within 30 minutes on two cores after the VIVO tables, so that the gear half and the later benches fit in its 60.

Run 24 took the same job on commit eeee287, with the first-stage models and the bench ``victim``, in 34 min 33 s of wall time on two cores, while the other six cores built VIVO tables. It ended with exit status 0, SIGNOFF OPEN and lock PASS, vivo_playback at 0.8659 and victim_peak at 0.5911:

=============================================== ============
Step                                            Time
=============================================== ============
pytest, 473 passed and 4 listed misses          178 s
make lib (extraction, LVS, pincap, Liberty)     291 s
make vivo-sample (nand3_1 and sdfxtp_1)         605 s
make firststage (every cell at tt, ss and ff)   580 s
signoff checks other than spec                  355 s
signoff spec (pincap, vivo and victim benches)  403 s
venv, pip and the rest                          61 s
=============================================== ============

sdfxtp_1 takes most of make firststage (149 s at tt, 126 s at ss and 280 s at ff), and the bench ``victim`` takes 44 to 250 s per cell and corner. CI must stay within 40 minutes on two cores after the victim solver.

Run 30 took the same job on commit 8246054, with the bench ``vivo`` given its cells, the three first-stage decks and every job pool started largest first, in 18 min 54 s of wall time on two cores, while run 29 kept the other six cores busy. It ended with exit status 0, SIGNOFF OPEN and lock PASS, vivo_playback at 0.8659 and victim_peak at 0.5988:

=============================================== ============
Step                                            Time
=============================================== ============
pytest, 520 passed and 4 listed misses          144 s
make lib (extraction, LVS, pincap, Liberty)     192 s
make vivo-sample (nand3_1 and sdfxtp_1)         320 s
make firststage (every cell at tt, ss and ff)   177 s
venv, pip and signoff run signoff/drift.toml    301 s (the rest)
=============================================== ============

signoff ran its checks side by side and printed 224 s for logic, 228 s for arcs and 292 s for spec (the benches pincap, vivo and victim). sdfxtp_1 started first in every pool, and its three first-stage jobs took 49 to 51 s against 126 to 280 s in run 24. CI must stay within 31 minutes on two cores after the repair of the VIVO and victim benches.

Run 36 took the same job on commit 35cc7dc, where each VIVO table runs in processes of its own, in 25 min 41 s on two cores. It ended with exit status 0, SIGNOFF OPEN and lock PASS, vivo_playback at 0.7356, 0.8300 and 0.8840 and victim_peak at 0.5688, 0.5988 and 0.3311 at tt, ss and ff:

=============================================== ============
Step                                            Time
=============================================== ============
pytest, 534 passed and 4 listed misses          185 s
make lib (extraction, LVS, pincap, Liberty)     167 s
make vivo-sample (nand3_1 and sdfxtp_1)         712 s
make firststage (every cell at tt, ss and ff)   176 s
venv, pip and signoff run signoff/drift.toml    301 s (the rest)
=============================================== ============

The sample's VIVO step more than doubled, because each of sdfxtp_1's eight tables now loads the models and expands its 48 DUT copies in a process of its own (345 to 365 s for each corner, against 148 to 193 s in run 30), and three such jobs share two cores. CI must stay within 35 minutes on two cores.

Run 40 took the same job on commit bab92c5, with the flop's bits held, one DUT copy a table and the grids of run 38, in 25 min 31 s on two cores, while run 39 used the other six. It ended with exit status 0, SIGNOFF OPEN and lock PASS, vivo_playback at 0.7252, 0.3517 and 0.8810 and victim_peak at 0.5688, 0.5988 and 0.3311 at tt, ss and ff:

=============================================== ============
Step                                            Time
=============================================== ============
pytest, 546 passed and 3 listed misses          233 s
make lib (extraction, LVS, pincap, Liberty)     206 s
make vivo-sample (nand3_1 and sdfxtp_1)         535 s
make firststage (every cell at tt, ss and ff)   254 s
venv, pip and signoff run signoff/drift.toml    302 s (the rest)
=============================================== ============

The sample holds 4.8 times the points of sdfxtp_1 in run 36 and 3.0 times those of nand3_1, and its VIVO step took 535 s against 712 s. sdfxtp_1 at ss is the longest job (492 s), and the other five took 518 s together on the second core. make firststage took 254 s against 176 s in run 36, with the flop's bits now held in its decks as well (sdfxtp_1 took 63 to 73 s a corner in run 39).

Runs 56 and 57 took the same job with the timing sample, and with the ring oscillator in run 57, each on two cores while the other ran on two more, so neither ran alone. Both ended with exit status 0, SIGNOFF OPEN and lock PASS, with ``[[rebuilt]]``, liberty, reference and arcs passing on CI's written library, and in run 57 ring_period at 1.4738, 0.3087 and 4.8658% at tt, ss and ff:

============================================ =============== ===============
Step                                         Run 56          Run 57
============================================ =============== ===============
pytest (622 and 634 passed, 6 listed misses) 364 s           350 s
make lib                                     226 s           226 s
make vivo-sample (last job's end)            770 s           751 s
make firststage (last job's end)             290 s           335 s
make timing-sample (last job's end)          510 s           594 s
signoff: logic, arcs, spec (side by side)    306, 310, 410 s 389, 435, 435 s
all, from the clone's .ci/run to its exit    2586 s          2799 s
============================================ =============== ===============

The VIVO sample took 751 to 770 s against 535 s in run 40. A later CI run of this session, alone on the machine, took 768 s for the same step, so the two runs did not slow each other much there, and the host or the step is slower than in run 40; which of the two was not found. Run 57 is within the 47 minutes that issue 17 allows by 21 s. pytest now runs on the cores that make gives it (``pytest -n``, with pytest-xdist), which took 189 s on two cores for six more tests (run 58) against 350 s in one process, and ``make ring`` runs a job a corner. The CI run on the last commit of this landing is in its closing note, since a row for it here would change the commit it ran on.

Run 63 took the same job after the baseline comparison, with the pin capacitance built with both methods, ``make compare`` and, in signoff, the bench ``drift`` and the two faults:

======================================================== ======
Step                                                     Run 63
======================================================== ======
pytest (681 passed, 6 listed misses)                     270 s
make lib (pincap with trap and gear, one pool)           407 s
make vivo-sample (last job's end)                        716 s
make firststage (last job's end)                         268 s
make timing-sample (last job's end)                      521 s
make ring                                                47 s
make compare (16,280 rows steady, none moved or missing) 2.9 s
signoff: arcs, logic, spec (side by side), faults        359, 366, 374 s; 57 s
all, from the clone's .ci/run to its exit                2687 s
======================================================== ======

Gear's half of the pin capacitance added 181 s to ``make lib`` against run 57 (226 s). The whole run, 44 min 47 s on two cores while six other cores ran ``make drift`` (run 64), is within the 60 minutes that issue 19 allows. Every check that signoff makes passed, so the verdict was SIGNOFF PASS; signoff/pending still holds the project's own rows, which signoff does not judge.

Run 68 took the same job after the repair of the hang (design review H1 and C5 to C8), with TERM unset, which is how the hang was first met; no Yosys run hung, and the run needed nothing from outside to finish:

======================================================== ======
Step                                                     Run 68
======================================================== ======
pytest (714 passed, 6 listed misses)                     746 s
make lib (pincap with trap and gear, one pool)           533 s
make vivo-sample (last job's end)                        814 s
make firststage (last job's end)                         297 s
make timing-sample (last job's end)                      541 s
make ring                                                49 s
make compare (16,280 rows steady, none moved or missing) 4.6 s
signoff: logic, arcs, spec (side by side), faults        403, 406, 426 s; 50 s
all, from the clone's .ci/run to its exit                3487 s
======================================================== ======

The whole run took 58 min 7 s, within the 60 minutes that issue 19 allows by 113 s, and ended with SIGNOFF PASS. Its pytest step took 746 s against 270 s in run 63, while the twenty runs of run 66 and other session work ran on other cores.

Run 69 found why pytest had grown slow. ngspice takes its thread count from its own variable ``num_threads`` and runs two threads where a deck does not set it; our bench decks set it, but the second decks of some tests, which have no control part, did not (doc/method.rst, Tool runs). Two such ngspice processes on two cores, one in each pytest worker, spin against each other on a lock:

========================================================== =========== ============================= ===============================
Run of commit 80dcfaf                                      pytest, all test_one_point, nand3_1 at tt test_faults, timing_coarse_step
========================================================== =========== ============================= ===============================
two workers on cores 0 and 1, nothing else running         414 s       80.6 s                        197.5 s
two workers on cores 4 and 5, another pytest on cores 2, 3 793 s       517.0 s                       588.6 s
the two tests alone, one process                                       17.2 s                        27.8 s
two workers, the run folder's .spiceinit (next commit)     277 s       18.5 s                        28.9 s
========================================================== =========== ============================= ===============================

Inside pytest the deck's ngspice had two threads with about 180 s of CPU each and spent its system calls on futex; alone, the same deck ran in 12.2 s on one core, 11.3 and 12.5 s as two copies on two cores, 7.8 s with two threads on two free cores and 10.4 s with the ``.spiceinit``, one thread. The same two tests on commit 0080ffc took 14.5 and 28.9 s alone, so the tests themselves did not grow between run 63 and run 68; why run 63's pytest step (270 s) met less of this was not traced. The pytest run of commit 0080ffc beside it hung in a Yosys mapping twice, ``yosys.bin`` and ``yosys-abc -s`` at no CPU for 530 s and 162 s until they were stopped with kill, the hang of design review H1 on the code before its repair, and gave no time. With the ``.spiceinit`` pytest took 277 s with two more tests (716 passed, 6 listed misses).

Run 72 took the same job after the repairs of design review C1 to C4 and L1 to L4, alone on the machine:

======================================================== ======
Step                                                     Run 72
======================================================== ======
pytest (841 passed, 7 listed misses)                     243 s
make lib (pincap with trap and gear, one pool)           487 s
make vivo-sample (last job's end)                        736 s
make firststage (last job's end)                         304 s
make timing-sample (last job's end)                      539 s
make ring                                                66 s
make compare (18,392 rows steady, none moved or missing) 4.2 s
signoff: logic, arcs, spec (side by side), faults        316, 342, 384 s; 48 s
all, from the clone's .ci/run to its exit                2833 s
======================================================== ======

The whole run took 47 min 13 s, and its pytest step 243 s. It ended with SIGNOFF PASS, the lock check passing on the new row ``missed:sta:multi_corner``, and signoff's rebuilt check passing on lib/ with max_capacitance. The comparison judged 2,112 more rows than in run 68 and recorded as many fewer (18,392 steady and 4,260 recorded, against 16,280 and 6,372): the first-stage node and Miller capacitances and quiet levels, the clamp levels and the kit medians, which had no threshold before (design review C1).

The written libraries of run 68 equal lib/ byte for byte at ss and ff. At tt one figure differs: ebufn_4 Z's fall_capacitance reads 0.00945803 pF against 0.00945804 pF in lib/ (run 52), and Z's capacitance, the mean of rise and fall, with it. It is a pin capacitance, which the repair of the timing tables does not touch, and every timing table and every other figure is the same, so reading the tables against their grids (C6) changed nothing that is written.

Fresh clone
-----------

``make drift`` and ``make test`` each create the virtual environment on first use, so each can be the first command in a new clone. Runs 9 and 10 were each the first command in their clone, on two cores with an empty HOME, and run 11 took CI's path, which installs the system packages and calls ``make test``:

=== =================== ============ ===========================================================================
Run Command             Wall time    Result
=== =================== ============ ===========================================================================
9   ``make drift``      3 min 43 s   exit 0, the pin table of the three corners, medians 5.476%, 8.388%, 4.017%
10  ``make test``       5 min 31 s   exit 0, pytest 299 passed and 3 listed misses, SIGNOFF OPEN
11  ``bash .ci/run``    5 min 34 s   exit 0, the same counts and verdict as run 10, lock PASS
=== =================== ============ ===========================================================================

``make lib`` took 212 s in run 9, 221 s in run 10 and 223 s in run 11. ``make drift`` prints a line as each extraction and pincap job ends and ends with the paths of the three pincap.csv files that its table was printed from. Its medians equal those of runs 6 and 8.


Baseline and drift
------------------

**The whole matrix.** Run 59 built every cell at tt, ss and ff with trap and gear in 59 min 41 s on six cores, each step's trap half before its gear half, and run 64 did the same as the first command in a fresh clone of a later commit in 63 min 14 s, with its comparison:

======================================== ================ =========== ================ ===========
Step (six workers)                       Run 59 trap      Run 59 gear Run 64 trap      Run 64 gear
======================================== ================ =========== ================ ===========
make lib (extraction, LVS, pincap)       169 s (one pool)             141 s (one pool)
VIVO tables of every cell                918 s            891 s       904 s            962 s
first-stage models                       97 s             89 s        98 s             100 s
timing tables of every combinational arc 676 s            675 s       719 s            788 s
ring oscillator                          27 s             26 s        29 s             26 s
======================================== ================ =========== ================ ===========

The trap and gear halves of a step took the same time to within 9% in run 59 and 10% in run 64, with gear the slower in some steps and the faster in others. In both runs no job failed, and no failed-job file of the six corner-method folders lists anything. Run 64 printed 215 lines, a line a finished job and a line for each half's time, then the per-pin summary of the comparison; the kit comparisons are in ``make kit``.

**The baseline.** ``make baseline`` (run 59) keeps 67,428 rows in 36 files, baseline/CORNER-METHOD/BENCH.csv.gz: 12,408 pincap rows with 228 liberty_state rows among them, 37,728 of the VIVO judgement, 756 of the first-stage models, 16,464 delays and slews at the kit's index points, 12 ring periods and 60 rows of the write rule. The files hold 516,005 bytes; the same rows as plain CSV hold 8,148,841, four times the plan's 2 MB, which is why the store is compressed. The comparison of run 59's build with itself took 4.6 s over 60,654 compared rows and found nothing moved, missing or extra.

**CI's build against it.** Run 62 built CI's sample on two cores, on a later commit, with its own extraction (which writes the capacitors in the fixed order that run 59's did not yet), and compared it with the baseline of run 59 in 3.1 s: 16,280 rows steady, none moved, missing or extra, 6,372 recorded and 44,776 not compared, the rows of benches, cells and methods that CI does not build. The ring's predicted period is one of the steady rows but not an equal one: the sample's timing library gives 1.7362 ns at tt where run 59's whole library gave 1.7420 ns (0.33%, a third of the threshold), from a221oi_1's lap (0.9516 against 0.9574 ns); the cause was not traced. ``make lib`` with both methods took 404 s on two cores in run 62, against 203 to 226 s with trap alone in runs 56, 57 and the last CI run of the previous session.

**The planted fault.** Run 60 doubled the length of the PMOS of nand3_1 A in a copy of run 59's extraction and built nand3_1's pin capacitance again at every corner with both methods. ``uxmal-drift compare`` exited 1 with 132 rows moved, every one of them on A, and printed ``largest move in nand3_1: A static, over ten times its threshold (34.7; rise at ff-trap)``. The largest move of each pin of nand3_1 over its threshold:

=== ====== ===================== ==================== =====================
Pin Method tt                    ss                   ff
=== ====== ===================== ==================== =====================
A   trap   33.66 (static rise)   28.75 (static rise)  34.68 (static rise)
A   gear   33.66 (static rise)   28.79 (total rise)   34.68 (static rise)
B   trap   0.0016 (settled fall) 0.0030 (Miller fall) 0.0020 (Miller rise)
B   gear   0.0805 (settled fall) 0.0044 (total rise)  0.0622 (settled rise)
C   trap   0.0029 (settled rise) 0.0029 (Miller fall) 0.0009 (static fall)
C   gear   0.0569 (settled fall) 0.0053 (total rise)  0.0980 (Miller rise)
=== ====== ===================== ==================== =====================

At the reference slew, A's Liberty rise capacitance went from 2.115 to 2.799 fF at tt (+32.4%) and its fall from 2.076 to 2.443 fF (+17.7%), and its static part by +33.6% on the rise and +19.4% on the fall. B and C stayed below a tenth of their thresholds, as the plan expected with the PMOS of A off whenever B or C is measured; their gear moves are larger than their trap moves, and a second build of the same netlist with gear gives the same numbers (``test_drift.py::test_two_builds_of_nand3_1_at_tt_are_equal_bit_for_bit``), so they come from the changed netlist and not from building again. Run 62 ran the same fault through signoff: double_length failed pin_drift (1 pin at each corner) and double_length_largest printed the line above, so the faults check passed 2 of 2.

**An ngspice option change.** Run 61 built every cell's pin capacitance again with ``reltol=1e-4`` in place of ngspice's default of 1e-3, and the comparison exited 1 with 6 rows on 4 pins moved, all of them Miller parts:

======== ==== ==== ====== ====== ======== ========== =========== ======== ==============
Cell     Pin  Edge Corner Method Slew ns  Old fF     New fF      Change % Over threshold
======== ==== ==== ====== ====== ======== ========== =========== ======== ==============
clkinv_8 A    fall ss     gear   5        3.81145    3.95356     +3.73    3.73
clkinv_8 A    fall ss     trap   5        3.86163    3.94209     +2.08    2.08
ebufn_4  TE_B fall ff     gear   0.122474 0.184765   0.153714    -16.81   3.10
ebufn_4  TE_B fall tt     gear   0.122474 0.112361   0.0893455   -20.48   2.30
a221oi_1 A2   rise ff     gear   0.01     0.00795564 -0.00245179 -130.82  1.04
a221oi_1 B2   rise ff     gear   0.01     0.00366936 -0.0063966  -274.32  1.01
======== ==== ==== ====== ====== ======== ========== =========== ======== ==============

Every total, static and Liberty capacitance stayed inside its threshold. Five of the six moves are with gear, and ebufn_4 TE_B's gear Miller part at ff moved to within 0.4% of trap's (0.153065 fF in run 59): at the default reltol it is gear's value that is off. The a221oi_1 moves are of Miller parts below 0.01 fF, just past the 0.01 fF floor. The same run first showed a fault of the comparison itself: a221oi_1's Liberty capacitance, the largest over its side states, took another of two states within 0.1% of each other at four corner-method pairs, and because the state was part of the row's key, each came out as a missing row and an extra one. The chosen side state of a Liberty capacitance or a delay now stays out of the key, and the Liberty capacitance's state is recorded as liberty_state (``test_baseline.py::test_a_worst_state_that_flips_between_near_ties_is_compared_by_value``); the table above is from the comparison after that change.

**Trap against gear.** Over run 59's whole matrix, the largest difference between trap and gear of each pin and corner lies past the row's drift threshold for 20 of 87 pins and corners:

* 7 are noise immunities at the top of the range, where one method finds the receiver above 1.0 VDD and the other a level within 0.3% of VDD (a221oi_1 B1 VH at ff, 1.9478 V with trap; a221oi_1 B1 VL, mux2i_2 A0 and A1 VL, nand3_1 A VH and sdfxtp_1 SCE VH at ss, 1.5935 to 1.5996 V with gear; a221oi_1 C1 VH at tt, 1.7974 V with gear).
* 10 are rop_at_rip_limit at 0.4 VDD, 1.18 to 1.82 times the 2 mV floor (clkinv_8 A at tt and ff, mux2i_2 A0, A1 and S at tt and ff, sdfxtp_1 SCE at ff and D at tt).
* 3 are Miller parts of the pin capacitance: ebufn_4 TE_B fall at ff (0.153 fF with trap, 0.185 with gear, 3.17 times the floor) and tt (2.35 times), and clkinv_8 A fall at ss with a 5 ns input (1.30 times).

No total, static or Liberty capacitance, no delay or slew and no ring period differs by as much as its threshold between the methods. The ring's periods agree to 0.1 ps in ngspice and in OpenSTA at every corner (1.7110 ns in ngspice at tt with both). Until the ring's rows were keyed by what they measure (design review C3), the comparison could not pair the predicted periods of the two methods, whose keys held the paths of their own libraries, so this figure came from the runs' printed lines and not from the report. Run 71 built the ring again with both methods on a whole-matrix timing build, and the report's trap-gear table now holds the ring: the predicted periods differ by 0.07 ps at tt (1.74199 and 1.74192 ns), 0.10 ps at ss and not at all at ff, and the ngspice periods by at most 0.1 ps, all under a hundredth of the 1% threshold. Only the keys of the six ring files of baseline/ changed when they were written again from that run; every value is as before. ``uxmal-drift compare`` prints these per pin in build/report/drift.md (Trap against gear).

**Sign-off.** Run 62's first ``signoff run`` ended SIGNOFF FAIL: signoff refused the bench drift run once per corner, since it read no ``$SIGNOFF_HEADER`` and printed the same figure at each, and so the fault double_length had nothing to catch. The bench now runs once for every corner with ``no_corners`` and its reason, and at commit 00be322 the row pin_drift passed (0 pins moved) and the faults check passed 2 of 2.

