from pathlib import Path

import pytest

from uxmal_drift import DriftError, cells, driver, spice, timing, waveform
from uxmal_drift.kit import Kit

NAND3 = "sky130_fd_sc_hd__nand3_1"
THRESHOLDS = cells.default_thresholds()


def cell_view(name, tmp_path, corner="tt"):
    return cells.setup(Kit(), name, corner, "trap", Kit().cell_netlist, tmp_path)


# Arcs

def test_arcs_of_the_cells(tmp_path):
    def groups(name):
        return {(arc.pin, arc.sense): [dict(state) for state in arc.states]
                for arc in timing.arcs(cell_view(name, tmp_path))}

    # S inverts A1 with A0 low and follows A0 with A1 low, as the kit writes it
    mux = groups("sky130_fd_sc_hd__mux2i_2")
    assert mux[("S", "negative_unate")] == [{"A0": 0, "A1": 1}]
    assert mux[("S", "positive_unate")] == [{"A0": 1, "A1": 0}]
    assert len(mux) == 4

    assert groups("sky130_fd_sc_hd__ebufn_4") == {("A", "positive_unate"): [{"TE_B": 0}]}
    assert len(groups("sky130_fd_sc_hd__a221oi_1")[("C1", "negative_unate")]) == 9
    assert groups("sky130_fd_sc_hd__sdfxtp_1") == {}


# Slowest state

def test_slowest_state_in_both_orders():
    first, second = (("B", 0),), (("B", 1),)
    assert timing.slowest({first: (2e-10, 1e-10), second: (3e-10, 5e-11)}) == (second, 3e-10, 5e-11)
    assert timing.slowest({first: (3e-10, 1e-10), second: (2e-10, 5e-11)}) == (first, 3e-10, 1e-10)
    assert timing.slowest({second: (2e-10, 5e-11), first: (2e-10, 1e-10)}) == (first, 2e-10, 1e-10)
    with pytest.raises(DriftError, match="no side state"):
        timing.slowest({})


# Edge figures

def falling_output(settled=0.0, resting=1.8):
    # input 0 to 1.8 V from 1 to 2 ns; output from `resting` at 1.6 ns down to 0 at 2.6 ns,
    # then towards `settled` by 5 ns
    times = [0.0, 1e-9, 1.6e-9, 2e-9, 2.6e-9, 5e-9]
    inputs = [0.0, 0.0, 1.08, 1.8, 1.8, 1.8]
    outputs = [resting, resting, resting, 1.8 * 0.6, 0.0, settled]
    return times, inputs, outputs


def test_edge_figures_by_hand():
    times, inputs, outputs = falling_output()
    delay, transition = timing.edge_figures(times, inputs, outputs, 1.8, THRESHOLDS, "rise", "fall", 1e-9, 5e-9)
    # input at 0.9 V at 1.5 ns, output at 0.9 V at 2.1 ns, at 1.44 V at 1.8 ns and 0.36 V at 2.4 ns
    assert delay == pytest.approx(0.6e-9, rel=1e-9)
    assert transition == pytest.approx(0.6e-9, rel=1e-9)

    derated = dict(THRESHOLDS, slew_derate=0.5)
    _, transition = timing.edge_figures(times, inputs, outputs, 1.8, derated, "rise", "fall", 1e-9, 5e-9)
    assert transition == pytest.approx(1.2e-9, rel=1e-9)


def test_edge_figures_of_the_wrong_sense_fail():
    times, inputs, outputs = falling_output()
    with pytest.raises(DriftError, match="not at 0 V"):
        timing.edge_figures(times, inputs, outputs, 1.8, THRESHOLDS, "rise", "rise", 1e-9, 5e-9)


@pytest.mark.parametrize("settled, passes", [(0.035, True), (0.037, False)])
def test_settling_just_inside_and_just_past_its_limit(settled, passes):
    # 2% of 1.8 V is 36 mV
    times, inputs, outputs = falling_output(settled=settled)
    arguments = (times, inputs, outputs, 1.8, THRESHOLDS, "rise", "fall", 1e-9, 5e-9)
    if passes:
        timing.edge_figures(*arguments)
    else:
        with pytest.raises(timing.NotSettled, match="within 2% of VDD"):
            timing.edge_figures(*arguments)


@pytest.mark.parametrize("resting, passes", [(1.8 - 0.179, True), (1.8 - 0.181, False)])
def test_resting_level_just_inside_and_just_past_its_limit(resting, passes):
    times, inputs, outputs = falling_output(resting=resting)
    arguments = (times, inputs, outputs, 1.8, THRESHOLDS, "rise", "fall", 1e-9, 5e-9)
    if passes:
        timing.edge_figures(*arguments)
    else:
        with pytest.raises(DriftError, match="not at 1.8 V"):
            timing.edge_figures(*arguments)


