Design review
=============

This is the project's own table of the findings of the design review of the plan (R1 to R7), of the cases of its second review (S1 to S4), of the review of the VIVO tables and the victim solver (V1 to V5) of a reading of the built VIVO and victim benches and of their grids (B1 to B8), and of the review of the timing arcs' write rule (T1 to T5), and of a reading of the landed arcs, ring and baseline (H1, C5 to C8, P1 and K1). Each row gives the failing case, its severity, the fix in the design, and the test or run that covers it. Tests are named as ``file::test``. Where the part is not built yet, the row says so and names the row of signoff/pending that holds it open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - sdfxtp_1 D, SCD and SCE: a stage grown through the master transmission gate ends at a_933_413#, so the clamp holds a node that CLK cuts off from D, or fights the scan mux.
     - high
     - A stage stops at a pass device gated by an internal node, so D's first-stage output is a_556_369#. A static run fails when a clamp carries more than 1 nA at the end.
     - ``test_netlist.py::test_first_stage_outputs_from_kit`` and ``::test_first_stage_outputs_from_magic`` (all five rows of the plan's table, and every pin of the four further cells on our own extraction), ``::test_flop_stops_at_both_transmission_gates``, ``test_pincap.py::test_clamp_fighting_a_driven_node``, ``test_flop.py::test_d_clamp_currents`` (sdfxtp_1 D with CLK low, clamped at a_556_369#, at most 1 nA) and ``::test_d_miller_part_with_clock_low``. sdfxtp_1 is in the library at tt, ss and ff, and every static run of ``make lib`` passed the 1 nA rule (doc/results.rst, run 1).
   * - R2
     - The doubled-length fault on nand3_1 A: LVS stops the cell, every row goes missing, and a missing row counted as drift would count the fault as caught.
     - high
     - Plant the fault in a copy after LVS, lengthen the PMOS of A, and report missing rows as errors of their own.
     - Built; see Baseline and drift below.
   * - R3
     - Nodes with no DC path to a rail (nand3_1 a_109_47# behind C, ebufn_4 a_320_309# with the driver off) start the measured edge from the DC point, so settled rise and fall differ on a correct pin.
     - high
     - Every DUT makes a fall, rise and fall with equal settle times before the measured pair, and settled rise and fall must agree within 0.5%.
     - ``test_pincap.py::test_preconditioning_closes_the_settled_gap`` (with the unpreconditioned deck kept as the case that shows the gap), ``::test_settled_gap_just_past_the_limit_fails`` and ``::test_settled_gap_just_inside_the_limit_passes``; ``test_netlist.py::test_floating_nodes_nand3`` and ``::test_floating_nodes_ebufn4``; ``test_threestate.py::test_z_settled_charges_agree`` (ebufn_4 Z with the driver off at tt, ss and ff) and ``::test_z_gap_without_preconditioning`` (A high: 7.8% without preconditioning in run 5 of doc/results.rst; A low shows no gap either way and is a listed miss of that test).
   * - R4
     - A victim solver with a constant static load overpredicts the peak near 0.4 VDD.
     - high
     - The solver models the receiver as its first stage: the clamped static charge q_s(v), the Miller capacitance Cm(v) to each first-stage output, that output's DC current I(v, vo) and its own capacitance (doc/method.rst, Victim solver). At the review's point the solver gives 419.3 mV against 420.2 mV from ngspice on our extraction, 0.04 of the bound (doc/results.rst, Victim solver).
     - ``test_firststage.py::test_solver_agrees_with_ngspice_at_the_points_of_the_plan`` (nand3_1 A at tt); the bench ``victim`` in CI
   * - R5
     - VIVO tables with one reference load cannot serve a stage loaded by clkinv_8 A and one loaded by nand3_1 A.
     - medium
     - Output load is a third axis of the table.
     - Not built yet (pending row ``drift:spec:vivo_playback``).
   * - R6
     - A CI budget counted in processes misses the transient cost.
     - high
     - Count transients, build models once and let the signoff benches only compare.
     - Every pin-capacitance job records its transient count and time (build/results/CORNER-trap/pincap_runs.csv), and the signoff bench pincap prints them. The two-core CI time is in doc/results.rst.
   * - R7
     - The Miller hand calculation with an ideal amplifier cannot pass through the bench, and a linear circuit gives equal rise and fall, so a swapped edge is not caught.
     - medium
     - The amplifier is a voltage-controlled current source into a resistor, the test names the clamp node, and a variant moves its output on one edge only.
     - ``test_pincap.py::test_miller_hand_values``, ``::test_miller_hand_values_at_kit_slews`` and ``::test_miller_on_one_edge_only``.

Second review
-------------

The second review read the plan and the specification without simulating. Each case is entered here as it stands against the design.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - Case
     - Status
     - Where it is held
   * - S1
     - VIVO tables refined only in height miss the playback bound in load, because a charge-limited output peak goes roughly as 1/(load + cell capacitance) and a straight line between 8 and 25 fF overestimates it in between.
     - Fixed. ``make grids`` checks the midpoint of every interval of all three axes at every grid value of the other two and adds it where it misses 5% or 10 mV, up to four halvings and now a fifth for a table that still misses (doc/method.rst, Refinement). In run 12, 69 of the 108 tables added load points (2, 3.5, 5, 8, 12.25, 16.5 and 25 fF on nand3_1 A at tt) and 102 added width points (doc/results.rst, run 12). The signoff bench ``vivo`` plays the tables back at five points per pin and sense off the grid in all three axes, one in the last interval of each.
     - ``test_vivo.py::test_refinement_adds_heights_where_the_table_bends``, ``::test_refinement_stops_after_its_halvings`` and ``::test_playback_list_is_off_every_committed_grid``; the bench ``vivo`` in CI (doc/results.rst, VIVO playback)
   * - S2
     - ebufn_4 TE_B: the total and the static run start from different output states, so their difference is not a Miller part.
     - Fixed. The d DUT precharges Z to the rail opposite to its driven level before each enable edge, and the m DUT clamps Z at that rail, so both start the enable edge from the same output state (doc/method.rst, Three-state pins). The settled window of each edge includes the precharge. A run at tt with A high and the precharge taken off (run 5 of doc/results.rst) gave a TE_B Miller fall part of 0.314 fF against 0.089 fF with it, and a total fall of 6.195 fF against 6.009 fF. We had expected the precharge to raise the total. It lowers it, because the enable PMOS turns on with its Z side low.
     - ``test_threestate.py::test_te_b_enable_depends_on_the_output_state``; the expectation of a higher total stays as the listed miss ``::test_te_b_precharge_adds_output_charge``
   * - S3
     - CI never runs gear at ss and ff, so a change that moves a pin only there is never measured.
     - Not built yet. The rule (all six corner-method pairs in CI, an absent pair fails the drift bench, windows costed by cell) is in doc/method.rst. The trap pin-capacitance build of all six cells at three corners now costs about 19 CPU minutes (doc/results.rst, run 1), so the gear half would fit the CI budget if it costs about the same. That is not measured yet.
     - pending row ``drift:spec:pin_drift``
   * - S4
     - A victim solver that decides its gated domain from its own prediction drops a point it overpredicts from the gate.
     - Fixed. A point is gated when either peak is at or below 0.4 VDD, and the bench fails on a pin and sense without a gated point.
     - ``test_victim.py::test_overpredicted_point_with_a_low_ngspice_peak_stays_gated`` and ``::test_a_pin_with_no_gated_point_is_named``

Findings while building
-----------------------

* The kit's netgen setup has no rule for the extracted capacitors, so LVS as shipped fails every cell. tcl/lvs.tcl adds ``ignore class "-circuit1 c"`` on top of the kit's setup.
* With nand3_1 A and B high and C low, a_109_47# is not without a DC path: B's and A's NMOS connect it to Y, although only up to about VDD minus a threshold. It drifts slowly, which preconditioning covers in the same way.
* ebufn_4 with TE_B high has three nodes without a DC path to a rail: Z, a_320_309# and a_393_47#.
* A static run's clamp still carries more than 1 nA at the end of the 2 ns settle time on a correct pin (nand3_1 B at tt), because the stack node behind B's off NMOS is charged by subthreshold current through A's. The run now holds 1 us before the clamp current is read (100 ns at first, which was too short for a221oi_1). ``test_pincap.py::test_clamp_creep_needs_the_hold`` shows both.
* ngspice's ``meas tran ... integ`` switches to Simpson's rules where time steps happen to be equal, and misread the charge by up to 0.5%, which put the Miller hand calculation at the 10 ps slew outside 1%. The source's charge is now integrated in the circuit (a current-controlled current source into 1 F) and read with ``meas ... find``.
* A trial run of ``uxmal-drift pincap --cells a221oi_1 mux2i_2 --corners ss tt`` at commit 94cdc54 (before the charge integration moved into the circuit) failed the 1 nA clamp rule on a221oi_1 A1 and A2 (static fall, clamps at Y low, 1.2 to 1.5 nA) at both corners, and the 0.5% settled rule on mux2i_2 A0 and A1 at ss with the 10 ps slew (0.59% and 0.60%). The clamp currents were creep through the deeper a221oi_1 stacks, which a 1 us hold brings below 0.2 nA. The mux2i_2 gaps came from ``meas ... integ`` and went away with the in-circuit integration.
* The first ``make lib`` over six cells (hold 1 us, maximum step 500 ps) failed sdfxtp_1 CLK at ss on the 1 nA rule, with 5.7 nA and -6.4 nA at the end of the run. The current alternated in sign from step to step, which is trap ringing on the clamp source, and its mean over the last 50 ns was 0.6 pA. The clamp current is now the mean over the last 20 ns from an in-circuit integral. The same build cost 62 CPU minutes, most of it in five copies of the cell per state and in the initial setup of those copies. With the clamp levels taken from the static DUTs themselves, 20 points per edge and a 5 ns maximum step, ``make lib`` costs 19 CPU minutes (doc/results.rst, run 1).
* ebufn_4 Z with the driver off measures 8.1 fF to 9.5 fF at the reference slew, 65% to 76% above the kit's capacitance of Z. The hand check in ``test_threestate.py::test_z_capacitance_by_hand`` agrees with our value within 6%, once the internal node that the off stack connects to Z over part of the swing is counted. The kit's definition of the output's capacitance is not known to us. The figure is reported and not gated.
* Three tests compared values in farads with ``pytest.approx``, whose default absolute tolerance of 1e-12 is larger than any capacitance or charge here, so they could not fail: the static part against AC, the window charges of the two-slew loop, and the parsing of ``0.08f``. Since the charges became readings of the in-circuit integral, the two-slew test had also been reading charges from the start of the run instead of window charges. The static part against AC now compares in fF (run 7 gave -0.13% on the rise and +0.06% on the fall, against the 2% bound), the two-slew test compares window charges in fF, and the parsing test uses no absolute tolerance.
* The clamp current integral ran from the start of the run, so it held the clamp's edge charge (about 1 pC on ebufn_4 TE_B), and the seven digits that ``meas`` prints resolved the current only in steps of 0.05 nA. A current of 1.03 nA behind 1.8 pC of edge charge read as 1.00 nA and passed the 1 nA rule. The integral now runs only over the averaging window (``test_pincap.py::test_clamp_current_resolved_behind_edge_charge``, which fails on the old integral with readings of 1.00 nA and 1.05 nA).
* ebufn_4 Z has no static run, but its static part was written as its total and its static settled gaps as copies of the total run's gap. No static, Miller or static settled-gap rows are written for such a pin now (``test_pincap.py::test_rows_of_a_pin_without_static_run``), and the kit comparison fails when an input pin lacks them (``test_cli.py::test_input_without_static_row_fails``).
* ``logic.pin_states`` read the function only on some branches, so a garbled function of ebufn_4 gave Z its states and the flop's clock error did not name the cell. The function and the three-state condition are now parsed first, for every pin (``test_logic.py::test_garbled_cell_function_fails``).

Review of the VIVO tables and the victim solver
-----------------------------------------------

The third review read the plan and the built method and estimated its cases from the kit's ccsn_first_stage tables.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - Case
     - Status
     - Where it is held
   * - V1
     - ebufn_4 TE_B, VH: a tall and wide bump turns the driver on long enough for Z to be driven to A's level, after which Z floats there. Its trailing half-height crossing never comes, the measurement goes missing and takes the whole cell's job with it.
     - Fixed. Z is held at the rail opposite to A's level until 50 ps before the bump. A node that has not crossed back 1 ns after the bump has latched, its ROP is the full deviation and the table fails the noise check. A point that cannot be read fails only its own table. At ss, a bump of 1.0 VDD and 400 ps on 2 fF latches Z in the state the table chose.
     - ``test_vivo.py::test_te_b_latches_and_a_is_still_written`` and ``::test_a_failed_measurement_takes_only_its_table``
   * - V2
     - The kit's input_noise_width read as our width at half height doubles the base, and the error would be blamed on the kit. A deck that took the base as its width would match the kit and still pass playback, which only compares the deck with itself.
     - Fixed. Our width is pinned by the hand calculation on a linear receiver. The kit's width is read as the base (w = w_kit / 2), confirmed on one vector by its output peak time, and the comparison is made in the height domain as well (doc/results.rst, VIVO tables against the kit).
     - ``test_vivo.py::test_rop_and_width_by_hand``; ``test_kitvivo.py`` (one kit vector worked through)
   * - V3
     - With midpoints in all three axes a table grows from 90 points to about 300, and CI would take about 90 minutes on two cores.
     - Fixed. Many DUT copies share a process and ``alter`` moves their bumps between transients. The full build still does not fit CI, so CI builds the fixed sample of ci/sample.toml and ``make vivo`` builds every cell.
     - the CI time of the landing (doc/results.rst, VIVO cost and CI time)
   * - V4
     - At ff the first stage of mux2i_2 A1 switches below 0.4 VDD, so a quasi-static q(v) with the output free holds the DC Miller charge, and at R 10 kOhm, Cc 3 fF, tr 20 ps it puts the peak about 1.09 of the bound low.
     - Fixed. q_s is measured with the first-stage outputs clamped, and the output's motion comes from its own DC current table and capacitance. A Miller capacitance taken as one mean value dragged the output along with the pin and missed on a221oi_1 A1 VH (1.15 of the bound at ff), so Cm is a curve of the pin voltage.
     - ``test_firststage.py::test_solver_agrees_with_ngspice_at_the_points_of_the_plan`` (mux2i_2 A1 at ff); the bench ``victim`` in CI
   * - V5
     - A column whose ROP never reaches the limit inside the grid gets the last height as its noise immunity, so its drift check cannot fail.
     - Fixed. Such a column is written as the state "above 1.0 VDD", and a crossing is interpolated only inside the first interval that crosses.
     - ``test_vivo.py::test_noise_immunity_never_crossing_is_a_state``, ``::test_noise_immunity_crossing_in_the_last_interval`` and ``::test_immunity_just_past_and_inside_the_limit``


Reading of the VIVO and victim benches
--------------------------------------

A reading of the landed VIVO and victim code found faults that let a wrong result pass, and a probe found the first-stage node capacitance unstable. Each fault has a deliberate test bug in tests/faults/ that breaks the line it concerns, and ``test_faults.py`` applies each to a copy of the project and requires the tests named here to fail on it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - Case
     - Status
     - Where it is held
   * - B1
     - The bench ``vivo`` printed "not built" for a listed cell without tables, dropped it and passed, and a VIVO build of one cell overwrote the rows of the others. After ``uxmal-drift vivo --cells nand3_1 --corners tt`` on a full build, the bench passed at tt on one cell.
     - Fixed. The bench requires its cells (``--cells``; signoff/drift.toml names the CI sample, ``make signoff`` every cell) and fails on a listed cell without tables. A left-out table must stand in signoff/pending as ``missed:vivo:CELL/PIN/SENSE/CORNER`` and is printed as not played back with its row. A build of some cells keeps the rows of the others.
     - ``test_cli.py::test_vivo_bench_fails_on_a_listed_cell_without_tables`` (test bug bench_vivo_drops_absent), ``::test_vivo_bench_prints_a_listed_table_as_not_played_back``, ``::test_vivo_bench_fails_on_a_left_out_table_without_its_row``, ``::test_vivo_bench_fails_on_a_row_for_a_built_table``, ``::test_vivo_bench_cells_of_the_configuration_are_the_sample`` and ``::test_vivo_build_of_one_cell_keeps_the_others``; run 29 of doc/results.rst
   * - B2
     - ``vivo-table`` counted a column whose immunity is "below 0.1 VDD" as "above 1.0 VDD", so a table that fails everywhere read as the safest, and it dropped a table with no noise_check row.
     - Fixed. The two states are counted apart and shown in columns of their own, the least immunity of a table with a column below is that state, and a table without its noise_check row fails with its name.
     - ``test_cli.py::test_summary_counts_a_column_below_apart_from_one_above`` (test bug summary_below_as_above), ``::test_summary_of_a_table_without_its_noise_check_fails`` (summary_drops_unchecked) and ``::test_summary_takes_the_worst_rop_and_the_least_immunity_in_both_orders``
   * - B3
     - build_cell never compared the state it chose with the state the committed grid was refined in.
     - Fixed. A table whose chosen state differs from its grid's fails with both states named.
     - ``test_vivo.py::test_a_table_built_in_another_state_than_its_grid_fails`` (test bug state_unchecked)
   * - B4
     - The tests could not fail on some faults. Interpolation was tested on h + w + c + h w, which any bracket reproduces, so forcing the upper index to 1 passed every test. ``<`` for ``<=`` in the victim gate, or a gate of 0.6 VDD, passed every test. The Miller curve's rule at the quiet rail had no case at its limit.
     - Fixed. A table bent in every axis (h squared times uneven factors of width and load) with values worked by hand in the first and the last interval of each axis. The gate at exactly 0.4 VDD and 1 mV above, with the two peaks in both orders, at VDD 2 V where 0.4 VDD is exact in binary. Cm at the rail just above, at and just below zero. The bench ``victim`` on made-up models: a missing file, a missing pin and sense, a pin and sense with no gated point, and the worst per pin in both orders.
     - ``test_vivo.py::test_interpolation_of_a_table_bent_in_every_axis`` (interpolate_first_bracket), ``test_victim.py::test_gate_at_its_limit`` (victim_gate_strict, victim_gate_limit), ``test_firststage.py::test_miller_curve_just_past_its_limit`` (miller_rail_zero), ``::test_victim_bench_worst_per_pin_in_both_orders``, ``::test_victim_bench_without_its_models_fails``, ``::test_victim_bench_missing_a_pin_and_sense_fails`` and ``::test_victim_bench_fails_on_a_pin_with_no_gated_point``
   * - B5
     - The AC reading of a first-stage output's own capacitance moved from 13.24 to 12.83 fF on nand3_1 A VL at ff when only the sparse solver changed, and by 3.2% when the deck was split. The output rests at VDD, at Vds = 0 of the devices to the rail, where BSIM4 steps by 0.42 fF, and the ``op`` put the level a hair to either side.
     - Fixed. The node capacitance is the mean of the readings 10 mV below and above the quiet level, and each of the three first-stage decks holds only its own DUTs (doc/method.rst, First-stage model).
     - ``test_firststage.py::test_node_capacitance_alone_beside_the_others_and_with_klu`` and ``::test_readings_of_a_linear_receiver``; runs 27 and 28 of doc/results.rst
   * - B6
     - The operating point of a VIVO deck chooses sdfxtp_1's stored bits: a CLK VH DUT at ff gave a ROP 72 mV higher beside the cell's other state points than alone (run 32 of doc/results.rst), so a table's numbers hang on what else the deck holds.
     - Fixed. Every deck that holds the flop (VIVO, first stage and victim) starts both storage nodes at the bit that the last clock edge would have taken, with ``.ic`` and ``.nodeset``, and every row of the flop gives that bit as ``IQ``. The two decks of run 32 then agree within 0.01 mV. sdfxtp_1's grids were refined again with the bits held (run 38).
     - ``test_vivo.py::test_a_clk_dut_gives_the_same_rop_alone_and_in_the_full_deck`` (test bug stored_state_free), ``::test_a_flop_row_gives_its_stored_bit``, ``test_netlist.py::test_storage_nodes_of_the_flop``, ``::test_no_storage_node_without_a_latch`` and ``::test_storage_nodes_toward_an_input_or_a_missing_node_fail``; run 32
   * - B7
     - A table's points shared transients with other points, whose breakpoints set their time steps, so leaving a table out, building another or packing the points otherwise moved a ROP by up to a few millivolts (1.7 mV on nand3_1 at tt between 48 copies a deck and one, run 37).
     - Fixed. A table's points run one to a transient on a single DUT copy, each table in a process of its own, and only the state choice shares one deck per cell, with a copy for each pin, sense and state. A table's numbers depend on its own grid alone, and one copy is also the fastest packing (run 37).
     - ``test_vivo.py::test_a_point_gives_the_same_rop_alone_and_among_the_points_of_its_table`` (test bug points_share_transients) and ``::test_a_table_gives_the_same_rows_built_alone_and_beside_another``, which failed when run on a copy with the vivo.py of a5e5278 (one deck per cell); run 37
   * - B8
     - Refinement at the midpoints of grid edges misses a table that bends in two axes at once inside a grid cell (mux2i_2 A1 VL at ff, 1.08 of the bound in the playback of the full build).
     - Fixed. Every cell's grids were refined in run 38 with the centre of every grid cell checked, a miss traced through the face centres to the axes it splits, and a fifth halving on its own for a table that still misses before it is left out and listed as ``missed:vivo:CELL/PIN/SENSE/CORNER``. All 108 tables fit, and the full build of run 39 passed vivo_playback at tt, ss and ff with every cell judged (0.7252, 0.6494 and 0.8810).
     - ``test_vivo.py::test_centre_miss_splits_the_axes_it_bends_in`` (four axis pairs, one in both orders), ``::test_centre_miss_of_no_single_line_splits_all_three``, ``::test_centre_that_fits_splits_nothing``, ``::test_refinement_finds_a_bump_inside_a_grid_cell`` (test bug no_centre_checks), ``::test_a_table_that_still_misses_gets_one_halving_more`` and ``::test_a_table_whose_grid_misses_is_left_out_and_the_others_written``; ``test_cli.py::test_grids_rewrite_the_tables_they_ran_and_keep_the_others``; ``::test_playback_inside_a_refined_cell_of_mux2i_2``, a listed miss until the grids of run 33, on which it passes; runs 35, 38 and 39

Review of the timing write rule
-------------------------------

The review of the plan for the timing arcs probed the write rule on the kit's tables and a first timing library. T3 belongs to the baseline comparison and is in Baseline and drift below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - Case
     - Status
     - Where it is held
   * - T1
     - A left-out cell that keeps its pin data and function passes signoff's liberty check with a note, Yosys maps onto it, and OpenSTA prints "No paths found" with no warning.
     - Built; the check fails at every corner and stays open (``unbuilt:yosys:map``). A cell left out at a corner carries ``dont_use : true`` in the written library, and ABC honours it. ``uxmal-drift map`` maps a design of our own onto lib/uxmal_CORNER.lib, fails on a dont_use cell or a cell not of ours, and asks OpenSTA for a path to every endpoint, so that a cell with no timing fails where OpenSTA gives no warning. On lib/ it fails at every corner (run 52): ebufn_4 is left out everywhere, sdfxtp_1 has no timing yet, and ABC finds too few written cells at ss and ff.
     - ``test_timing.py::test_a_timing_group_and_dont_use_round_trip_through_our_liberty``; ``test_mapping.py::test_a_library_without_timing_leaves_every_endpoint_without_path``, ``::test_a_dont_use_cell_a_warning_and_an_endpoint_without_path_each_fail``, ``::test_a_cell_not_of_our_library_fails_the_check`` and the listed misses ``::test_mapping_onto_the_committed_library``; runs 43 and 52
   * - T2
     - A CI sample of timing arcs computes other per-cell medians than the full build, so CI would write other cells and ``[[rebuilt]]`` would fail.
     - Fixed. The full build commits its decision as grids/timing_write.csv, and ``make timing`` and CI's ``make timing-sample`` write with it. The sample builds whole cells, so their medians are the full build's (run 50 against run 51), and a cell built by arc only is written without timing and dont_use. lib/ holds what CI writes (run 52).
     - ``test_timing.py::test_the_write_rule_just_inside_and_just_past_ten_percent``, ``::test_pending_lists_exactly_the_cells_left_out``, ``::test_a_cell_built_by_arc_only_is_written_without_timing_and_dont_use``, ``::test_a_written_cell_short_of_an_arc_fails`` and ``::test_committed_timing_sample_holds_the_ring_arcs_and_written_cells``; runs 49 to 52
   * - T4
     - signoff's reference check compares at our own table points with the kit's table interpolated there, not at the kit's 7 by 7 entries, so a median of our own at the kit's points is not the figure that signoff judges.
     - Fixed. ``make timing-write`` takes each cell's median from signoff's own models/reference.CORNER.csv of a ``--only reference`` run on the library with every timing group.
     - ``test_timing.py::test_reference_medians_by_cell``, ``::test_a_garbled_reference_table_fails`` and ``::test_a_missing_reference_table_fails``; run 49
   * - T5
     - The VIVO tables that would ride in the timing groups of a left-out cell vanish from the Liberty with no row.
     - Fixed. The noise groups ride only in the timing groups of written cells, and each ``missed:arc`` row of signoff/pending names the single-stage pins whose noise groups are left out with its cell. The reading of high and low in those groups stays open (``unbuilt:vivo:liberty_noise_groups``).
     - ``test_noise_groups.py``; ``test_timing.py::test_pending_lists_exactly_the_cells_left_out``


Ring oscillator
---------------

The findings of the design review about the ring oscillator and the timing sample (D1, D3, D4 and D5; D2 belongs to the baseline comparison and is in Baseline and drift below).

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - Case
     - Status
     - Where it is held
   * - D1
     - A SPEF net with a \*CAP and no \*RES reads with no warning, but OpenSTA drops its capacitance, and the prediction runs fast.
     - Fixed. ring/ring.spef gives each stage net its 2 fF as a \*CAP on the driver pin and a \*RES of 1 mOhm to the load pin, and the ports' nets a \*RES with no capacitance. Every run of tcl/ring.tcl reports the annotation and each stage net's wire capacitance, and the ring fails on an unannotated or partly annotated driver, or on a wire capacitance other than 2 fF.
     - ``test_ring.py::test_the_spef_is_read_back_with_every_net_annotated_at_two_femtofarads``, ``::test_a_spef_with_a_cap_and_no_res_loses_the_capacitance_and_fails`` (tests/cases/ring_no_res.spef) and ``::test_a_missing_annotation_report_fails``; the bench ``ring`` at three corners
   * - D3
     - report_checks -to the seventh instance's pin A finds no path, and write_sdf with three digits rounds each arc to 1 ps.
     - Fixed. tcl/ring.tcl reads the laps as the arrival properties of u7/A, and writes the SDF with ``-digits 6``; a fresh OpenSTA reads the Verilog, the Liberty and the SDF alone, and the ring fails where a lap differs by more than 0.1 ps. OpenSTA 3.1 crashes on get_property arrival before the timing is updated, so a report through u7/A runs first.
     - ``uxmal-drift ring`` and the bench ``ring`` (run 53: the SDF period equals the SPEF one to 0.1 ps at every corner)
   * - D4
     - The timing arcs at three corners do not fit CI's 12 minutes on two cores.
     - Fixed. ci/sample.toml holds nand3_1 and clkinv_8 whole and the ring's arcs of the other cells at three corners (run 50: 733 s on two cores); the CI time of the landing is measured on two cores.
     - ``test_timing.py::test_committed_timing_sample_holds_the_ring_arcs_and_written_cells``; run 50
   * - D5
     - OpenSTA adds ebufn_4 Z's driver-off capacitance to the load of Z's own arc, whose tables already hold that node.
     - Reported, not corrected. ring.csv gives the share of the period that it adds, computed once more with Z's capacitances at zero (+4.7% at ss and ff in run 53, with our Z capacitance 65 to 76% above the kit's); the 10% is judged on the Liberty as written.
     - ``uxmal-drift ring`` (ring.csv, z_capacitance_share_pct); run 53


Baseline and drift
------------------

The three findings of the reviews about the baseline comparison (R2 of the first review, D2 of the ring review, T3 of the write-rule review).

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - Case
     - Status
     - Where it is held
   * - R2
     - The doubled-length fault on nand3_1 A: netgen compares l, so LVS stopped the cell, every nand3_1 row went missing, and "missing is drift" counted the fault as caught with no capacitance measured. Lengthening the NMOS of A would also move B and C.
     - Fixed. The damage script finds the PMOS of nand3_1 whose gate is A by gate and type and doubles its l in the copy's extracted netlist, after LVS. A build writes its scope before its jobs run, so a failed job leaves its rows missing; a missing or extra row is an error of its own, which fails ``uxmal-drift compare`` and the bench drift, and is never counted as moved. The catch is that A's static part is the largest move in the cell, over ten times its threshold.
     - ``test_baseline.py::test_a_crashed_job_gives_missing_and_a_row_outside_the_scope_not_compared`` (with the deliberate test bug drift_missing_as_moved, which reports a missing row as moved and must fail it); ``test_drift.py::test_a_job_that_fails_leaves_its_rows_missing``, ``::test_the_bench_fails_on_a_missing_row_and_compare_exits_1``; ``test_faults.py::test_the_fault_doubles_the_length_of_the_pmos_of_a_alone``; the ``[[fault]]`` entries double_length and double_length_largest of signoff/drift.toml, run by signoff in CI; the fault's moves on A, B and C in doc/results.rst
   * - D2
     - A signoff command bench that exits 1 gives no value, and signoff does not count a crash as a catch, so a drift bench that exits 1 on a moved pin would turn the planted fault into a crash.
     - Fixed. The bench drift prints ``drift.pins_moved`` and exits 0 whenever it could compare; it exits non-zero only on a missing or extra row, a file it cannot read, or a build without the pin capacitance of every cell with both methods at every corner. ``uxmal-drift compare``, the user's command, exits 1 on a moved row. The ring period is in the build's results (ring.csv) and in the baseline.
     - ``test_drift.py::test_the_bench_gives_exit_0_with_a_moved_row``, ``::test_the_bench_fails_on_a_missing_row_and_compare_exits_1``, ``::test_a_garbled_or_missing_baseline_fails_the_bench_with_the_file_named``, ``::test_a_garbled_results_file_fails_with_the_line_named``, ``::test_the_bench_fails_where_a_method_of_the_pin_capacitance_is_absent``; the fault double_length in CI
   * - T3
     - A cell at 9.9% that crosses 10% after a model drop moves every timing row by less than its drift threshold, drops out of the Liberty, and shows up as no drift.
     - Fixed. Each build writes, for every whole cell at each corner and method, its median error against the kit's tables and the state the write rule gives it at that median (write.csv); both are baseline rows, and the state moves on any change.
     - ``test_baseline.py::test_a_written_state_that_flips_is_drift_though_no_timing_row_moves``, ``test_drift.py::test_the_write_rule_rows_of_a_build`` (just inside and just past 10%, and a grid that misses)


Reading of the landed arcs, ring and baseline
---------------------------------------------

A reading of the baseline, ring and mapping code at 5adeb9b, a reading of the written Liberty with OpenSTA and Yosys, a clean-clone CI run on two cores and a probe on the timing tables found these cases. H1 and C5 to C8 were repaired first, then C1 to C4 and L1 to L4.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - Case
     - Fix
     - Test or run
   * - H1
     - Every Yosys mapping run of one pytest worker hung in a clean-clone CI run on two cores, with yosys waiting on its pipe from yosys-abc and yosys-abc at its prompt. Traced here: Yosys 0.69 starts ``yosys-abc -s`` and feeds it ``source SCRIPT`` through ABC's readline prompt. With TERM unset or dumb, as in CI, readline scrolls a command line longer than 80 columns, and once the run folder's TMPDIR is about 40 characters long, ABC prints its end marker and waits at its prompt while Yosys goes on reading the pipe. With TERM=xterm, or a short TMPDIR, the same script finishes. pytest's folders are that long, so the test hung wherever its folder name was long enough.
     - yosys/map.ys runs synth with ``-noabc`` and then synth's own abc step, and both abc calls name ``-exe yosys/abc_fresh.sh``, a wrapper that execs yosys-abc. Yosys then starts ``yosys-abc -s -f SCRIPT`` afresh for each call, with no prompt. The mapped netlists are equal under ``cmp`` to those of the old script (run with TERM=xterm) on the test's timed library and on lib/uxmal_tt.lib. At ss and ff ABC still stops, now with its own words in the fault (a segmentation fault in ``&nf`` at ss, "Library with only 2 cell classes cannot be used" at ff) where the old script gave "status B". Every ngspice, Magic, netgen, OpenSTA and Yosys run goes through ``tools.run``, which holds each tool's wall-clock guard in one table (4 hours for ngspice, 30 minutes for Magic and netgen, 10 minutes for OpenSTA and Yosys) and runs the tool in a process group of its own. A run that reaches its guard is stopped with its children and fails with the tool, the job and the log named.
     - ``test_tools.py::test_a_tool_that_never_exits_fails_within_its_guard`` (each of the five tools), ``::test_a_tool_inside_its_guard_gives_its_output_and_status``, ``::test_a_tool_without_a_guard_or_not_on_path_fails``, ``::test_an_ngspice_run_that_never_ends_fails_with_its_deck_named``, ``::test_a_run_stopped_from_outside_stops_its_tool``; ``test_mapping.py::test_a_yosys_that_never_exits_fails_within_its_guard``. The mapping tests ran twenty times across two pytest workers with TERM unset (doc/results.rst, run 66)
   * - C1
     - The first-stage rows (node_capacitance, miller_capacitance and quiet_level, 756 a build) had no threshold, because the comparison's capacitance list named quantities that the first-stage bench never writes, so every such row was recorded and a first-stage drift could never fail. The committed baseline also held clamp_level and median_pct rows with neither a threshold nor a reason.
     - Node and Miller capacitance are judged as capacitance (1% or 0.01 fF), the quiet level and the clamp level at 2 mV (the clamp level is the same DC level with the pin at a rail), and the kit median at 1 percentage point, with any change of written state as drift. One list, ``baseline.RECORDED_QUANTITIES``, holds each recorded quantity with its reason (liberty_state, clamp_current, settled_gap, static_settled_gap). A quantity with neither stops the comparison with its bench and name.
     - ``test_baseline.py::test_a_first_stage_row_just_inside_and_just_past_its_threshold``, ``::test_the_kit_median_just_inside_and_just_past_one_point``, ``::test_each_threshold_just_inside_and_just_past``, ``::test_a_quantity_with_no_threshold_and_not_recorded_fails_with_its_name``, ``::test_a_recorded_quantity_gives_its_reason``, ``::test_every_quantity_a_bench_writes_is_judged_recorded_or_left_out``, ``::test_every_quantity_of_the_committed_baseline_is_judged_or_recorded``
   * - C2
     - A ring or first-stage job that failed left the ring.csv or first-stage rows of an earlier build in place. The comparison read them as steady, and ``make baseline`` took the build.
     - Before its jobs run, each build command writes its scope, takes those jobs' rows out of the results and lists each job as unfinished in its bench's failed-job file, which every bench now has. A job that fails or never ends leaves its rows missing. ``make baseline`` refuses a build with a failed or unfinished job, a missing failed-job file or a job with no rows, and names it. ``uxmal-drift baseline --bench NAME`` rewrites one bench's files from that bench's whole matrix and leaves every other file byte for byte.
     - ``test_failed_jobs.py::test_a_failed_ring_job_leaves_its_rows_missing_and_make_baseline_refuses``, ``::test_a_failed_first_stage_job_leaves_its_rows_missing_and_make_baseline_refuses``, ``::test_a_build_that_stops_before_its_jobs_end_leaves_their_rows_missing``, ``::test_a_failed_job_file_that_is_missing_refuses_make_baseline``, ``::test_a_job_with_no_rows_and_no_failure_refuses_make_baseline``, ``::test_make_baseline_of_one_bench_leaves_every_other_file_as_it_was``, ``::test_make_baseline_of_one_bench_needs_its_whole_matrix``
   * - C3
     - The ring's predicted period was keyed by the path of a method's own Liberty (build/lib/timing/ or build/lib/timing/gear/), so the trap and gear rows never met and the ring's trap-gear difference was never computed.
     - Ring rows name the library that OpenSTA read by its library group (uxmal_timing_tt for both methods), never by a path. No row key of any bench holds a path or a method name. The ring keeps the input and end slews of each of its three passes, where it kept the end slews of the third alone under the name input_slew. The six ring files of baseline/ were written again from a run of the ring bench (doc/results.rst, run 71).
     - ``test_ring.py::test_the_trap_and_gear_ring_rows_of_a_corner_meet_and_give_their_difference``, ``::test_the_ring_rows_keep_every_pass_of_the_slew_iteration``; ``test_keys.py::test_no_ring_row_key_holds_a_path_or_a_method``, ``::test_no_key_of_the_committed_baseline_holds_a_path_or_a_method``, ``::test_the_check_finds_the_old_ring_key_and_a_method_name``
   * - C4
     - decks/ring.sp ignored the run's ngspice options, and the CLI set them in the process environment, where they stayed for later work in the same process.
     - ``--spice-options`` is checked once and passed down as an argument to every deck, the ring's included. Nothing is set in the environment. Every deck renders byte for byte as before when no option is given.
     - ``test_spice_options.py::test_the_ring_deck_takes_the_run_s_options_and_the_next_call_none``, ``::test_a_pincap_deck_takes_the_run_s_options_and_the_next_call_none``, ``::test_every_deck_template_puts_the_run_s_options_on_its_option_line``; ``test_pincap.py::test_ngspice_options_reach_the_deck_as_name_value_words``, ``::test_a_garbled_ngspice_option_fails``
   * - L1
     - The three written libraries differ in which cells carry timing. OpenSTA reading them as corners of one analysis warns (1111) and times a cell left out at one corner with another corner's tables.
     - Each corner is timed on its own, as the README says. The test reads lib/ as three corners of one analysis and fails on any warning. It is a listed miss while the write decisions differ (clkinv_8 and nand3_1 in CI's libraries, a221oi_1 and mux2i_2 in the full build), and signoff/pending holds ``missed:sta:multi_corner``.
     - ``test_sta_corners.py::test_the_three_written_libraries_read_as_corners_of_one_analysis`` (listed), ``::test_the_listed_cells_are_those_whose_decisions_differ``
   * - L2
     - A cell's median hid a one-sided error. At ss, 263 of nand3_1's 588 entries were more than 10% fast against the kit while its median was 8.6%.
     - ``uxmal-drift timing-table`` gives, per cell and corner, the signed median and the entries more than 10% fast and more than 10% slow, as reported figures that gate nothing (doc/results.rst, Delay and transition against the kit).
     - ``test_timing_table.py::test_an_entry_just_past_ten_percent_counts_and_one_just_inside_does_not``, ``::test_the_table_counts_fast_and_slow_entries_apart`` (unequal counts, each in both orders), ``::test_the_signed_median_is_not_the_median_magnitude``, ``::test_a_hand_count_on_nand3_at_ss``, ``::test_a_missing_results_file_fails``, ``::test_a_garbled_results_file_fails``, ``::test_a_missing_or_garbled_kit_fails``; doc/results.rst, run 70
   * - L3
     - No output pin carried max_capacitance, so OpenSTA extrapolated a load past the characterised range without a word.
     - Every output pin with timing carries max_capacitance, the least over its tables of each table's largest load. A pin without timing tables gets none. A table without index_2, or with a garbled one, fails the writer. The tests load 2 fF either side of the limit.
     - ``test_liberty.py::test_max_capacitance_is_the_least_largest_load_of_the_pin`` (unequal loads in both orders), ``::test_a_missing_or_garbled_table_fails_the_writer``, ``::test_opensta_reports_a_load_just_past_max_capacitance_and_not_just_inside``, ``::test_the_committed_library_bounds_each_timed_output_by_its_tables``
   * - L4
     - ebufn_4 Z's driver-off capacitance is 65 to 76% above the kit's capacitance of Z.
     - None in the model. Z is measured as the method says, with the driver off in both states of A, and a hand sum of the device and extracted capacitances agrees with it within 6% once the internal node that the off stack connects to Z is counted. The kit's Liberty gives Z one capacitance and does not say how it was taken, so the difference is reported beside the kit's value with that reason and not gated.
     - The pin capacitance tables against the kit in doc/results.rst (runs 1 and 8); ``test_threestate.py::test_z_capacitance_by_hand`` (run 5)
   * - C5
     - The mapping cases were strict expected failures with no exception and no reason check, so a Yosys run that hangs and is killed counted as the expected failure.
     - Each listed miss of ``test_mapping.py`` names the faults that make it (LISTED_MISSES), and the test marks itself as an expected failure only when every one of them is found. A run stopped by its hang guard raises and is never a fault of the mapping, and any other outcome fails the test, as does a listed miss that passes. The other strict expected failures (``test_flop.py`` and ``test_threestate.py``) name AssertionError, so an error of another kind, a time-out among them, fails them.
     - ``test_mapping.py::test_a_listed_miss_needs_every_fault_it_names``, ``::test_mapping_onto_the_committed_library``, ``::test_a_yosys_that_never_exits_fails_within_its_guard``
   * - C6
     - A timing table's axes were taken from the rows present in timing.csv, so a file that lacked every row at one grid slew became a coarser Liberty table with no error.
     - Each table is read against the committed grid of its cell, arc and corner in grids/timing.csv. A grid point without a row, a row off the grid, a row given twice and a table with no grid are errors that name the cell, arc, quantity, corner and point. An arc that is absent altogether is allowed, as a partial build leaves it.
     - ``test_cli.py::test_a_complete_table_reads_on_its_grid``, ``::test_a_table_missing_one_grid_slew_fails``, ``::test_a_table_missing_one_grid_load_fails``, ``::test_a_table_missing_its_last_point_fails``, ``::test_a_row_off_the_grid_fails``, ``::test_a_row_just_inside_and_just_past_the_grid_tolerance``, ``::test_a_row_given_twice_fails``, ``::test_a_table_without_a_grid_fails``, ``::test_a_missing_or_garbled_grid_file_fails``, ``::test_a_row_without_its_point_fails``
   * - C7
     - The written library of a corner was rewritten only while no arc had failed at an earlier corner, so a failure at ss still let tt be rewritten and stopped ss and ff.
     - Each corner's written library depends on that corner's failed jobs and arcs only. A failed corner removes its own written library, an earlier build's included, and says so.
     - ``test_cli.py::test_a_failure_at_ss_leaves_only_the_ss_library_unwritten`` (a failed arc and a failed job, with the corners given as tt ss ff and as ff ss tt)
   * - C8
     - The job pool caught only the project's own error type, so any other exception waited for the whole pool before it showed, and the other jobs' results were lost.
     - Any exception of a job fails that job with its type and text, and the other jobs' results are kept.
     - ``test_jobs.py::test_a_job_raising_another_exception_fails_alone`` (the failing job submitted first and last)
   * - P1
     - Straight-ramp tables timed fanout-of-4 chains 10.3% fast (nand3_1, ss) and 10.6% fast (clkinv_8, tt) (run 74).
     - Tables use the driver waveform (doc/method.rst); nand3_1 then misses the kit median at tt and ss.
     - ``path_delay`` (bench ``path``), ``test_path.py``, ``test_driver.py``
   * - K1
     - Shaped tables put nand3_1's kit median at 11.97% (tt) and 11.21% (ss) (run 79); ramp tables time its A chain 10.26% fast (run 95).
     - Chains on each pin, every length from 9 to 15; nand3_1 stays out, listed.
     - ``test_nand3_median.py``, ``test_path.py``
