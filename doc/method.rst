Method
======

The bench measures the load that an input pin puts on the cell driving it. Every number comes from our own ngspice runs on netlists extracted from the kit's layout, with the kit's combined device models (libs.tech/combined/sky130.lib.spice) at the process corner of each run.

Extraction
----------

Magic reads the cell's .mag view with the kit's sky130A magicrc and extracts it with coupling capacitance and no resistance (``ext2spice cthresh 0``, no ``extresist``). This is the same C-only view that signoff simulates with ``parasitics = "c"``. Device sizes come out in microns, and the port order is read from the ``.subckt`` line of the extracted file.

netgen then compares the extraction with the kit's SPICE netlist of the cell, using the kit's setup file. The kit's setup has no rule for the extracted capacitors, so tcl/lvs.tcl sources it and adds ``ignore class "-circuit1 c"``. A cell passes only when netgen's final result is "Circuits match uniquely." with no property error. Any other result stops that cell, and the error quotes netgen's report (build/extracted/CELL.lvs).

Note that Magic writes the same capacitors in a different order on each run, so the instance names ``C0``, ``C1`` and so on are not stable. Nothing downstream uses them.

Stages
------

The first stage of a pin is the set of channel-connected blocks whose gates the pin drives. A block grows from the pin's transistors through source and drain, and stops at a rail and at a pass device (a transistor gated by an internal node whose source and drain both lead away from the rails). The outputs of the stage are the block nodes that gate another transistor, are a cell output, or are a terminal of such a pass device. On our own extractions the stage finder gives:

========= ========================== ====================================
Cell      Pins                       First-stage outputs
========= ========================== ====================================
nand3_1   A, B, C                    Y
clkinv_8  A                          Y
a221oi_1  A1, A2, B1, B2, C1         Y
mux2i_2   A0, A1                     Y
mux2i_2   S                          a_27_47#, Y
ebufn_4   A                          a_27_47#
ebufn_4   TE_B                       a_214_47#, Z
sdfxtp_1  D                          a_556_369#
sdfxtp_1  SCD                        a_556_369#
sdfxtp_1  SCE                        a_299_47#, a_556_369#
sdfxtp_1  CLK                        a_27_47#
========= ========================== ====================================

The flop's data pins end at the scan mux output a_556_369#, because the master's transmission gate behind it is gated by the internal clock nodes.

To clamp an internal first-stage output, a derived netlist adds that node as a port. netlist.py writes it into the run folder of the job that uses it (build/runs/pincap-CORNER-METHOD-CELL/CELL__clamp_PIN.spice), because the corners of a cell run at once and one shared file could be read while another job rewrites it. The VIVO and first-stage decks expose their nodes the same way, and no derived netlist is edited by hand.

Pin capacitance
---------------