def test_an_input_that_never_crosses_fails():
    times, _, outputs = falling_output()
    with pytest.raises(DriftError, match="no input rise crossing at 50% of VDD"):
        timing.edge_figures(times, [0.0] * len(times), outputs, 1.8, THRESHOLDS, "rise", "fall", 1e-9, 5e-9)


# Against a second simulation

SECOND_DECK = """* {cell} A to Y by .meas
.lib "{models}" {corner}
.include "{netlist}"
.temp {temp}
.option method=trap
vvdd vdd 0 {vdd}
vin in 0 pwl(0 0 {edges})
x1 {ports} {cell}
cl y 0 {load}
.tran 0.1p {stop} 0 0.1p
.meas tran fall_delay trig v(in) val={half} rise=1 targ v(y) val={half} fall=1
.meas tran fall_slew trig v(y) val={upper} fall=1 targ v(y) val={lower} fall=1
.meas tran rise_delay trig v(in) val={half} fall=1 targ v(y) val={half} rise=1
.meas tran rise_slew trig v(y) val={lower} rise=1 targ v(y) val={upper} rise=1
.end
"""


@pytest.mark.parametrize("cell, corner, vdd, temp, ports, slew, load, ramp", [
    (NAND3, "tt", 1.8, 25, "in vdd vdd 0 0 vdd vdd y", 0.122474e-9, 8.55846e-15, False),
    # the same point with nand3_1 at tt put on driver.RAMP_CELLS, which lists no cell now
    (NAND3, "tt", 1.8, 25, "in vdd vdd 0 0 vdd vdd y", 0.122474e-9, 8.55846e-15, True),
    # an output edge of 16 ps, which 10 ps time steps put at 19.55 ps
    ("sky130_fd_sc_hd__clkinv_8", "ff", 1.95, -40, "in 0 0 vdd vdd y", 0.0531329e-9, 0.5e-15, False),
])
def test_one_point_against_ngspice_measures(monkeypatch, tmp_path, cell, corner, vdd, temp, ports, slew, load, ramp):
    if ramp:
        monkeypatch.setattr(driver, "RAMP_CELLS", frozenset({(cell, corner)}))
    view = cell_view(cell, tmp_path, corner)
    (arc,) = [arc for arc in timing.arcs(view) if arc.pin == "A"]
    point = timing.Point(slew, load)
    figures, _ = timing.run_state(view, arc, arc.states[0], [point], tmp_path / "bench")

    # the cell's driver waveform at the corner (the straight ramp where RAMP_CELLS lists it, else
    # the shape), whose 20% and 80% points lie one slew apart; 0.1 ps steps
    shape = view.shape
    assert shape is (driver.RAMP if ramp else driver.SHAPE)
    unit = slew / (driver.time_at(shape, 0.8) - driver.time_at(shape, 0.2))
    edge = shape[-1][0] * unit
    window = timing.first_window(point)
    fall_start = 100e-12 + edge + window
    points = [(100e-12 + time * unit, share * vdd) for time, share in shape]
    points += [(fall_start + time * unit, (1 - share) * vdd) for time, share in shape]
    deck = SECOND_DECK.format(cell=cell, models=Kit().models, corner=corner, netlist=Kit().cell_netlist, temp=temp,
                              vdd=vdd, ports=ports, load=load, edges=" ".join(f"{a:.9g} {b:.9g}" for a, b in points),
                              stop=fall_start + edge + window, half=0.5 * vdd, lower=0.2 * vdd, upper=0.8 * vdd)
    output = spice.run(deck, tmp_path / "meas", name="meas")
    measured = spice.parse_values(output, ["fall_delay", "fall_slew", "rise_delay", "rise_slew"])

    assert figures[point]["fall"][0] == pytest.approx(measured["fall_delay"], rel=2e-3, abs=0)
    assert figures[point]["fall"][1] == pytest.approx(measured["fall_slew"], rel=2e-3, abs=0)
    assert figures[point]["rise"][0] == pytest.approx(measured["rise_delay"], rel=2e-3, abs=0)
    assert figures[point]["rise"][1] == pytest.approx(measured["rise_slew"], rel=2e-3, abs=0)


# Failures

def test_a_failed_arc_writes_nothing_and_the_others_are_written(monkeypatch, tmp_path):
    cell = cell_view(NAND3, tmp_path)
    point = timing.Point(1e-11, 5e-16)

    def fake(cell, arc, state, points, run_dir, name="delay"):
        if arc.pin == "B":
            raise DriftError(f"{arc.label()}: no output fall crossing at 50% of VDD")
        return {item: {"rise": (2e-11, 1e-11), "fall": (3e-11, 1e-11)} for item in points}, \
            {"points": len(points), "transients": len(points), "seconds": 0.0}

    monkeypatch.setattr(timing, "run_state", fake)
    build = timing.build_cell(cell, {(pin, "negative_unate"): [point] for pin in "ABC"}, tmp_path)
    assert list(build.failures) == [("B", "negative_unate")]
    assert "nand3_1 B to Y" in build.failures["B", "negative_unate"]
    assert {row["conditions"].split(";")[0] for row in build.rows} == {"related_pin=A", "related_pin=C"}
    assert len(build.rows) == 8


def test_an_unwritten_output_fails_with_the_arc_named(monkeypatch, tmp_path):
    cell = cell_view(NAND3, tmp_path)
    (arc,) = [arc for arc in timing.arcs(cell) if arc.pin == "C"]

    monkeypatch.setattr(timing.spice, "run", lambda deck, folder, name: spice.Output("", 0.0, Path(folder) / "x.log"))
    monkeypatch.setattr(timing.waveform, "read_wrdata", lambda path: {"time": [0.0, 1e-9], "in": [0.0, 1.8]})
    with pytest.raises(DriftError, match=r"nand3_1 C to Y \(negative_unate\) state A1B1 .*d_y not written"):
        timing.run_state(cell, arc, arc.states[0], [timing.Point(1e-11, 5e-16)], tmp_path)


def test_a_garbled_waveform_fails(tmp_path):
    path = tmp_path / "delay_0.dat"
    path.write_text("time v(in) v(d_y)\n0 0 1.8\n1e-9 0.9 garbled\n")
    with pytest.raises(DriftError):
        waveform.read_wrdata(path)


def test_rows_carry_each_edge_under_its_own_name(monkeypatch, tmp_path):
    cell = cell_view("sky130_fd_sc_hd__clkinv_8", tmp_path)

    def fake(cell, arc, state, points, run_dir, name="delay"):
        return {item: {"rise": (2e-11, 4e-11), "fall": (3e-11, 5e-11)} for item in points}, \
            {"points": len(points), "transients": len(points), "seconds": 0.0}

    monkeypatch.setattr(timing, "run_state", fake)
    build = timing.build_cell(cell, {("A", "negative_unate"): [timing.Point(1e-11, 5e-16)]}, tmp_path)
    values = {(row["quantity"], row["edge"]): float(row["value"]) for row in build.rows}
    assert values == {("cell_rise", "rise"): 0.02, ("rise_transition", "rise"): 0.04,
                      ("cell_fall", "fall"): 0.03, ("fall_transition", "fall"): 0.05}
    assert {row["unit"] for row in build.rows} == {"ns"}


# Against the kit

def kit_group(when=None):
    return {"pin": "Y", "related_pin": "A", "timing_sense": "negative_unate", "when": when,
            "tables": {"cell_rise": ([0.01, 0.1], [0.001, 0.01], [[0.02, 0.05], [0.04, 0.09]])}}


def our_row(slew, load, value):
    return {"cell": NAND3, "pin": "Y", "quantity": "cell_rise", "edge": "rise", "unit": "ns", "value": str(value),
            "conditions": f"related_pin=A;timing_sense=negative_unate;state=B1C1;slew_ns={slew};load_pf={load}"}


def test_kit_errors_take_the_entry_at_the_same_point():
    ((_, kit, error),) = timing.kit_errors([our_row(0.1, 0.001, 0.044)], [kit_group()])
    assert kit == 0.04 and error == pytest.approx(10.0)
    ((_, kit, error),) = timing.kit_errors([our_row(0.01, 0.01, 0.045)], [kit_group()])
    assert kit == 0.05 and error == pytest.approx(-10.0)


def test_kit_errors_interpolate_the_kit_off_its_index():
    # a quarter of the way in transition and half in load, on corners 0.02, 0.05, 0.04 and 0.09:
    # 0.75 (0.02 + 0.05) / 2 + 0.25 (0.04 + 0.09) / 2 = 0.04250
    ((_, kit, _),) = timing.kit_errors([our_row(0.0325, 0.0055, 0.0425)], [kit_group()])
    assert kit == pytest.approx(0.0425)