The pin is driven by an ideal source with a linear ramp. The ramp's full time is the Liberty transition divided by the slew band, 0.6 for the kit's 20% and 80% thresholds (the kit's own ``ramp`` driver waveform). The side inputs are tied to the rails in a side state (below), and the cell output carries the reference load.

Side states
~~~~~~~~~~~

The side states of each pin come from the cell's function in logic.py, which a test checks against the function in the kit's Liberty.

* A combinational pin is measured in every sensitizing state, where the output follows the pin. a221oi_1 has 3 states for each of A1, A2, B1 and B2 and 9 for C1.
* sdfxtp_1 D, SCD and SCE are measured in every state that sensitizes the next-state function ``(D&!SCE)|(SCD&SCE)``, with CLK low. The master latch is then open, so the scan mux drives a node that moves, as it does in use.
* sdfxtp_1 CLK is measured once for each stored value: with D, SCD and SCE in the first state (in counting order) whose next state is 0, and in the first whose next state is 1. The preconditioning edges clock that value into the flop, so the slave holds it through the measured pair.
* ebufn_4 A is measured with TE_B high, so the driver is off and A's load is its own buffer stage (clamped at a_27_47#).
* ebufn_4 TE_B is measured with A low and with A high. Each TE_B fall enables the driver, so Z moves to A.
* ebufn_4 Z, a three-state output, gets its own capacitance with the driver off (TE_B high), in both states of A.

A cell whose function cannot be parsed, or whose pin has no such state, fails with the cell named.

The charge that the source delivers is integrated in the circuit: a current-controlled current source copies the input source's current into 1 F, and ``meas ... find`` reads the voltage on it at the start of each measured edge, at the end of each window and at the end of each settle time. We do not use ``meas tran ... integ``, which switches to Simpson's rule where time steps happen to be equal and misreads the charge by up to 0.5%. Capacitance is charge over swing in a window that starts with the edge and ends when the input crosses its far slew threshold (80% of VDD on a rise, 20% on a fall, read from the kit's Liberty of the corner). The settled charge runs from the start of the edge to the end of the settle time that follows it.

Each side state of a pin gets three copies of the cell in one deck, each with its own input source:

============ ================================ =====================================================
DUT          Input sequence                   Gives
============ ================================ =====================================================
d            high, then F R F, measured R F   total capacitance of both edges, settled charge
s            as d                             static rise, first-stage outputs clamped
m            low, then R F R, measured F R    static fall, first-stage outputs clamped
============ ================================ =====================================================

A clamp holds its node at the level it has before the measured edge. Each clamp is a DC source behind a resistor. Before each transient an ``op`` is run with the resistors open (1e15 ohm) and each static DUT's input moved to its level before the measured pair (low for s, high for m) by a DC source in series with its ramp. The node voltages of that op are the clamp levels. They are set with ``alter``, the resistors are closed to 1 mohm and the series sources go back to zero before the transient starts. Because m runs the mirrored sequence, both static DUTs end the run in the input state for which their clamps were set. The Miller part is the total minus the static part of the same edge.

A pin with no first-stage output (ebufn_4 Z) has no static run, so no static or Miller part is written for it. Its Liberty value is its total.

Three-state pins
~~~~~~~~~~~~~~~~

With TE_B high the output Z and the internal nodes a_320_309# and a_393_47# of ebufn_4 have no DC path to a rail. They start the measured pair from the state that the three preconditioning edges leave, so Z is measured over its own cycle (settled rise and fall within 0.5%).

On TE_B the driver turns on at every TE_B fall and off at every rise. A real enable arc starts with Z at the rail opposite to the one it is driven to, so the d DUT has a switch (10 ohm on, 1e12 ohm off) from Z to that rail. It closes a quarter of the settle time after each edge that turns the driver off and opens a quarter of the settle time before the next edge that turns it on. The static runs clamp Z with the same rule: the s DUT (measured TE_B rise, driver on before it) clamps Z at its driven level from the op, and the m DUT (measured TE_B fall, driver off before it) clamps Z at the precharge rail. Total and static therefore start the enable edge from the same output state. The settled window of each edge runs to the end of its settle time, which includes the charge that flows while Z is precharged, so the settled rule checks the whole cycle.

Preconditioning and checks
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every DUT makes three edges before the measured pair, each followed by the same settle time (2 ns). Stack nodes and nodes with no DC path to a rail then start the measured edges from a state that a transient reached, not from the DC operating point. Two checks guard every measurement, and a pin that fails either is failed, so its cell is left out of the Liberty:

* The settled rise and fall charge of each DUT must agree within 0.5%. The gate charge is a function of the terminal voltages, and both edges start and end in states with the same history, so a larger gap means a bad measurement.
* At the end of the run every clamp must carry at most 1 nA. A clamp that fights a driven node means the stage was split in the wrong place.

After the measured pair the run holds for 1 us before the clamp current is read. The reason is that a stack node behind an off transistor (a_193_47# of nand3_1 with B low) is charged by subthreshold current through the device above it, and that current decays roughly as 1/t. Within the 2 ns settle time the creep current is still well above 1 nA, although the split is right. A hold of 100 ns was enough for nand3_1 but left 1.2 nA to 1.5 nA on a221oi_1 A1 and A2, whose stacks are deeper (a trial at commit 94cdc54, under findings in doc/design_review.rst).

The clamp current is the mean over the last 20 ns of the run, taken from an in-circuit integral of the clamp source's current (as for the input charge). Once the step has grown, trap rings from one step to the next on the current of a voltage source that holds a node with capacitance. On sdfxtp_1 CLK at ss the single sample at the end of the run was about 6 nA with alternating sign from step to step, and the mean over the last 50 ns was 0.6 pA (the first ``make lib`` over six cells, under findings in doc/design_review.rst). The integral is gated by a PWL source that turns on just before those 20 ns. A clamp passes about 1 pC during the edges, and an integral over the whole run would keep that charge, so that the seven digits that ``meas`` prints would resolve the current only in steps of 0.05 nA (``test_pincap.py::test_clamp_current_resolved_behind_edge_charge`` reads 1.03 nA to within 0.2% behind 1.8 pC of edge charge). A clamp that fights a driven node carries a steady current, which the mean keeps (``test_pincap.py::test_clamp_fighting_a_driven_node``).

Time step
~~~~~~~~~

Each edge and a guard time after it (twice the ramp, at most half the settle time) carry 20 collinear PWL points each. These are breakpoints, so the step stays near ramp/20 where the charge moves. The end of the last settle time is a breakpoint too, because the settled charge is read there. Elsewhere the step may grow to 5 ns. A fine step over the 1 us hold costs minutes per cell, and a coarse one integrates the 10 ps edges badly. The settled-charge rule rejects such a run.

The grid was checked in run 4 of doc/results.rst. a221oi_1 A1 and C1 at tt (12 states, three slews) and ebufn_4 TE_B and Z at ss were measured with 40 points per edge and guard and a 500 ps maximum step, and again with the grid above. Every total and static value agreed within 0.0015 fF on a221oi_1 and 0.0023 fF on ebufn_4.

Reference slew and load
~~~~~~~~~~~~~~~~~~~~~~~

The Liberty value of an edge is measured at the middle point of the kit's input-transition index (0.1224745 ns at tt and ff and 0.223607 ns at ss, the fourth of seven points) with the cell output loaded by the middle point of that cell's own load index in the kit's Liberty of the corner (for example 8.56 fF on nand3_1 and 26.3 fF on clkinv_8 at tt). The middle of both axes is where a cell is typically timed, and a load that scales with the drive strength makes every cell's output move at a comparable rate while its input is measured, which is what sets the Miller charge in the window. Both choices were made before any result was compared with the kit.

The capacitance is also recorded at the first and the last point of the kit's index (0.01 ns and 1.5 ns), so that drift is seen at both ends of the slew range. All three slews of a cell run in one ngspice process as a ``.control`` loop that renders each point's values literally into ``alterparam`` and ``reset``.

Liberty values
~~~~~~~~~~~~~~

``rise_capacitance`` and ``fall_capacitance`` are the largest total capacitance over all side states at the reference point. ``capacitance`` is their mean. The Liberty header (units, thresholds, voltage_map, operating_conditions and the nom\_ values) is read from the kit's Liberty of the same corner, and the area from the FIXED_BBOX of the cell's .mag view. No table or value of a shipped library is copied.

ebufn_4 Z is an output with ``three_state : "TE_B"`` and its own capacitance. sdfxtp_1 has an ``ff ("IQ", "IQ_N")`` group with ``clocked_on : "CLK"`` and ``next_state : "(D&!SCE)|(SCD&SCE)"``, CLK carries ``clock : true``, and Q has ``function : "IQ"``. No timing arc is written yet.

Results
-------

All numbers go to build/results/CORNER-METHOD/pincap.csv in long format:

=============== ======================================================== ====
quantity        meaning                                                  unit
=============== ======================================================== ====
total           windowed capacitance, output free                        fF
static          windowed capacitance, first-stage outputs clamped        fF
miller          total minus static                                       fF
settled         settled charge over VDD, output free                     fF
settled_gap     gap between settled rise and fall of the d DUT           %
clamp_level     clamp voltage (edge rise: s DUT, fall: m DUT)            V
clamp_current   mean clamp current over the last 20 ns of the run        nA
liberty         value written to the Liberty, largest over side states   fF
=============== ======================================================== ====

The conditions column holds the side state, the slew and the load (and the clamped node). A job that fails writes nothing, and its reason goes to pincap_failed.csv beside the results. pincap_runs.csv holds the transient count and wall time of each cell's ngspice process.

Independent comparisons
-----------------------

================= ============================================================= ============
Figure            Compared with                                                  Bound
================= ============================================================= ============
rise and fall     kit Liberty of the same corner (signoff bench ``pincap``)       median 10%
static part       AC input capacitance at DC bias points over the window span    2%, at tt
Miller part       hand calculation on linear capacitors and a gain -1 amplifier  1%
Miller part       kit's ccsn_first_stage miller_cap_rise and _fall, ss and ff    reported
three-state Z     extracted capacitors and device capacitances at DC points      35%, at tt
three-state Z     kit's capacitance of Z                                         reported
================= ============================================================= ============

The median is taken over the rise and fall values of input pins. ebufn_4 Z is printed beside them against the kit's ``capacitance`` of Z (the kit gives it no rise and fall values) and does not enter the median.

The hand check of Z (``test_threestate.py::test_z_capacitance_by_hand``) sums, at nine DC points over each edge's window, the extracted capacitors on Z and the junction and overlap capacitances that ngspice reports for the devices on Z (``capbd``, ``capbs``, ``cgdo``, ``cgso``). With the driver off, the off devices still conduct between Z and an internal node over part of the swing (a_393_47# with A low and Z below about 1 V, a_320_309# with A high and Z above it), and that node moves with Z. A node is taken into Z's group where its channel conductance times the ramp exceeds its own capacitance. Without that term the sum is about 47% below the measurement (run 7 of doc/results.rst).

``uxmal-drift miller`` sets our Miller part of each input pin against the kit's ccsn_first_stage groups at ss and ff (the kit's tt Liberty has none). Within ccsn_first_stage, rise and fall name the stage output's edge, so for an inverting stage our input rise is paired with the kit's miller_cap_fall. Where the kit has several groups for a pin, the group whose ``when`` our worst state satisfies is used, else the largest value. The two quantities are not defined alike: the kit's is a small-signal Miller capacitance of the first stage, ours is the charge the output's motion adds within the window, so the table is reported and not gated.

The Miller hand calculation uses 2 fF from the input to ground and 1 fF from input to output, with an inverting amplifier of gain -1 built as a voltage-controlled current source into a 100 ohm load, so that its output can be clamped. The total is 2 + 1 x 2 = 4 fF, the static part 3 fF and the Miller part 1 fF. A second variant enables the amplifier only through the measured rise, so its rise and fall totals differ (4 fF and 3 fF) and a swapped edge would show.

The signoff bench ``pincap`` reads build/results/CORNER-trap/pincap.csv for the corner that signoff names, compares every input pin's rise and fall capacitance with the kit's Liberty of that corner, prints the per-pin errors and the transient count and time of each cell, and prints ``kit_median_error_pct``. It runs no simulation.

VIVO tables
-----------

A VIVO table gives the receiver output peak (ROP) that a bump of given height on a quiet input pin leaves on the receiver, following the ROP check of the Tempus Mentor Guide, Chapter 5, Section 3.2. We build one table for every input pin of the six cells, for each sense, at tt, ss and ff.

===== =========== ============= ==========================================
Sense Quiet input Bump          Judged deviation
===== =========== ============= ==========================================
VL    0 V         up by h       away from the judged node's quiet level
VH    VDD         down by h     away from the judged node's quiet level
===== =========== ============= ==========================================

The bump is a symmetric triangle from an ideal PWL source. It starts 100 ps into the run, reaches h after w and is back at the quiet level after 2w, so w is the width at half height and the base is 2w. The cell output carries the load C. The judged nodes are the pin's first-stage outputs (the table in Stages), which is the cell output alone for a single-stage pin. Internal nodes are reached through a derived netlist that exposes them as ports, as for the clamps.

The grid starts at h from 0.1 VDD to 1.0 VDD in steps of 0.1 VDD, w of 100, 200 and 400 ps and C of 2, 8 and 25 fF.

Reading a bump
~~~~~~~~~~~~~~

ngspice writes each judged node with ``wrdata``, and the bench reads the waveform in Python:

* The quiet level is the node's value at the start of the bump.
* ROP is the largest deviation from it between the start of the bump and 1 ns after its end. Where that sample is a strict local extreme, a parabola through it and its two neighbours refines the peak, because the 10 ps maximum step would otherwise cut the top of a narrow bump.
* The output width is taken between the two crossings of half the ROP.
* A node that has not crossed back by the end of that window has latched. Its ROP is the full deviation and it has no width.

Where a pin has several judged nodes, the one with the largest ROP is reported and named in the results.

The hand check runs the deck on a linear receiver (tests/cases/vivo_linear.spice): a 50 uS voltage-controlled current source into 10 kohm to VDD/2 and 10 fF. Its output is -gm R times the input filtered by a single pole of time constant R (10 fF + C), which for a triangle is a sum of three shifted ramp responses. ``test_vivo.py::test_rop_and_width_by_hand`` compares ROP within 0.5% and the width within 1% at two points, and checks that VL moves the output down from VDD/2 and VH moves it up from gm R VDD below that, so that a doubled width or height, or a swapped sense, fails.

Side state and three-state pins
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The side inputs are held at a sensitizing state. Every sensitizing state of the pin is run at RIP 0.4 VDD, w 200 ps and C 8 fF, and the state with the largest ROP is used for the whole table of that pin, sense and corner (ties go to the first state in sorted order). The ROP of every state is kept in the results. sdfxtp_1 D, SCD and SCE are taken with CLK low, as in the pin-capacitance bench, and ebufn_4 A with the driver on.

sdfxtp_1 holds a bit in each latch, and a held clock leaves at least one of them to the operating point, which takes whichever bit the rest of the deck leads it to: a CLK VH DUT at ff (h 0.9 VDD, 400 ps, 8 fF) gave a ROP 72 mV higher beside the cell's other state points than in a deck of its own (doc/results.rst, run 32). Every deck that holds the flop (VIVO, first stage and victim) therefore starts both storage nodes at the bit that the last clock edge would have taken with the side state and the pin at its quiet level, with ``.ic`` and ``.nodeset`` on each DUT copy. The storage nodes are found from the netlist: a terminal of a pass device that gates a transistor and meets no rail through a single channel, with its sense the parity of the gate steps to Q (a_933_413#, the master, holds the inverse of Q, and a_1349_413#, the slave, Q itself). The bit is recorded as ``IQ`` after the state in the conditions of every row of the flop. With the bits held, the two decks of run 32 agree within 0.01 mV.

An enable pin whose quiet level keeps the driver off can turn it on with its bump (ebufn_4 TE_B, VH). Z would then float at a leakage-set level before the bump and at A's level after it. A switch holds Z at the rail opposite to A's level until 50 ps before the bump and then opens. A deviation of Z that has not returned when the window ends is recorded as latched, which fails the noise check of the table. It is a result, and the tables of the cell's other pins are written as usual.

Many points per process
~~~~~~~~~~~~~~~~~~~~~~~

Each point gets a DUT copy of its own pin, sense and side state, so no point sees another's bump. A table's points run one after another on a single copy, one transient each, and between transients ``alter`` changes the PWL source and the load without a ``reset``, so the subcircuit is expanded once per process. Each transient stops 1 ns after its bump. Sharing transients among copies, as the deck did up to commit f03d9fb with 48 copies, costs more and not less: in a deck of 48 copies of sdfxtp_1 the expansion took 38 s against 3.3 s for one copy, and a transient took 80 ms a copy against 22 ms for one copy alone (doc/results.rst, run 37).

A DUT's time steps follow the breakpoints and the error control of every other DUT in its transient, so moving a point to another transient moves its ROP (by up to 1.7 mV on nand3_1 at tt between 48 copies and one, run 37). With one copy a table, a point's transient is its own, and its ROP is the same bit for bit alone and among its table's points (``test_vivo.py::test_a_point_gives_the_same_rop_alone_and_among_the_points_of_its_table``). Each table runs in a process of its own, apart from the state choice, which runs the state point of every pin, sense and state of the cell in one deck with a copy for each. A table's numbers then depend on its own grid alone, never on which other tables or cells are built or left out (``test_vivo.py::test_a_table_gives_the_same_rows_built_alone_and_beside_another``), so the CI sample, the full build and a later baseline give the same numbers. A failed simulation costs its own table only, and so does a point whose waveform cannot be read. The signoff bench plays back each table's points in a process of their own as well.

Refinement
~~~~~~~~~~

``make grids`` chooses the state of every pin and sense of a cell at a corner in one deck, as the build does, and then refines each table as a job of its own, so that the workers share out the tables of the large cells. At each interval of each axis, the midpoint is run directly at every grid value of the other two axes and compared with the linear interpolation between the interval's ends. Where any such run misses by more than 5% of the direct value or 10 mV, whichever is larger, the midpoint is added to the axis. The centre of every grid cell, where all three coordinates lie between grid values, is run as well and compared with the mean of the cell's eight corners, because a table can bend in two axes at once inside a cell whose edges all fit (mux2i_2 A1 VL at ff, doc/results.rst, VIVO playback). A centre that misses is traced through the cell's six face centres. Along each axis, the two face centres on that axis and the centre form a line of three, and each axis whose line misses at the centre is split at the cell's interval. Where no line misses alone, all three axes are split. This is repeated until nothing misses or the interval has been halved 4 times. A table that still misses is refined once more from its base grid with 5 halvings, on its own, before it is marked as missing. Linear interpolation is what a timing tool does between Liberty index points, so the table is refined for it and not for a smoother interpolation of our own. The load axis needs midpoints too, because a charge-limited peak goes roughly as 1/(C plus the cell's own capacitance) and a straight line between 8 and 25 fF lies above it.

The refined axes of each pin, sense and corner go to grids/vivo.csv with the state the refinement used, the number of points it ran and the worst ratio of its last pass. A table whose worst ratio is above 1 after the last halving is marked ``misses``, and the build leaves it out with that ratio. The grids are refined with trap and used for both methods. CI never refines. The committed grids/vivo.csv comes from run 38 (doc/results.rst), with the centre checks, the fifth halving, the flop's bits held and one DUT copy a table, and all 108 of its tables fit.

Judgement
~~~~~~~~~

Each table is judged in every width and load column:

* rop_at_rip_limit is the ROP at RIP 0.4 VDD, the input limit of Section 3.1 of the same chapter.
* The noise immunity is the greatest RIP whose ROP stays at or below the ROP limit. It is found by linear interpolation inside the first height interval whose upper end exceeds the limit. A column that never exceeds the limit on the grid is written as the state "above 1.0 VDD", never as the last height and never extrapolated, so that a later drift check on it can fail. A column that already exceeds it at 0.1 VDD is written as "below 0.1 VDD".
* The ROP limit is 0.3 VDD, and 0.2 VDD on the clock pin of sdfxtp_1, which Functional Failure Risk (Noise and Glitch Analysis) holds to a stricter margin.

A table fails the noise check when rop_at_rip_limit exceeds the limit in any column, or when any point latched. The verdict is a property of the cell. It is written in the results and in doc/results.rst and does not fail the build.

VIVO results
~~~~~~~~~~~~

Every number goes to build/results/CORNER-METHOD/vivo.csv in the long format of pincap.csv, with the sense in place of the edge:

================= ================================================================== =====
quantity          meaning                                                            unit
================= ================================================================== =====
state_rop         ROP of each sensitizing state at the state point                   V
rop               ROP at a grid point, with the node that set it                     V
output_width      output width at half height, or the state latched                  ps
rop_at_rip_limit  ROP at 0.4 VDD for a width and load                                V
noise_immunity    greatest RIP with ROP at or below the limit, or a recorded state   V
noise_check       pass or fail, with the limit and the counts behind it              \-
================= ================================================================== =====

vivo_runs.csv holds each cell's point, transient and process counts and its ngspice time, and vivo_failed.csv each table that failed or was left out, with its reason. A build of some cells (``uxmal-drift vivo --cells nand3_1 --corners tt``) rewrites the rows of those cells and corners and keeps the others as they were written, so that a partial rebuild never leaves a full build short of cells. The three files are written in the order of the cell list whatever cells were rebuilt, and an earlier file that cannot be read stops the build.

A table is built in the side state its grid was refined in. The state choice runs again in every build, and where it picks another state than the committed grid names (after a model change, say), that table fails with both states named rather than being built on a grid that was refined for another curve.

Playback
~~~~~~~~

No tool here reads the tables yet, so the signoff bench ``vivo`` (``uxmal-drift bench vivo``) plays them back. It reads the tables of the corner that signoff names, runs ngspice directly with the models of ``$SIGNOFF_HEADER`` at the points of grids/vivo_playback.csv, interpolates the table at each, and prints ``worst_error_ratio``, the largest error over the bound of 5% of the direct value or 10 mV. The list holds five points for every pin and sense. They lie off every refined grid in all three axes, and the first is in the last interval of each axis (h 0.955 VDD, w 317 ps, C 17.3 fF). A point that falls on a grid value fails the bench.

The bench judges exactly the cells it is given (``--cells``, which it requires). signoff/drift.toml names the CI sample through its variable ``vivo_cells``, which ``test_cli.py`` holds equal to the cells of ci/sample.toml, and ``make signoff`` names every cell. A listed cell with no tables at the corner fails the bench, and so does a failed table of a listed cell. A table that the build left out because its grid still misses must stand in signoff/pending as ``missed:vivo:CELL/PIN/SENSE/CORNER`` with its measured error. The bench prints it as not played back with that row, and fails on a left-out table without its row and on a row whose table was built.

VIVO tables against the kit
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss and ff the kit's ccsnoise Liberty holds, in each ccsn_first_stage group, propagated_noise_high and propagated_noise_low groups of vectors indexed by input_noise_height, input_noise_width, total_output_net_capacitance and time, whose values are the output voltage around its peak. ``uxmal-drift kitvivo`` runs our deck directly at every vector's height, width and load and compares the peak with the extreme of the vector. The kit's widths (0.6 to 3.3 ns) and loads lie outside our grid, so the tables themselves are not used.

The Liberty Reference Manual (Version R-2020.09, ccsn_first_stage group and its propagated_noise_high and propagated_noise_low groups, as quoted in the documentation of the liberty-db crate) names the four indices and says that the values are measured at the output node of the channel-connected block. It describes propagated_noise_high as the tables "whose output node's voltage values are rising" and propagated_noise_low with "falling". It does not say how the width is measured or what shape the input bump has. In the kit's data every propagated_noise_high vector dips below VDD and every propagated_noise_low vector rises above ground, so we read high as noise on an output that rests high. The comparison takes each vector's direction from its values and fails on a vector that moves against its kind. An output that rests high comes from an input that rests low through an inverting stage (our VL), and from an input that rests high through a non-inverting one (VH).

The width is read as the full base of the kit's triangle, so our width at half height is w_kit / 2. This was confirmed on the first propagated_noise_high vector of nand3_1 A at ss (height 1.044 V, width 2.962 ns, 1.29 fF): with the input starting at t = 0 the kit's output is lowest at 2.115 ns, and ours at 2.10 ns with w = w_kit / 2 and at 4.09 ns with w = w_kit (doc/results.rst, run 16). ``test_kitvivo.py`` works that vector through.

Near the kit's points the output peak is steep in height, so the comparison is also made in the height domain: 16 heights from 0.5 to 1.3 times the kit's (at most VDD) are run, and the first height at which our deviation reaches the kit's is found by linear interpolation and set against the kit's height. Where the kit's group has a ``when``, the first of our sensitizing states that satisfies it is used. Otherwise the state with the largest ROP at the vector's point is used. A group with no sensitizing state that satisfies its ``when``, or whose output node rests at the other rail from ours, is listed as not compared. The figures are reported, not gated.

Victim solver
-------------

A quiet victim net is held to its rail by a driver of resistance R and coupled by Cc to an attacker that ramps across VDD in tr. The receiver pin is the net's load. victim.py predicts the bump on that net from a model of the receiver's first stage, in the form of the kit's ccsn_first_stage:

.. code-block:: text

   Cc d(v - va)/dt + dq_s(v)/dt + Cm(v) d(v - vo)/dt = -(v - rail) / R
   C_o dvo/dt + Cm(v) d(vo - v)/dt = I(v, vo)

There is one output equation for each first-stage output of the pin. VL holds the victim at ground with the attacker rising, VH at VDD with the attacker falling. The equations are integrated in charge form with the trapezoidal rule, 400 steps over the ramp and 800 over the decay after it, eight time constants of R times the coupling and the pin's capacitance at its rail. The ramp's end is a step, where a linear victim peaks. The Miller charge moves Cm times the step of (v - vo), with Cm at the mean pin voltage of the step, in equal and opposite parts on the two nodes. Newton's method solves each step, and since each output couples only to the victim and itself, the Jacobian is an arrow and is solved by elimination. The peak sample is refined four times, by integrating the steps on either side of it again in 16 steps each. A victim still moving at the end of the run, a Newton step that does not converge, and a voltage outside a table all fail with the case named.

The stage outputs start where the stage's own table gives no current with the pin at its rail, the root nearest the measured quiet level. The measured level lies between table points, and starting there would let the output drift during the run.

First-stage model
~~~~~~~~~~~~~~~~~

``uxmal-drift firststage`` (``make firststage``) measures the model of every input pin and sense of a cell at a corner, in the side state of that pin's committed VIVO grid, with the cell output on the reference load (the middle of the kit's load index, as in the pin-capacitance bench). Three decks from the template decks/firststage.sp run one after the other in the job's folder, each in its own ngspice process and each holding only its own DUTs:

======= ===== ====================================================================================================
Deck    DUT   Gives
======= ===== ====================================================================================================
ac      l     quiet level of each first-stage output, pin at its rail (``op``)
ac      m     Cm(v), the imaginary part of the clamp's current at 1 MHz, at each of the 25 pin points
ac      a, b  the output's capacitance 10 mV below (a) and above (b) its quiet level, AC source on the node, pin at its rail
charge  l, q  the clamped charge of the pin over a 10 ns ramp from -0.1 to 1.1 VDD (VL) or back (VH), every first-stage output clamped at the quiet level of its own deck's ``op``
dc      d     I(v, vo), the current into the forced output, 25 pin points by 31 output points from -0.25 to 1.25 VDD
======= ===== ====================================================================================================

Each deck frees its results (``destroy all``) once they are printed or written. Held in one deck, the 31 DC sweeps of sdfxtp_1 carried every other DUT in their matrix and the results of every analysis were kept: at ff that deck took 191 s and 4.23 GiB. The three decks take 59 s, the largest 0.94 GiB. Over every cell and corner no value other than the node capacitance moved by more than 0.10%, but for a Miller capacitance of 0.074 fF that moved by 1.1 aF (doc/results.rst, First-stage decks and node capacitance).

A first-stage output that rests at a rail sits at Vds = 0 of the devices between it and that rail, where BSIM4's capacitances step as source and drain swap. On nand3_1 Y with A low at ff the AC reading is 13.24 fF 1 nV below VDD and 12.83 fF 1 nV above, so a single reading at the quiet level took whichever side the ``op`` landed on, and that moved with the sparse solver (KLU) and with the other DUTs of the deck. The node capacitance is the mean of the readings 10 mV below and above the quiet level (13.035 fF there). It agrees to 1e-6 alone, beside the cell's other DUTs and with KLU (``test_firststage.py::test_node_capacitance_alone_beside_the_others_and_with_klu``), moves by less than 0.003% between offsets of 1 and 10 mV, and gives 15.5 fF within 0.1% on tests/cases/firststage_linear.spice, a linear node of 10 fF with the 5 fF load and 0.5 fF to the pin (``::test_readings_of_a_linear_receiver``). The Miller capacitance has no such step (0.9377 fF with the clamp 1 nV either side of VDD), so it is read at the quiet level.

The clamped charge must rise with the pin voltage. The Miller charge, Cm(v) integrated from the rail, is taken out of it to give q_s, so that the solver counts it once, and Cm at the rail is taken out of the node's AC capacitance to give C_o. The output span reaches past both rails because the Miller coupling lifts an output past its rail before the stage answers.

Two points differ from the plan. The Miller capacitance is not taken from the clamp's charge over the ramp: once the pin passes the stage's threshold, the stage's DC current into the clamp outweighs the Miller charge (nand3_1 A VH at tt gave -0.45 fF that way, doc/results.rst run 23). It is not one number either. On a221oi_1 A1 VH at ff it grows from 0.85 fF at the rail to 4.5 fF at 0.5 VDD, and the mean over that span drags the output along with the pin in the solver, which put the peak at R 10 kOhm, Cc 1 fF and tr 20 ps 1.15 of the bound above ngspice. With Cm(v) the same point is at 0.06 (doc/results.rst, Victim solver). Far past a rail the measured Cm can be slightly negative (-0.52 fF at -0.1 VDD on a221oi_1 C1 VH at ff), which is a transcapacitance of a transistor in accumulation and is kept. Only the value at the quiet rail must be positive. C_o is taken from the AC admittance, whose real part carries the stage's conductance, rather than from the charge of a stepped source, which would hold the stage's DC current.

firststage.csv holds the rows in the long format:

==================== ===================================================== =====
quantity             conditions                                            unit
==================== ===================================================== =====
clamped_charge       state, v                                              fC
quiet_level          state, node                                           V
node_capacitance     state, node (C_o plus Cm at the rail)                 fF
miller_capacitance   state, node, v                                        fF
dc_current           state, node, v, vo                                    uA
==================== ===================================================== =====

A pin and sense whose rows are missing, doubled, garbled or off their fixed counts fails with the item named when the model is read.

Comparison with ngspice
~~~~~~~~~~~~~~~~~~~~~~~

The signoff bench ``victim`` (``uxmal-drift bench victim``) runs decks/victim.sp on the extracted receivers with the models of ``$SIGNOFF_HEADER``: one DUT per pin and sense, its pin on the victim net with the same R, Cc and ramp, its side inputs in the model's state and its output on the reference load. Each attack is one round of the deck, and ``alter`` changes R, Cc and the ramp between rounds. The time step is a tenth of the ramp or of R Cc, whichever is shorter, because 20 steps of the ramp alone put the plateau of a 400 ps ramp at R 10 kOhm 4% high. A round stops 20 time constants of R (Cc + 10 fF) after the ramp.

The grid is R of 1, 3 and 10 kOhm, Cc of 1, 3 and 10 fF and tr of 20, 100 and 400 ps for every input pin and sense. A point is gated where either the solver's or ngspice's peak is at or below 0.4 VDD, so that a solver that overpredicts cannot empty its own gate, and every gated point must agree within 5% of the ngspice peak or 10 mV, whichever is larger. The bench prints ``worst_error_ratio`` with the point that set it, and the worst ratio of every pin and sense, gated and not gated, in two tables. It fails when a pin and sense has no gated point. The solver matches the closed form R Cc VDD / tr (1 - exp(-tr / tau)), tau = R (Cc + C), within 0.1% on a linear pin, and ngspice within 0.2% on a linear circuit with a Miller capacitance and a linear output stage (``test_victim.py``, ``test_firststage.py``).

Delay and transition
--------------------

Every combinational arc is measured over input transition and output load on a grid that starts from the kit's own index of the cell and corner (7 by 7): nand3_1 A, B and C to Y, a221oi_1 A1, A2, B1, B2 and C1 to Y, mux2i_2 A0, A1 and S to Y, clkinv_8 A to Y and ebufn_4 A to Z with TE_B low. ``uxmal-drift timing`` (``make timing``) writes cell_rise, cell_fall, rise_transition and fall_transition to build/results/CORNER-METHOD/timing.csv, with the related pin, timing sense, side state, transition (ns) and load (pF) in the conditions. The flop's clock-to-Q, setup and hold and the three-state enable arcs are not built yet and stand in signoff/pending under ``unbuilt:timing:arcs``.

The input edge is the driver waveform of the next section, stretched so that its time between the slew thresholds of the kit's Liberty of the corner (20% and 80%, with ``slew_derate_from_library``) is the index value. Delays run from 50% of the input to 50% of the output and transitions from 20% to 80% of the output. A pin is grouped by its timing sense in each sensitizing side state. mux2i_2 S inverts A1 with A0 low and follows A0 with A1 low, so it has a negative_unate and a positive_unate group, as the kit writes it. The kit gives these arcs no ``when``, so each entry carries the slowest side state of its group at that point, and the row names the state.

Each side state of an arc is one DUT copy in a process of its own (decks/delay.sp), and the points of its grid run one to a transient, with ``alter`` changing the input edge and the load between them, as in the VIVO deck. A transient rises the input, waits for the output to settle, and falls it again, so it gives both edges. The output must rest within 10% of VDD of its starting rail when an edge starts, and must be within 2% of VDD of the other rail when the edge's window ends. The first window is 2 ns plus 50 kOhm times the load, and a point whose output has not settled runs again with its window doubled, at most three times. The maximum time step is 10 ps, and a point whose faster output transition spans fewer than 40 steps runs once more with the step at a 40th of that transition, no less than 0.1 ps. With 10 ps steps throughout, clkinv_8's rise transition at ff (53 ps slew, 0.5 fF) came out at 19.55 ps against 16.34 ps with 0.5 ps steps, and signoff's arcs check failed it (doc/results.rst, run 46). Any other failed measurement stops its arc, which writes nothing and is listed in timing_failed.csv with its reason, and the cell's other arcs are written. On nand3_1 A at tt (0.122474 ns, 8.55846 fF), driven by the driver waveform (Driver waveform) and again with nand3_1 at tt put on driver.RAMP_CELLS and driven by the straight ramp, and on that clkinv_8 point, driven by the driver waveform, the bench's delays and transitions agree within 0.2% with ngspice's own ``.meas`` on a separate deck of the same edge with 0.1 ps steps (``test_timing.py::test_one_point_against_ngspice_measures``).

Driver waveform
~~~~~~~~~~~~~~~

A cell's input is driven by another cell, whose output edge rounds off at its start and comes to the rail slowly: in the fanout-of-4 chain below an edge takes about 1.5 times its 20 to 80% time to go on from 80% to 99% of the swing (driver.SHAPE, run 75), where a straight ramp takes 0.32 times it. A cell driven by such an edge switches later than one driven by a ramp with the same 20 to 80% time, so tables measured with straight ramps time real paths fast. The kit's Liberty declares its tables measured with a straight ramp (its ``normalized_driver_waveform`` named ``ramp``).

The tables are measured with driver.SHAPE, which ``uxmal-drift driver-waveform`` prints. It is the mean of 14 edges, the rising and falling outputs of stages 5 to 11 of a fanout-of-4 chain of the kit's inv_1 at tt on the kit's own netlist, built as the timed paths below are. Each edge is taken in units of its own 20 to 80% time from its 20% point, clipped to the rails and made monotonic, so that the Miller kick before an edge does not enter it. The mean is sampled at 20 shares of the swing, and the shape starts where the mean last lies within 0.1% of its first rail and ends where it first comes within 0.1% of the other:

===== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====
Share 0     0.02  0.05  0.1   0.2   0.3   0.4   0.5   0.6   0.7
Time  0     0.183 0.293 0.405 0.580 0.738 0.895 1.058 1.224 1.391
Share 0.8   0.85  0.9   0.93  0.95  0.97  0.98  0.99  0.995 1
Time  1.580 1.701 1.876 2.071 2.264 2.508 2.696 3.060 3.832 6.170
===== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====

Time is in units of the table's input transition, so a whole edge lasts 6.17 times it, and a falling edge is the rising one mirrored. The shape comes from a cell that we neither characterise nor chain, at one corner; the edges of the nand3_1 chains at tt and ss and of the clkinv_8 chains at tt and ff lie within 0.029 of it in share (doc/results.rst, Timed paths).

A cell and corner may be measured with the kit's straight ramp instead (driver.RAMP_CELLS), but only where it misses the kit median with the shape and meets both the kit median and the path bound with the ramp. The edge is then chosen with the kit median in view, so that median checks the tables but not the choice of edge, and the path bound checks the choice. No cell and corner meets that rule, and driver.RAMP_CELLS is empty. nand3_1 misses the kit median with the shape at tt and ss (11.97 and 11.21%, run 79). With the ramp its median is 9.51% at tt, but its chain driven on A alone (Timed paths) is timed 10.26% fast at 14 stages (run 95); at ss it is 8.75%, with a chain in turn 10.33% fast (run 86). Measured with the shape on A and the ramp on B and C, its median at tt is 10.58% (run 93). It is left out at tt and ss (doc/results.rst, Delay and transition against the kit). Each other cell and corner that misses the kit median with the shape misses it with the ramp too, at the kit's own index points (run 42).

The written library declares the shape as its default ``normalized_driver_waveform`` at the least and greatest input transition of its tables. It would declare the ramp as a second one, named ``ramp`` as the kit's is, where a written cell takes it (none does now), and each input pin of that cell's timing groups would name it in ``driver_waveform_rise`` and ``driver_waveform_fall`` (``test_driver.py``). signoff/drift.toml gives signoff no ``[models] waveform``, so that signoff's arcs check drives each arc with the edge that its pin declares, or the library's default. A ``[models] waveform`` would override both: with one given, signoff drove a pin that declares the ramp with that waveform (run 85). Pin capacitance is still measured with straight ramps (Pin capacitance). The kit's tables stay ramp-measured, and the reference check compares ours with them point by point, so for every cell measured with the shape part of each median against the kit is the difference of the two input edges (doc/results.rst, Delay and transition against the kit).

Timing grids
~~~~~~~~~~~~

``make timing-grids`` refines the kit's index of every arc and corner as VIVO refinement does, in two axes. The midpoint of every interval of each axis is run directly at every value of the other axis, and so is the centre of every grid cell, and each is compared with the bilinear interpolation of all four tables. A run misses where it is more than 5% of the direct value or 2 ps off, whichever is larger. A missing midpoint splits its interval. A missing centre is traced along the two lines of three through it, whose ends are the midpoints of the cell's edges, and splits each axis whose line misses, or both where neither misses alone. After three halvings the last pass's worst ratio is recorded, and a grid that still misses is marked ``misses``. The axes go to grids/timing.csv, and CI never refines. Each arc is refined with the input edge that its cell is measured with at that corner (Driver waveform), the shape for every grid, all from run 78. grids/timing.csv does not record that edge, so a change of driver.RAMP_CELLS needs the grids of that cell and corner refined again, and nothing checks that it was done.

What is written
~~~~~~~~~~~~~~~

Every table is built at every corner, written or not, and ``make timing`` puts all of them into build/lib/timing/uxmal_CORNER.lib, which says in its header that it holds cells left out of the written library and is never copied to lib/. ``make timing-write`` runs signoff's reference check on that library (``-D lib_dir=build/lib/timing``) and reads its models/reference.CORNER.csv, which compares our table entries with the kit's tables at the same points. A cell whose own median error of delays and slews is at most 10% at a corner is written there with its timing. A cell above it keeps its pins and function, carries ``dont_use : true`` so that Yosys never maps onto it, and stands in signoff/pending as ``missed:arc:CELL/*/CORNER`` with its median. The rule is the same for every cell at every corner, and since at least half of each written cell's entries lie within 10%, so do half of all the written entries, and signoff's reference check on the written library passes. The decision is committed as grids/timing_write.csv, and ``make timing`` writes with it, because a sample would compute other medians. signoff's reference and arcs checks judge what is written, and both fail when they miss.

The median is compared with 10% unrounded, as signoff's table gives it, and grids/timing_write.csv prints it with two decimals, or with as many more as it takes for the printed value to lie on the same side of 10 as the median itself: 10.004% is printed ``10.004`` and left out, where two decimals would print 10.00, which reads as written, and 9.996% is printed ``9.996`` and written. A median that is missing, not a number, not finite or below zero fails ``make timing-write``, and a row whose written column does not follow its printed median fails every step that reads the decision (``test_timing.py``).

Every output pin with timing groups carries ``max_capacitance``, the largest load of its own tables at that corner in the library's capacitive_load_unit (pF): the last index_2 entry of its cell_rise, cell_fall, rise_transition and fall_transition tables, and where these disagree the least of them, so that no table is read past its end. OpenSTA then reports a load past the tables (``report_check_types -max_capacitance -violators``) where it would otherwise extrapolate them without a word. ``test_liberty.py`` loads a written cell 2 fF past and 2 fF inside its limit. An output pin without timing groups, as of a cell left out at that corner, gets none, for it has no table to bound, and the loads of the noise groups do not enter it. A table without index_2, or with one that is not an ascending list of two or more numbers, fails the writer, and nothing is written. The refined grids keep the kit's last load, and the kit's own max_capacitance equals it at tt and ff, but lies well below it at ss (nand3_1 Y: 0.066843 pF against 0.230418 pF); we bound our tables only and do not copy that limit.

Since the decision is taken at each corner on its own, a cell may carry timing at one corner and none at another. OpenSTA, reading the three written libraries as corners of one analysis (``define_corners tt ss ff``, ``read_liberty -corner``), matches each cell's timing groups against the first library's, warns 1111 where one is missing, and times the cell at that corner with another corner's tables. Each corner is therefore timed in an analysis of its own, as the ring and the mapping do, and ``test_sta_corners.py`` keeps the three-corner reading as a listed miss (``missed:sta:multi_corner``) while the decisions differ.

CI builds the fixed sample of ci/sample.toml (``make timing-sample``): nand3_1 and clkinv_8 whole, every arc of each, and the ring oscillator's arcs of the other three cells (a221oi_1 A1, mux2i_2 A0, ebufn_4 A). With the driver waveform the full build costs about 60 CPU minutes (doc/results.rst, run 79) and the sample about 17 (run 82). A sampled cell is built whole so that its median against the kit is the full build's, and CI writes with the committed decision, so at each corner CI's library holds the timing of the sampled cells that the decision writes. A cell of which only some arcs were built goes into build/lib/timing/ and into the written library without timing and with ``dont_use``, and the library's header names it. ``make timing-sample`` then prints the sampled cells' medians against the kit's tables (``uxmal-drift timing-table --sample``). lib/ holds what CI writes (``make samples`` runs the sample), so that signoff's ``[[rebuilt]]`` compares like with like; ``make drift`` and ``make timing`` build every arc.

Noise groups
~~~~~~~~~~~~

The written library carries the VIVO tables of each single-stage pin of a written cell in the timing group whose related_pin is that pin: propagated_noise_height_high and propagated_noise_height_low under a propagation_lut_template of input_noise_width, input_noise_height and total_output_net_capacitance, and noise_immunity_high and noise_immunity_low under a noise_lut_template of input_noise_width and total_output_net_capacitance. The template variables are those of the Liberty User Guide (Version 2020.09, Modeling Noise, the propagation and noise lookup table templates), as quoted in the source of the liberty-db crate; the same quoted text gives the library time unit for both input_noise_width and input_noise_height, which we take for a slip where the height is concerned, and we write heights in the library voltage unit. We did not find text of the Liberty Reference Manual that says what high and low mean in these four groups. We follow the reading taken for the kit's propagated_noise_high and propagated_noise_low (VIVO tables against the kit): high and low name the level the signal rests at. noise_immunity_high is the immunity of the input resting high (our VH), noise_immunity_low that of the input resting low (VL), and propagated_noise_height_high the output noise of the output resting high, which an inverting pin gives from VL. This reading stands in signoff/pending (``unbuilt:vivo:liberty_noise_groups``) until a manual text confirms it.

Widths are written as the base of the input triangle, twice our width at half height, which is how the kit's ccsnoise widths read (run 16). Heights and noise immunity are in volts, loads in pF and widths in ns. A noise immunity recorded as "above 1.0 VDD" is written as VDD, a lower bound: the pin passes at every height of the grid, and the true immunity lies above it. An immunity below the grid's lowest height has no value to write and fails the build. A pin is single-stage where every point of both senses was judged on the cell's output; multi-stage pins (mux2i_2 S, ebufn_4 A and TE_B, sdfxtp_1) keep their tables in vivo.csv only. The noise groups of a cell left out of the written library are left out with it and named in its pending row. Where vivo.csv has no tables for a written cell (CI's VIVO sample holds nand3_1 and sdfxtp_1 only), the cell is written with its timing and no noise groups, and the header names it. OpenSTA reads the noise groups with no warning (``test_noise_groups.py::test_opensta_reads_the_noise_groups_with_no_warning``). The writer is checked on one entry built from the kit's plain netlist of nand3_1, not from our extraction: propagated_noise_height_high of A at tt (0.2 ns, 1.26 V, 8 fF) is read back as the Liberty gives it, a triangle of that base and height on A resting low, and agrees with ngspice's ``.meas`` on a deck of its own within 0.8% (0.2160 V against 0.2143 V, the larger excursion of Y either way, as the ROP is taken); the VH figure at the same point is 0.0752 V, and a base of 0.1 ns, the width at half height read as the base, gives 0.0999 V (``test_noise_groups.py::test_one_propagated_noise_entry_against_a_second_simulation``). These are the figures of that check only; the same entry built from the extracted cell's vivo.csv at tt is 0.1791 V (run 82); lib/ holds no noise groups, as nand3_1 is left out at every corner.

Mapping with Yosys
~~~~~~~~~~~~~~~~~~

``uxmal-drift map`` (the check of review T1) maps tests/cases/map_design.v, a design of our own with a NAND3, an AOI221, a MUX2I, an inverter, a scan flop and a three-state buffer, onto lib/uxmal_CORNER.lib at each corner with yosys/map.ys, and times the mapped netlist with OpenSTA (tcl/map_sta.tcl). It fails on a cell in the netlist that is not one of ours or is dont_use, on any warning of OpenSTA, and on any endpoint, an output port or a flop's D, that no path reaches: a cell mapped with no timing gives OpenSTA no warning, only no path. Four things in the script are not plain ``dfflibmap`` and ``abc``:

* dfflibmap maps a flop only where the Liberty's next_state is a pin, its negation or an enable form, and sdfxtp_1's is the scan mux ``(D&!SCE)|(SCD&SCE)``, so the design's flop goes to sdfxtp_1 with SCE and SCD low by yosys/map_flop.v.
* ABC's mappers stop without a buffer and a two-input gate, which our six cells lack (run 43). A buffer and a NAND2 that only ABC sees are added to a copy of our library in the run folder (ABC cannot merge a library without lookup-table templates into one with them), and are mapped back to a wire and to nand3_1 with C high. The NAND2 is offered only where the library allows nand3_1.
* The three-state buffer goes to ebufn_4 by yosys/map_tbuf.v, only where the library allows ebufn_4; elsewhere it stays unmapped and fails the check.
* Every ABC call names ``-exe yosys/abc_fresh.sh``, a wrapper that execs yosys-abc, and ``synth`` runs with ``-noabc`` and its ``abc`` step after it. Yosys 0.69 otherwise starts ``yosys-abc -s`` once and feeds it each script over a pipe through ABC's readline prompt; with TERM unset or dumb and a run folder of about 40 characters or more, readline scrolls the long command line, ABC prints its end marker and waits at its prompt, and Yosys waits on the pipe (design review H1). With the wrapper, Yosys runs ``yosys-abc -s -f SCRIPT`` afresh for each call. The netlists mapped with the old script under TERM=xterm and with this one are equal byte for byte, and the faults at ss and ff now carry ABC's own words (doc/results.rst, run 66).

Ring oscillator
---------------

The ring is the cells themselves: nand3_1 (A, with B and C high), a221oi_1 (A1), mux2i_2 (A0, S low), clkinv_8, nand3_1 (A) and ebufn_4 (A, TE_B low), five inversions, each stage driving the next through a wire of 2 fF to ground. The other side inputs of a221oi_1 and mux2i_2 are tied to the slowest state that our cell_rise table carries at most of its entries at that corner (timing.csv); where cell_fall carries another state at most of its entries, the rise's is tied and ``uxmal-drift ring`` names both. At every corner in run 53 that is A2 high, B1 high, B2 and C1 low for a221oi_1 (the fall's has B1 low) and A1 high for mux2i_2 (the fall's has A1 low).

``uxmal-drift ring`` (``make ring``, in the build and in ``make test``) runs decks/ring.sp on the extracted netlists of the five cells, with the same 2 fF on each stage's output. The ring starts when B of the first nand3_1 rises at 200 ps. The run is 40 ns in 40,000 steps of 1 ps, with the run's method and ngspice options, and the period is the mean of cycles 3 to 8 of the rising 50% crossings of the first stage's output, cycle k running from the k-th crossing to the next. A run with fewer than nine such crossings fails with the ring named and gives no period.

The prediction comes from OpenSTA (tcl/ring.tcl) with build/lib/timing/uxmal_CORNER.lib, the Liberty with every timing group, because the ring checks our tables on a whole path whether the write rule writes them or not. OpenSTA reads ring/ring_open.v, in which the port ``in`` drives stage 1, the last stage drives pin A of a seventh nand3_1, and the side inputs are ports held by ``set_case_analysis``, and ring/ring.spef. Both files are written by ``uxmal-drift ring-files``, and a test holds the committed ones equal to the generator's. Each stage net holds its 2 fF as a \*CAP on the driver pin and a \*RES of 1 mOhm to the load pin, since OpenSTA drops the capacitance of a net with no \*RES and gives no warning (review D1). The ring fails on any warning line of OpenSTA, on an unannotated or partly annotated driver in ``report_parasitic_annotation``, and on a stage net whose wire capacitance in ``report_net`` is not 2 fF.

Two laps are read as the arrivals at u7/A, which is no timing endpoint: lap_rise, launched by a rising edge at ``in`` and arriving as a fall, and lap_fall. A rising edge at stage 1 is the end of lap_fall, so the input's rise transition is the rise slew arriving at u7/A, and the fall transition the fall slew. Both start at 50 ps, and this is repeated a fixed three times. The period is the sum of the third pass's laps; ring.csv keeps each pass's input transitions and the slews that arrive at u7/A (input_slew and end_slew, pass=1 to 3), so that whether three passes settle can be read, and a pass's end slews are the next pass's input transitions. OpenSTA then writes the annotated delays with ``write_sdf -digits 6``, and a fresh OpenSTA reads the Verilog, the Liberty and that SDF alone, with the third pass's input transitions; the ring fails where a lap differs from the SPEF's by more than 0.1 ps (review D3).

The figure judged is ``ring.period_error_pct``, \|predicted - ngspice\| / ngspice in percent, at most 10 at tt, ss and ff. The signoff bench ``ring`` (``uxmal-drift bench ring``) runs the deck with ``$SIGNOFF_HEADER`` and OpenSTA again at the corner that signoff names and prints it; it is an accuracy gate and never stands in signoff/pending. Beside it, ring.csv gives two figures that gate nothing: the same ring predicted with the kit's own Liberty of the corner against the same ngspice period, and the share of our predicted period that OpenSTA adds by loading ebufn_4 Z's arc with Z's own driver-off capacitance, taken once more with Z's capacitances at zero (review D5). It also names the ring cells that the written library leaves out at that corner. A row of ring.csv is keyed by what it measures: a predicted period names the Liberty that OpenSTA read by its library name (uxmal_timing_CORNER, or the kit's), never by its path, which differs between trap and gear (build/lib/timing/ and build/lib/timing/gear/), so that the trap and gear rows of a corner meet and their difference is taken (design review C3; ``test_ring.py::test_the_trap_and_gear_ring_rows_of_a_corner_meet_and_give_their_difference``). No row key of any bench holds a path or a method's name (``test_keys.py``). The lap of two clkinv_8 stages into 5 fF, which OpenSTA gives from lib/uxmal_tt.lib, agrees with our own interpolation of the same tables to 0.1 ps, and the same sum with rise and fall swapped does not (``test_ring.py::test_one_lap_by_hand_against_opensta_and_a_swapped_edge_fails``).

Timed paths
-----------

The ring drives each stage with a single pin through 2 fF, so its edges are fast and it says little about a loaded path. ``uxmal-drift path`` (``make path``, and the signoff bench ``path``) times the fanout-of-4 chains of path.py of every cell that carries timing in the written library of the corner, nand3_1 and clkinv_8. nand3_1 has four chains: stage k takes its input on A, B and C in turn (``nand3_1``), or on one pin throughout (``nand3_1_A``, ``nand3_1_B`` and ``nand3_1_C``), with the other two inputs high. A chain in turn averages the pins, and its stages on A can be timed further off than the chain. clkinv_8 takes its input on A. Each stage net carries 2 fF of wire to ground and drives the next stage and three more pins of the same cell (A, B and C for every nand3_1 chain), and the last of 15 stages drives one more pin in place of a stage. The output of every receiver that is not a stage carries the middle point of the kit's load index of the cell at the corner (10.7335 fF for nand3_1 at ss). The chain input is the edge that the chained cell's pins declare at the corner (Driver waveform), the shape for every cell now, with a 20 to 80% time of 0.1224745 ns at every corner.

OpenSTA (tcl/path.tcl) reads the written library alone with the chain's Verilog, holds the side inputs high by ``set_case_analysis``, puts ``set_load`` on every stage net and receiver output, and reports the arrivals at the output of every stage from 9 to 15 for both input edges; any warning fails the run. The stages of a chain alternate between an output fall and an output rise, whose errors differ, so every length from 9 to 15 is judged, and paths end on both output edges. ngspice runs decks/path.sp on the extracted cells with the corner's models, or ``$SIGNOFF_HEADER`` under signoff, in one transient: the input rises, holds for twice OpenSTA's longest delay plus 2 ns, and falls. The stage outputs must have settled within 2% of VDD by the end of each window. The maximum time step is 4 ps, which moves the delays of the clkinv_8 chain at tt by 0.14 ps at most against 1 ps steps, in half the run time (run 76). Delays run from the input's 50% point to the stage output's.

The figure judged is ``path.worst_error_pct``, the largest \|OpenSTA - ngspice\| / ngspice in percent over the seven lengths, both input edges and every chain at the corner, at most 10 at tt, ss and ff (``[[spec]] path_delay`` in signoff/drift.toml). It is an accuracy gate and never stands in signoff/pending. A corner at which no chained cell carries timing fails. The delay of one stage of clkinv_8 that OpenSTA gives from lib/uxmal_tt.lib agrees with our own interpolation of cell_fall (a rising input) and cell_rise at the summed pin capacitance to 0.05 ps, and the other table does not (``test_path.py::test_one_stage_in_opensta_against_the_table_by_hand``); the one-stage delays that the bench reads from ngspice's waveforms agree with ngspice's own ``.meas`` on the same run within 0.2 ps (``::test_one_stage_in_ngspice_against_its_own_meas``).

Baseline comparison
-------------------

Every build is compared with a stored baseline of numbers, row by row, and the report says per pin what moved (design review R2, D2 and T3).

**Methods.** ``make lib`` builds the pin capacitance of every cell with trap and gear in one pool of jobs; ``uxmal-drift vivo``, ``firststage``, ``timing`` and ``ring`` take ``--method trap gear`` and build the two halves one after the other, printing each half's wall time. The written library (build/lib/uxmal_CORNER.lib and its timing) is made from the trap build only; gear's timing tables go to build/lib/timing/gear/, which only the ring of the gear half reads, so that its OpenSTA period and its ngspice period both come from gear. ``make drift`` builds the whole matrix, three corners and both methods, and ends with the comparison. CI builds the pin capacitance of every cell at tt, ss and ff with both methods and the rest of its sample (ci/sample.toml) with trap.

**Scope.** Each build command writes what it was asked to build into build/results/scope.csv, one entry for each bench, corner, method and cell, before its jobs run; a timing build of some arcs of a cell names those related pins. A job that then fails leaves its cell in the scope with no rows, so its rows are reported missing, never out of scope. ``uxmal-drift pincap --cells CELL`` keeps the other cells' rows in pincap.csv, as ``vivo`` already did, so that one cell can be built again alone, and their scope entries with them; the first-stage, timing and ring builds write their results afresh, and their scope entries at that corner and method are replaced whole.

**Rows kept.** The baseline keeps, by bench, never bulk tables: every pincap row; of the VIVO tables, rop_at_rip_limit, noise immunity and the noise check; of the first-stage models, the quiet levels, the node's own capacitance and the Miller capacitance with the input at its quiet rail; every delay and slew at the kit's own index points, which every refined grid holds (the index is read from the kit's Liberty of the corner); the ring's ngspice and predicted periods; and, as the bench ``write``, each whole cell's median error against the kit's tables and the state the write rule gives it at that median (written.csv of each corner and method, from the build's own timing rows; the written library itself still follows grids/timing_write.csv). A side state that each build chooses afresh, the worst state of a Liberty capacitance or the slowest of a delay or slew, stays out of the row's key, so that a near tie that flips is compared by value; the Liberty capacitance's state is kept as a recorded row, liberty_state. The store is baseline/CORNER-METHOD/BENCH.csv.gz, each file the results' long format (cell, pin, quantity, edge or sense, conditions, value, unit) with the bench, corner and method in its path, compressed with gzip and no time stamp, so that the same rows give the same bytes. The plain CSV of the whole matrix would take several megabytes, over the 2 MB that the plan allows; doc/results.rst gives the sizes. ``make baseline`` writes it from the results of the last ``make drift``. Before a build command runs its jobs, it takes their rows out of the bench's results (out of pincap.csv and vivo.csv, which keep the other cells, or the whole file of the other benches), and the bench's failed-job file lists each job as unfinished until the bench writes its outcome. The files are pincap_failed.csv, vivo_failed.csv, firststage_failed.csv, timing_failed.csv, which also stands for the write rule's rows, and ring_failed.csv. A job that fails, or a build that stops, therefore leaves its rows missing. Before this, a failed ring job left the ring.csv of an earlier build in place, and the comparison read it as steady. ``make baseline`` refuses a build whose scope is not the whole matrix, whose failed-job files are absent or list a failed or unfinished job, or in which a job of the scope left no rows, and it names the job (a VIVO table left out because its committed grid misses is not a failure). ``uxmal-drift baseline --bench ring`` (one or more bench names) rewrites only baseline/CORNER-METHOD/ring.csv.gz. It needs that bench's whole matrix, every corner and method, in the scope under the same rules, and leaves every other file of baseline/ as it is, byte for byte, so that one bench can be taken again without rebuilding the others.

**Comparison.** A row is keyed by bench, corner, method, cell, pin, quantity, edge or sense, and conditions, and has moved when its change exceeds the threshold of its quantity, taken on the baseline's value:

======================================== ================================================
Quantity                                 Threshold
======================================== ================================================
capacitance                              1% or 0.01 fF, whichever is larger
VIVO ROP                                 2% or 2 mV
noise immunity                           0.01 VDD, and any change between a number and
                                         a recorded state such as "above 1.0 VDD"
delay and slew                           1% or 0.5 ps
ring period                              1%
first-stage quiet level, clamp level     2 mV
kit median of a cell (write rule)        1 percentage point
noise check, written state of a cell     any change
======================================== ================================================

The capacitances are the pin's total, static, Miller, settled and Liberty values and the first-stage node and Miller capacitances. Because a cell's written state moves on any change, a cell whose kit median crosses 10% shows as drift even where none of its timing rows moves past its threshold (review T3). The clamp level is the DC level of a first-stage output with the pin at a rail, the same quantity as the first-stage quiet level, so it takes the same threshold. Every clamp level of the committed baseline lies within 0.1 uV of a rail. Four quantities are kept but only recorded, never judged: the side state a Liberty capacitance took (liberty_state), whose value is judged as liberty; the clamp current, which the pin-capacitance bench itself fails above 1 nA; and the settled gaps of the output-free and static runs, which it fails above 0.5%. They stand on one list in the code, each with its reason. A quantity with neither a threshold nor a place on that list stops the comparison with its bench and name, so a quantity that a bench starts to write must be given one or the other before the baseline keeps it. Until this was checked, every first-stage row was recorded, because the threshold table named capacitances that the first-stage bench never writes (tests ``test_baseline.py::test_every_quantity_a_bench_writes_is_judged_recorded_or_left_out``, ``::test_every_quantity_of_the_committed_baseline_is_judged_or_recorded``). A baseline row outside the build's scope is "not compared", and the report names the bench, cell, corner and method it lacks; inside the scope, a baseline row the build lacks is "missing" and a build row the baseline lacks "extra", each an error of its own and never drift (review R2). A results file that the scope names but the build did not write counts as missing too. The largest move over its threshold is reported per pin, corner and method, and the largest difference between the trap and gear rows of the same bench, corner and conditions of this build per pin.

**Report.** ``uxmal-drift compare`` (``make compare``, the last step of ``make drift`` and of ``make test``) writes build/report/drift.md (per pin every row that moved, with old and new value, change, corner and method; the missing and extra rows with their reason; one line of steady pins; the not-compared rows counted by bench, corner and method with the reason; the trap-gear differences), drift.json with the same content, and drift.png, the largest move over its threshold of each pin, one series per corner and method on a log scale. It prints each moved pin with its largest move, the largest move of each cell with whether it is over ten times its threshold, the missing and extra rows, the steady pins and the report's paths, and exits 1 when a row moved or is missing or extra.

**Sign-off.** The bench ``drift`` (``uxmal-drift bench drift``) compares every corner and both methods in one run (its ``[[bench]]`` says ``no_corners``, since it simulates nothing; ``--corner`` narrows it), and prints ``drift.pins_moved``, the count of pins with any moved row. It exits 0 whenever it could compare, so that a moved pin fails the row pin_drift and is not taken for a crash (review D2), and non-zero on a missing or extra row, a file it cannot read, or a build that lacks the pin capacitance of a cell with either method at a corner it compares.

**The planted fault.** tests/faults/double_length.py, a deliberate test bug, doubles the length of the PMOS of nand3_1 whose gate is A, found by gate and type, in the copy's extracted netlist after LVS has passed. Two ``[[fault]]`` entries of signoff/drift.toml damage the copy and build the pin capacitance of nand3_1 again at every corner with both methods: double_length must fail spec:pin_drift, and double_length_largest runs ``uxmal-drift compare``, which must fail and print that A's static part is the largest move in nand3_1 and over ten times its threshold.

**Extraction order.** Magic writes the coupling capacitors of a cell in the order of its hash tables, which changes from run to run, and ngspice's results then change in their last digits. The extraction step sorts them by their nodes and value and renames them in that order, so that two builds give the same numbers bit for bit (``test_drift.py::test_two_builds_of_nand3_1_at_tt_are_equal_bit_for_bit``).

**ngspice options.** ``uxmal-drift --spice-options "reltol=1e-4"`` adds name=value options to the .option line of every deck of the command, the ring's and those of the signoff benches included, the everyday case of an option change; doc/results.rst shows one. The command checks the words once and passes them down to each bench as an argument, never through the environment, so that nothing in the process keeps them after the call (design review C4). Without options the .option line of every deck is what it was before (``test_spice_options.py``). The first deck of each of 15 bench commands, rendered with no options before and after this change, differs only in the include lines that name the netlists of the build folder it was rendered in (doc/results.rst, run 73).

Tool runs
---------

Every run of ngspice, Magic, netgen, OpenSTA and Yosys that the build, the bench commands and the tests start goes through ``tools.run``. It closes the tool's standard input, starts it in a process group of its own, and writes its output to the run's log. Each tool has one wall-clock guard in ``tools.GUARD_SECONDS``, far above its normal time: 4 h for ngspice, whose longest runs hold a cell's whole VIVO table or all its kit points in one process (sdfxtp_1's propagated noise at ss took 48 minutes of run 65, first in one process; doc/results.rst), 30 minutes for Magic and netgen, whose runs take seconds a cell, and 10 minutes for OpenSTA and Yosys, whose runs take seconds. A run that reaches its guard is stopped with its whole process group, yosys-abc included, its log gets the partial output and a last line that says so, and the job fails with the tool, the job and the log named; an interrupt stops the group the same way. A tool that is not on PATH or has no guard fails its job. The guard only stops runs; it sets no option of any tool and changes no measured number (``tests/test_tools.py``, with a stand-in tool that never exits for each of the five).

ngspice takes its OpenMP thread count from its own variable ``num_threads``, not from OMP_NUM_THREADS, and runs two threads where a deck does not set it. Every bench deck sets it to 1 in its control part; ``spice.run`` also writes a ``.spiceinit`` with ``set num_threads=1`` into each run folder, which ngspice reads before the deck, so that a deck of a test, which may have no control part, runs one thread too. Two ngspice processes of two threads each on two cores spin against each other: a test whose own deck has no control part took 517 s in a pytest run of two workers on two cores, while the other worker ran a copy of the same test, against 17 s alone (doc/results.rst, run 69). A run folder that holds another ``.spiceinit`` fails its run (``test_spice.py::test_a_deck_without_its_own_thread_count_runs_one_thread``, ``::test_a_run_folder_with_another_spiceinit_fails``).

Rules for parts not built yet
-----------------------------

These rules come from the second review of the plan and hold when the parts are built:

* CI runs every corner with both methods, and the drift bench fails when a corner-method pair is absent. Built for the pin capacitance (Baseline comparison, above); the VIVO, first-stage, timing and ring samples run with trap only in CI, as issue 19 sets, so a gear-only change to them shows in ``make drift`` and not in CI. Each bench's transient window is costed by cell and shortened until the whole run fits CI's time.