@pytest.mark.parametrize("row, groups, message", [
    (our_row(0.2, 0.001, 0.03), [kit_group()], "the kit's table does not reach it"),
    (our_row(0.1, 0.001, 0.03), [], "the kit has 0 such timing groups"),
    (our_row(0.1, 0.001, 0.03), [kit_group(when="B&C")], "the kit has 0 such timing groups"),
])
def test_kit_errors_without_a_matching_entry_fail(row, groups, message):
    with pytest.raises(DriftError, match=message):
        timing.kit_errors([row], groups)


def test_median_error_keeps_the_sign_of_the_signed_median():
    assert timing.median_error([-10.0, 2.0, 3.0]) == 3.0
    assert timing.median_error([10.0, -2.0, -3.0]) == -3.0
    with pytest.raises(DriftError, match="no error"):
        timing.median_error([])


def test_kit_tables_of_nand3_and_ebufn4():
    from uxmal_drift import liberty

    groups = liberty.read_timing(Kit().liberty("tt"), NAND3)
    assert [(group["related_pin"], group["timing_sense"]) for group in groups] == [
        ("A", "negative_unate"), ("B", "negative_unate"), ("C", "negative_unate")]
    slews, loads, values = groups[0]["tables"]["cell_fall"]
    assert (len(slews), len(loads), len(values), len(values[0])) == (7, 7, 7, 7)
    # the enable arcs of Z are three_state_enable and _disable groups, not read
    groups = liberty.read_timing(Kit().liberty("tt"), "sky130_fd_sc_hd__ebufn_4")
    assert [group["related_pin"] for group in groups] == ["A"]


LIBRARY = """library (nokit) {
  cell (cell_one) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (table) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.02, 0.05", %s);
        }
      }
    }
  }
}
"""


@pytest.mark.parametrize("second_row, message", [('"0.04"', "is not 2 by 2"), ('"0.04, x"', "not a number")])
def test_a_garbled_kit_table_fails(tmp_path, second_row, message):
    from uxmal_drift import liberty

    path = tmp_path / "nokit.lib"
    path.write_text(LIBRARY % second_row)
    with pytest.raises(DriftError, match=message):
        liberty.read_timing(path, "cell_one")


def test_timing_table_prints_the_signed_median_of_a_cell(monkeypatch, tmp_path, capsys):
    from uxmal_drift import cli, liberty, results

    (group, *_) = liberty.read_timing(Kit().liberty("tt"), NAND3)
    slews, loads, values = group["tables"]["cell_rise"]
    rows = [our_row(slews[0], loads[0], values[0][0] * 1.1), our_row(slews[1], loads[2], values[1][2] * 0.97),
            our_row(slews[6], loads[6], values[6][6] * 1.05)]
    monkeypatch.chdir(tmp_path)
    results.write_csv(Path("build/results/tt-trap/timing.csv"), timing.FIELDS, rows)
    cli.print_timing_table(Kit(), ["tt"], "trap", rst=False)
    lines = capsys.readouterr().out.splitlines()
    # errors +10, -3 and +5: the median magnitude is 5, and the median signed error positive
    assert lines[1].split()[:5] == ["nand3_1", "tt", "3", "+5.0", "+5.0"]
    assert lines[2].split()[:5] == ["all", "tt", "3", "+5.0", "+5.0"]


# Refinement

def fake_run(delay, calls=None):
    """run(points) of a made-up arc whose four quantities are all delay(slew, load)."""
    def run(points):
        if calls is not None:
            calls.append(len(points))
        return {point: dict.fromkeys(timing.QUANTITY_NAMES, delay(point.slew, point.load)) for point in points}
    return run


NS, PF = 1e-9, 1e-12


def test_a_table_linear_in_both_axes_fits_at_once():
    slews, loads, worst, count = timing.refine_arc(fake_run(lambda s, c: 2 * s + 3e3 * c),
                                                   [0.01 * NS, 0.1 * NS, 1 * NS], [1 * PF, 4 * PF])
    assert (slews, loads) == ([0.01 * NS, 0.1 * NS, 1 * NS], [1 * PF, 4 * PF])
    assert worst < 1e-6 and count == 6 + 4 + 3 + 2  # the grid, slew and load midpoints, centres


def test_refinement_splits_the_slew_axis_where_the_table_bends():
    # quadratic in slew: the midpoint of 0 to 1 ns misses by 0.25 ns, and a halving cuts it by 4
    run = fake_run(lambda s, c: s * s / NS + c * 1e3)
    slews, loads, worst, _ = timing.refine_arc(run, [0.0, 1 * NS], [1 * PF, 2 * PF], halvings=5)
    assert loads == [1 * PF, 2 * PF]
    assert len(slews) > 2 and worst <= 1


def test_a_bump_inside_a_cell_splits_both_axes():
    # zero on every grid line, so only the centre of the middle cell sees it
    def bump(s, c):
        x, y = s / NS, c / PF
        inside = 1 < x < 2 and 1 < y < 2
        return 1e-10 * (1 + (100 * (x - 1) * (2 - x) * (y - 1) * (2 - y) if inside else 0))
    axes = [0.0, 1 * NS, 2 * NS, 3 * NS], [0.0, 1 * PF, 2 * PF, 3 * PF]
    slews, loads, _, _ = timing.refine_arc(fake_run(bump), *axes, halvings=1)
    assert slews == [0.0, 1 * NS, 1.5 * NS, 2 * NS, 3 * NS]
    assert loads == [0.0, 1 * PF, 1.5 * PF, 2 * PF, 3 * PF]


def test_refinement_stops_after_its_halvings():
    # a step never fits a straight line
    calls = []
    slews, _, worst, _ = timing.refine_arc(fake_run(lambda s, c: 1e-10 if s > 0.3 * NS else 0.0, calls),
                                           [0.0, 1 * NS], [1 * PF, 2 * PF], halvings=2)
    assert worst > 1 and len(slews) == 2 + 2
    # the grid and three check passes; every new grid point was a check already run
    assert len(calls) == 4


@pytest.mark.parametrize("offset, misses", [(1.9e-12, False), (2.1e-12, True)])
def test_two_picoseconds_just_inside_and_just_past(offset, misses):
    # 5% of 10 ps is 0.5 ps, so 2 ps is the bound
    slews, loads = [0.0, 1 * NS], [1 * PF, 2 * PF]
    values = {timing.Point(s, c): dict.fromkeys(timing.QUANTITY_NAMES, 10e-12) for s in slews for c in loads}
    direct = {point: dict.fromkeys(timing.QUANTITY_NAMES, 10e-12 + offset) for point, _ in timing.checks(slews, loads)}
    worst, split = timing.worst_misses(slews, loads, values, direct)
    assert (worst > 1) == misses and bool(split) == misses


def test_timing_grids_round_trip_and_garbled_files_fail(tmp_path):
    arc = timing.Arc(NAND3, "A", "Y", "negative_unate", ((("B", 1), ("C", 1)),))
    path = tmp_path / "timing.csv"
    timing.write_grids(path, [timing.grid_row("tt", arc, [0.01 * NS, 0.1 * NS], [1 * PF, 2 * PF], 0.5, 12)])
    grid = timing.read_grids(path)["tt", NAND3, "A", "negative_unate"]
    assert grid["slews"] == pytest.approx([0.01 * NS, 0.1 * NS]) and grid["status"] == "fits"

    text = path.read_text()
    path.write_text(text.replace("0.5000,fits", "1.5000,fits"))
    with pytest.raises(DriftError, match="does not follow worst_ratio"):
        timing.read_grids(path)
    path.write_text(text.replace("0.01 0.1", "0.1 0.01"))
    with pytest.raises(DriftError, match="not ascending"):
        timing.read_grids(path)
    with pytest.raises(DriftError, match="not found"):
        timing.read_grids(tmp_path / "none.csv")


# The write rule

def reference_file(path, rows):
    path.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n" +
                    "".join(f"{cell},A-Y,combinational,cell_rise,0 0,{own},{kit}\n" for cell, own, kit in rows))
    return path


def test_reference_medians_by_cell(tmp_path):
    path = reference_file(tmp_path / "reference.tt.csv",
                          [("one", 110, 100), ("one", 95, 100), ("one", 130, 100), ("two", 50, 100)])
    assert timing.reference_medians(path) == {"one": pytest.approx(10.0), "two": pytest.approx(50.0)}


@pytest.mark.parametrize("rows, message", [([("one", "x", 100)], "not a number"), ([("one", 5, 0)], "no relative error"),
                                           ([], "no entry")])
def test_a_garbled_reference_table_fails(tmp_path, rows, message):
    with pytest.raises(DriftError, match=message):
        timing.reference_medians(reference_file(tmp_path / "reference.tt.csv", rows))


def test_a_missing_reference_table_fails(tmp_path):
    with pytest.raises(DriftError, match="not found"):
        timing.reference_medians(tmp_path / "reference.tt.csv")


def test_the_write_rule_just_inside_and_just_past_ten_percent(tmp_path):
    rows = timing.decide("ss", {"inside": 10.0, "past": 10.01, "missing": 4.0}, missing_grids={"missing"})
    assert [(row["cell"], row["written"]) for row in rows] == [("inside", "yes"), ("missing", "no"), ("past", "no")]
    path = timing.write_decision(tmp_path / "timing_write.csv", rows)
    assert timing.read_decision(path) == {("inside", "ss"): (10.0, True), ("missing", "ss"): (4.0, False),
                                          ("past", "ss"): (10.01, False)}

    path.write_text(path.read_text().replace("10.01,fits,no", "10.01,fits,yes"))
    with pytest.raises(DriftError, match="does not follow the median"):
        timing.read_decision(path)
    with pytest.raises(DriftError, match="not found"):
        timing.read_decision(tmp_path / "none.csv")


def test_the_write_rule_compares_the_unrounded_median_and_prints_its_side_of_ten():
    # 10.004 rounds to 10.00, which is at most 10: the rule compares the median itself, and the
    # printed value carries the digits that show it over; 9.996 rounds to 10.00 the other way
    rows = timing.decide("tt", {"past": 10.004, "inside": 9.996, "at": 10.0, "far": 36.014})
    assert {row["cell"]: (row["median_pct"], row["written"]) for row in rows} == {
        "past": ("10.004", "no"), "inside": ("9.996", "yes"), "at": ("10.00", "yes"), "far": ("36.01", "no")}
    assert timing.median_text(10.0000001) == "10.0000001"
    assert timing.median_text(9.9999999) == "9.9999999"


def test_the_printed_median_reads_back_to_the_same_decision(tmp_path):
    rows = timing.decide("tt", {"past": 10.004, "inside": 9.996})
    path = timing.write_decision(tmp_path / "timing_write.csv", rows)
    assert "past,tt,10.004,fits,no" in path.read_text()
    assert timing.read_decision(path) == {("inside", "tt"): (9.996, True), ("past", "tt"): (10.004, False)}
    # the two-decimal text of before, 10.00 with no, does not follow the rule and fails
    path.write_text(path.read_text().replace("10.004,fits,no", "10.00,fits,no"))
    with pytest.raises(DriftError, match="does not follow the median of 10.00%"):
        timing.read_decision(path)


@pytest.mark.parametrize("median", [None, float("nan"), float("inf"), -1.0, "9.5", True])
def test_a_garbled_or_missing_median_fails_the_write_rule(median):
    with pytest.raises(DriftError, match="median of one at tt is not a percentage"):
        timing.decide("tt", {"one": median})


@pytest.mark.parametrize("text, message", [("", "median_pct is not a number"), ("ten", "median_pct is not a number"),
                                           ("nan", "not a percentage"), ("inf", "not a percentage"),
                                           ("-1.00", "not a percentage")])
def test_a_garbled_or_missing_median_in_the_decision_fails(tmp_path, text, message):
    path = timing.write_decision(tmp_path / "timing_write.csv", timing.decide("tt", {"one": 20.0}))
    path.write_text(path.read_text().replace("20.00,fits,no", f"{text},fits,no"))
    with pytest.raises(DriftError, match=message):
        timing.read_decision(path)
    path.write_text(path.read_text().replace(f"one,tt,{text},fits,no", "one,tt"))
    with pytest.raises(DriftError, match="median_pct is not a number"):
        timing.read_decision(path)


def test_timing_write_decides_on_the_unrounded_median_of_the_reference_run(tmp_path, monkeypatch, capsys):
    from uxmal_drift import cli

    root = Path(__file__).parents[1]
    monkeypatch.chdir(tmp_path)
    (tmp_path / "grids").mkdir()
    (tmp_path / "grids" / "timing.csv").write_text((root / "grids" / "timing.csv").read_text())
    library = tmp_path / "build" / "lib" / "timing" / "uxmal_tt.lib"
    library.parent.mkdir(parents=True)
    library.write_text("library (uxmal_timing_tt) {}\n")
    reference = tmp_path / "build" / "signoff" / "drift" / "models" / "reference.tt.csv"
    reference.parent.mkdir(parents=True)
    reference_file(reference, [(NAND3, 110.004, 100), ("sky130_fd_sc_hd__clkinv_8", 109.996, 100)])
    cli.do_timing_write(["tt"])
    decision = timing.read_decision(tmp_path / "grids" / "timing_write.csv")
    assert decision == {(NAND3, "tt"): (pytest.approx(10.004), False),
                        ("sky130_fd_sc_hd__clkinv_8", "tt"): (pytest.approx(9.996), True)}
    printed = capsys.readouterr().out
    assert "timing-write tt nand3_1: 10.004% against at most 10%, grids that fit: left out" in printed
    assert "timing-write tt clkinv_8: 9.996% against at most 10%, grids that fit: written" in printed

    reference_file(reference, [(NAND3, "garbled", 100)])
    with pytest.raises(DriftError, match="own_ps or kit_ps is not a number"):
        cli.do_timing_write(["tt"])


def test_a_timing_group_and_dont_use_round_trip_through_our_liberty(tmp_path):
    from uxmal_drift import liberty

    header = liberty.read_header(Kit().liberty("tt"))
    tables = {name: ([0.01, 0.1], [0.001, 0.01], [[0.02 + k, 0.05], [0.04, 0.09 + k]])
              for k, name in enumerate(liberty.TIMING_TABLES)}
    pins = {"A": {"direction": "input", "capacitance": 0.002, "rise_capacitance": 0.002, "fall_capacitance": 0.002},
            "Y": {"direction": "output", "function": "!A",
                  "timing": [{"related_pin": "A", "timing_sense": "negative_unate", "tables": tables}]}}
    path = liberty.write_library(tmp_path / "nokit.lib", "nokit", header,
                                 [{"name": "cell_one", "area": 1.0, "pins": pins, "dont_use": True}], "a test")
    (group,) = liberty.read_timing(path, "cell_one")
    assert group["tables"] == {name: ([0.01, 0.1], [0.001, 0.01], values) for name, (_, _, values) in tables.items()}
    assert "dont_use : true;" in path.read_text()


def test_pending_lists_exactly_the_cells_left_out():
    from uxmal_drift import pending

    root = Path(__file__).parents[1]
    decision = timing.decision_rows(root / "grids" / "timing_write.csv")
    rows = pending.read_pending(root / "signoff" / "pending")
    # each row gives the median as the decision prints it, with the digits that place it against 10
    left_out = {pending.missed_arcs(row["cell"], row["corner"]): row["median_pct"] for row in decision
                if row["written"] == "no"}
    assert {key for key in rows if key.startswith("missed:arc:")} == set(left_out)
    # the single-stage pins, whose noise groups leave with the cell (review T5); ebufn_4 has none
    noise = {"a221oi_1": "A1, A2, B1, B2 and C1", "clkinv_8": "A", "mux2i_2": "A0 and A1", "nand3_1": "A, B and C"}
    for key, median in left_out.items():
        assert f"median error against the kit's tables is {median}% (at most 10)" in rows[key]
        cell = key.split(":")[2].split("/")[0]
        if cell in noise:
            assert f"the noise groups of {noise[cell]} are left out with it" in rows[key]
        else:
            assert "noise groups" not in rows[key]


# The CI sample: whole cells, and arcs of other cells that go into build/lib/timing/ only

@pytest.mark.parametrize("text, message", [
    ('[timing]\ncells = ["nand3_1"]\narcs = ["mux2i_2/A0"]\ncorners = ["tt"]\n', None),
    ('[timing]\ncells = ["nand3_1"]\narcs = ["nokit_inv_1/A"]\ncorners = ["tt"]\n', "is not a cell of the bench"),
    ('[timing]\ncells = ["nand3_1"]\narcs = ["mux2i_2"]\ncorners = ["tt"]\n', "is not CELL/PIN"),
    ('[timing]\ncells = ["nand3_1"]\narcs = ["nand3_1/A"]\ncorners = ["tt"]\n', "named whole and by arc"),
    ('[timing]\ncells = ["nand3_1"]\ncorners = ["tt"]\n', "with cells, arcs and corners only"),
    ('[timing]\ncells = []\narcs = []\ncorners = ["tt"]\n', "may not be empty"),
    ('[timing]\ncells = ["nand3_1"]\narcs = []\ncorners = ["hot"]\n', "unknown corner"),
    ('[timing\ncells = ["nand3_1"]\n', "sample.toml"),
])
def test_timing_sample_file(tmp_path, text, message):
    from uxmal_drift import cli

    path = tmp_path / "sample.toml"
    path.write_text(text)
    if message is None:
        assert cli.read_timing_sample(path) == ([NAND3], {"sky130_fd_sc_hd__mux2i_2": {"A0"}}, ["tt"])
    else:
        with pytest.raises(DriftError, match=message):
            cli.read_timing_sample(path)


def test_committed_timing_sample_holds_the_ring_arcs_and_written_cells():
    from uxmal_drift import cli

    root = Path(__file__).parents[1]
    cells_whole, partial, corners = cli.read_timing_sample(root / "ci" / "sample.toml")
    assert set(corners) == {"tt", "ss", "ff"}
    # the ring oscillator's stages: nand3_1 A, a221oi_1 A1, mux2i_2 A0, clkinv_8 A, ebufn_4 A
    ring = {NAND3: "A", "sky130_fd_sc_hd__a221oi_1": "A1", "sky130_fd_sc_hd__mux2i_2": "A0",
            "sky130_fd_sc_hd__clkinv_8": "A", "sky130_fd_sc_hd__ebufn_4": "A"}
    for cell, pin in ring.items():
        assert cell in cells_whole or pin in partial[cell]
    # every corner writes the timing of at least one sampled cell, so signoff judges some at each
    decision = timing.read_decision(root / "grids" / "timing_write.csv")
    for corner in corners:
        assert any(decision[cell, corner][1] for cell in cells_whole)


def test_a_partial_build_runs_only_the_named_pins(monkeypatch, tmp_path):
    cell = cell_view("sky130_fd_sc_hd__mux2i_2", tmp_path)
    ran = []

    def fake(cell, arc, state, points, run_dir, name="delay"):
        ran.append(arc.pin)
        return {item: {"rise": (2e-11, 4e-11), "fall": (3e-11, 5e-11)} for item in points}, \
            {"points": len(points), "transients": len(points), "seconds": 0.0}

    monkeypatch.setattr(timing, "run_state", fake)
    point = timing.Point(1e-11, 5e-16)
    grids = {(arc.pin, arc.sense): [point] for arc in timing.arcs(cell)}
    build = timing.build_cell(cell, grids, tmp_path, pins={"A0"})
    assert set(ran) == {"A0"} and not build.failures
    assert {row["conditions"].split(";")[0] for row in build.rows} == {"related_pin=A0"}
    with pytest.raises(DriftError, match="TE_B has no combinational arc"):
        timing.build_cell(cell_view("sky130_fd_sc_hd__ebufn_4", tmp_path), {}, tmp_path, pins={"TE_B"})


def written_library_inputs(monkeypatch, tmp_path, groups):
    """pincap rows, a decision that writes nand3_1 and mux2i_2, and grids of their arcs."""
    from uxmal_drift import cli, logic

    monkeypatch.chdir(tmp_path)
    cell_names = [NAND3, "sky130_fd_sc_hd__mux2i_2"]
    rows = [{"cell": cell, "pin": pin, "quantity": "liberty", "edge": edge, "value": 2.0}
            for cell in cell_names for pin in logic.measured_pins(cell) for edge in ("rise", "fall")]
    monkeypatch.setattr(cli.pincap, "read_csv", lambda path: rows)
    monkeypatch.setattr(cli, "timing_groups", lambda corner, method: groups)
    monkeypatch.setattr(timing, "read_decision", lambda path: {(cell, "tt"): (5.0, True) for cell in cell_names})
    arcs = {NAND3: [("A", "negative_unate"), ("B", "negative_unate"), ("C", "negative_unate")],
            "sky130_fd_sc_hd__mux2i_2": [("A0", "negative_unate"), ("A1", "negative_unate"),
                                         ("S", "positive_unate"), ("S", "negative_unate")]}
    monkeypatch.setattr(timing, "read_grids", lambda path: {("tt", cell, pin, sense): {}
                                                            for cell, found in arcs.items() for pin, sense in found})
    return cli


def group(pin, sense="negative_unate"):
    return {"related_pin": pin, "timing_sense": sense, "tables": {}}


def test_a_cell_built_by_arc_only_is_written_without_timing_and_dont_use(monkeypatch, tmp_path):
    groups = {NAND3: {"Y": [group("A"), group("B"), group("C")]},
              "sky130_fd_sc_hd__mux2i_2": {"Y": [group("A0")]}}
    cli = written_library_inputs(monkeypatch, tmp_path, groups)
    cells_written = {entry["name"]: entry for entry in
                     cli.liberty_cells(Kit(), "tt", "trap", with_timing=True,
                                       partial={"sky130_fd_sc_hd__mux2i_2"})}
    assert len(cells_written[NAND3]["pins"]["Y"]["timing"]) == 3
    assert not cells_written[NAND3].get("dont_use")
    mux = cells_written["sky130_fd_sc_hd__mux2i_2"]
    assert mux["dont_use"] and mux["unbuilt"] and "timing" not in mux["pins"]["Y"]


def test_a_written_cell_short_of_an_arc_fails(monkeypatch, tmp_path):
    groups = {NAND3: {"Y": [group("A"), group("C")]},
              "sky130_fd_sc_hd__mux2i_2": {"Y": [group("A0"), group("A1"), group("S", "positive_unate"),
                                                 group("S")]}}
    cli = written_library_inputs(monkeypatch, tmp_path, groups)
    with pytest.raises(DriftError, match=r"nand3_1 at tt: .*missing: B negative_unate"):
        cli.liberty_cells(Kit(), "tt", "trap", with_timing=True)
