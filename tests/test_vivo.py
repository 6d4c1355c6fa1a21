import math
from pathlib import Path

import pytest

from uxmal_drift import DriftError, cells, netlist, vivo, waveform
from uxmal_drift.extract import extract_and_check
from uxmal_drift.kit import Kit

CASES = Path(__file__).parent / "cases"
EBUFN4 = "sky130_fd_sc_hd__ebufn_4"
SDFXTP1 = "sky130_fd_sc_hd__sdfxtp_1"
NAND3 = "sky130_fd_sc_hd__nand3_1"

# Linear receiver of tests/cases/vivo_linear.spice
GM, RESISTANCE, OWN_CAP = 50e-6, 10e3, 10e-15


def linear_cell(folder):
    path = CASES / "vivo_linear.spice"
    return cells.Cell(cell="vivo_linear", subckt=netlist.read_subckt(path, "vivo_linear"), netlist=path,
                      outputs=["OUT"], supplies={"VPWR": "vdd", "VGND": "0"}, vdd=1.8, temp=25.0,
                      method="trap", derived_dir=folder)


def hand_bump(height, width, load):
    """Peak and width at half height of gm R (u * exp) for a triangle u, evaluated densely."""
    tau = RESISTANCE * (OWN_CAP + load)

    def ramp(t):
        return 0.0 if t <= 0 else t - tau * (1 - math.exp(-t / tau))

    def output(t):
        return GM * RESISTANCE * height / width * (ramp(t) - 2 * ramp(t - width) + ramp(t - 2 * width))

    times = [step * 1e-14 for step in range(int((2 * width + 10 * tau) / 1e-14))]
    values = [output(t) for t in times]
    peak = max(values)
    top = values.index(peak)
    leading = next(t for t, value in zip(times, values) if value >= peak / 2)
    trailing = next(t for t, value in zip(times[top:], values[top:]) if value < peak / 2)
    return peak, trailing - leading


def grid_table(value, heights=(0.1, 0.4, 1.0), widths=(100e-12, 400e-12), loads=(2e-15, 25e-15),
               cell=NAND3, pin="A", latched=()):
    table = vivo.Table(cell, pin, "VL", (), list(heights), list(widths), list(loads), {})
    for item in table.points():
        grid = (item.height, item.width, item.load)
        table.results[item] = waveform.Response("Y", 0.0, value(*grid), -1, 0.0, None if grid in latched else 1e-10,
                                            grid in latched)
    return table


# Hand calculation

@pytest.mark.parametrize("height, width, load", [(0.5, 200e-12, 8e-15), (0.3, 100e-12, 2e-15)])
def test_rop_and_width_by_hand(tmp_path, height, width, load):
    cell = linear_cell(tmp_path)
    points = [vivo.point("IN", sense, {}, height, width, load) for sense in vivo.SENSES]
    results, errors, _ = vivo.run_points(cell, points, tmp_path / "run", judged={"IN": ["OUT"]})
    assert not errors
    peak, spread = hand_bump(height * cell.vdd, width, load)
    for item in points:
        found = results[item]
        assert found.rop == pytest.approx(peak, rel=0.005), item.sense
        assert found.width == pytest.approx(spread, rel=0.01), item.sense
        assert not found.latched

    # An inverting receiver: VL bumps the output down from its rest, VH up from gm R VDD below it
    low, high = (results[item] for item in points)
    assert (low.direction, high.direction) == (-1, 1)
    assert low.quiet == pytest.approx(0.9, abs=1e-6)
    assert high.quiet == pytest.approx(0.9 - GM * RESISTANCE * cell.vdd, abs=1e-6)


def test_rounds_alter_the_bump(tmp_path):
    cell = linear_cell(tmp_path)
    points = [vivo.point("IN", "VL", {}, height, 200e-12, 8e-15) for height in (0.2, 0.6)]
    results, _, facts = vivo.run_points(cell, points, tmp_path / "run", slots=1, judged={"IN": ["OUT"]})
    assert facts["transients"] == 2
    assert results[points[1]].rop == pytest.approx(3 * results[points[0]].rop, rel=1e-3)


# Reading a bump

def test_response_latched():
    times = [step * 1e-11 for step in range(100)]
    values = [1.8 if t < 2e-10 else 0.2 for t in times]
    found = waveform.response("Z", times, values, 1e-10, 9e-10)
    assert found.latched and found.width is None
    assert found.rop == pytest.approx(1.6)


def test_response_needs_its_window():
    times = [step * 1e-11 for step in range(50)]
    with pytest.raises(DriftError, match="does not cover"):
        waveform.response("Y", times, [0.0] * 50, 1e-10, 9e-10)


def test_response_of_a_still_node_fails():
    times = [step * 1e-11 for step in range(100)]
    with pytest.raises(DriftError, match="Y: the node did not move"):
        waveform.response("Y", times, [0.9] * 100, 1e-10, 9e-10)


@pytest.mark.parametrize("name", ["vivo_wrdata_garbled.dat", "vivo_wrdata_short_row.dat", "missing.dat"])
def test_bad_waveform_file_fails(name):
    with pytest.raises(DriftError, match=name):
        waveform.read_wrdata(CASES / name)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_node_in_both_orders(order):
    responses = [waveform.Response("a_27_47#", 0, 0.31, 1, 0, 1e-10, False),
                 waveform.Response("Y", 1.8, 0.29, -1, 0, 1e-10, False)][::order]
    assert waveform.worst_response(responses).node == "a_27_47#"


@pytest.mark.parametrize("order", [1, -1])
def test_state_choice_in_both_orders(order):
    rops = dict([((("A", 1),), 0.020), ((("A", 0),), 0.025)][::order])
    assert vivo.choose_state(rops) == (("A", 0),)


# Interpolation

def corner_values(height, width, load):
    return 0.1 + height + 1e9 * width * 0.7 + 1e15 * load * 0.013 + height * 1e9 * width * 0.9


@pytest.mark.parametrize("target", [
    (0.25, 100e-12, 2e-15),          # height only
    (0.1, 250e-12, 2e-15),           # width only
    (0.1, 100e-12, 13e-15),          # load only
    (0.93, 350e-12, 20e-15),         # last interval of every axis
])
def test_interpolation_off_the_grid(target):
    table = grid_table(corner_values)
    assert table.rop(*target) == pytest.approx(corner_values(*target), rel=1e-12)


def test_interpolation_is_multilinear_between_corners():
    heights, widths, loads = [0.0, 1.0], [0.0, 1.0], [0.0, 1.0]
    values = {(0, 0, 0): 1, (1, 0, 0): 2, (0, 1, 0): 4, (1, 1, 0): 8, (0, 0, 1): 16, (1, 0, 1): 32, (0, 1, 1): 64,
              (1, 1, 1): 128}
    found = vivo.interpolate([heights, widths, loads], lambda grid: values[tuple(int(x) for x in grid)],
                             (0.25, 0.5, 0.75))
    expected = sum(value * (0.25 if h else 0.75) * 0.5 * (0.75 if c else 0.25) for (h, w, c), value in values.items())
    assert found == pytest.approx(expected)


# ROP = h squared times an uneven factor of width and one of load: no axis is linear, so a
# wrong bracket shows up anywhere on the table
WIDTH_FACTORS = {100e-12: 1.0, 200e-12: 1.7, 400e-12: 2.1}
LOAD_FACTORS = {2e-15: 1.0, 8e-15: 0.55, 25e-15: 0.3}


def bent_table():
    return grid_table(lambda height, width, load: height ** 2 * WIDTH_FACTORS[width] * LOAD_FACTORS[load],
                      heights=(0.1, 0.4, 0.7, 1.0), widths=tuple(WIDTH_FACTORS), loads=tuple(LOAD_FACTORS))


@pytest.mark.parametrize("target, hand", [
    # last interval of every axis: h 0.85 halfway from 0.7 to 1.0 gives (0.49 + 1.0) / 2 = 0.745,
    # w 300 ps halfway from 200 to 400 ps gives (1.7 + 2.1) / 2 = 1.9, C 20 fF at 12/17 of the
    # way from 8 to 25 fF gives (5 * 0.55 + 12 * 0.3) / 17 = 6.35 / 17
    ((0.85, 300e-12, 20e-15), 0.745 * 1.9 * 6.35 / 17),
    # first interval of every axis: h 0.2 gives (2 * 0.01 + 0.16) / 3 = 0.06, w 150 ps gives 1.35,
    # C 5 fF gives (1.0 + 0.55) / 2 = 0.775
    ((0.2, 150e-12, 5e-15), 0.06 * 1.35 * 0.775),
])
def test_interpolation_of_a_table_bent_in_every_axis(target, hand):
    assert bent_table().rop(*target) == pytest.approx(hand, rel=1e-12)


def test_interpolation_never_extrapolates():
    with pytest.raises(DriftError, match="outside"):
        grid_table(corner_values).rop(1.05, 200e-12, 8e-15)


# Judgement

def test_noise_immunity_never_crossing_is_a_state():
    assert vivo.noise_immunity([0.18, 0.72, 1.8], [0.01, 0.2, 0.53], 0.54) == vivo.ABOVE


def test_noise_immunity_crossing_in_the_last_interval():
    found = vivo.noise_immunity([0.18, 0.72, 1.44, 1.8], [0.01, 0.2, 0.3, 0.66], 0.54)
    assert found == pytest.approx(1.44 + 0.36 * 0.24 / 0.36)


@pytest.mark.parametrize("order", [1, -1])
def test_noise_immunity_takes_the_first_crossing(order):
    # A column that crosses, falls back and crosses again, in either order of its two crossings
    heights = [0.2, 0.4, 0.6, 0.8, 1.0]
    rops = [0.1, 0.7, 0.2, 0.8, 0.9] if order == 1 else [0.1, 0.2, 0.3, 0.7, 0.9]
    first = 0.2 + 0.2 * (0.5 - 0.1) / 0.6 if order == 1 else 0.6 + 0.2 * 0.2 / 0.4
    assert vivo.noise_immunity(heights, rops, 0.5) == pytest.approx(first)


@pytest.mark.parametrize("share, passed", [(1.001, False), (0.999, True)])
def test_verdict_at_the_rop_limit(share, passed):
    vdd = 1.8
    limit = vivo.ROP_LIMIT * vdd
    table = grid_table(lambda height, width, load: share * limit if height == 0.4 else height * limit)
    verdict = vivo.judge(table, vdd)
    assert verdict.passed is passed
    assert list(verdict.rop_at_rip_limit.values()) == pytest.approx([share * limit] * 4)


def test_immunity_just_past_and_inside_the_limit():
    vdd = 1.8
    limit = vivo.ROP_LIMIT * vdd
    inside = grid_table(lambda height, width, load: 0.999 * limit * height)
    past = grid_table(lambda height, width, load: 1.001 * limit * height)
    assert set(vivo.judge(inside, vdd).immunity.values()) == {vivo.ABOVE}
    crossing = 0.4 + 0.6 * (limit - 1.001 * limit * 0.4) / (1.001 * limit * 0.6)
    assert list(vivo.judge(past, vdd).immunity.values()) == pytest.approx([crossing * vdd] * 4)


def test_clock_pin_takes_the_stricter_limit():
    vdd = 1.6
    rop = 0.25 * vdd
    clock = grid_table(lambda *grid: rop, cell=SDFXTP1, pin="CLK")
    data = grid_table(lambda *grid: rop, cell=SDFXTP1, pin="D")
    assert vivo.judge(clock, vdd).limit == pytest.approx(0.2 * vdd)
    assert not vivo.judge(clock, vdd).passed
    assert vivo.judge(data, vdd).passed


def test_a_latched_point_fails_the_noise_check():
    table = grid_table(lambda *grid: 0.01, latched={(1.0, 400e-12, 2e-15)})
    verdict = vivo.judge(table, 1.8)
    assert not verdict.over and not verdict.passed
    assert [(item.height, item.width, item.load) for item in verdict.latched] == [(1.0, 400e-12, 2e-15)]


@pytest.mark.parametrize("direct, interpolated, over", [
    (0.5, 0.5 * 1.0501, True), (0.5, 0.5 * 1.0499, False),
    (0.05, 0.0601, True), (0.05, 0.0599, False),
])
def test_bound_just_past_and_inside(direct, interpolated, over):
    assert (waveform.error_ratio(direct, interpolated) > 1) is over


# Refinement

class Analytic:
    """Stands in for the ngspice runner: ROP from a formula of the point."""

    def __init__(self, formula):
        self.formula = formula
        self.errors = {}
        self.runs = 0

    def __call__(self, points, name="vivo"):
        self.runs += 1
        return {item: waveform.Response("Y", 0.0, self.formula(item), -1, 0.0, 1e-10, False) for item in points}


def test_refinement_adds_heights_where_the_table_bends():
    runner = Analytic(lambda item: 1.8 / (1 + math.exp(-(item.height - 0.5) / 0.03)))
    table = vivo.Table(NAND3, "A", "VL", (), list(vivo.HEIGHTS), list(vivo.WIDTHS), list(vivo.LOADS), {})
    worst = vivo.refine(runner, {("A", "VL"): table}, halvings=4)
    assert worst[("A", "VL")] <= 1
    assert len(table.heights) > len(vivo.HEIGHTS)
    assert table.widths == list(vivo.WIDTHS) and table.loads == list(vivo.LOADS)
    assert 0.45 in table.heights and 0.55 in table.heights


def test_refinement_stops_after_its_halvings():
    runner = Analytic(lambda item: 1.8 if item.height > 0.43 else 0.0)
    table = vivo.Table(NAND3, "A", "VL", (), list(vivo.HEIGHTS), list(vivo.WIDTHS), list(vivo.LOADS), {})
    worst = vivo.refine(runner, {("A", "VL"): table}, halvings=2)
    assert worst[("A", "VL")] > 1
    assert sorted(set(table.heights) - set(vivo.HEIGHTS)) == [0.425, 0.45]


def test_a_table_that_still_misses_gets_one_halving_more():
    runner = Analytic(lambda item: 1.8 if item.height > 0.43 else 0.0)
    table = vivo.Table(NAND3, "A", "VL", (), list(vivo.HEIGHTS), list(vivo.WIDTHS), list(vivo.LOADS), {})
    worst = vivo.refine_table(runner, ("A", "VL"), table, halvings=2)
    assert worst > 1
    assert sorted(set(table.heights) - set(vivo.HEIGHTS)) == [0.425, 0.4375, 0.45]


def test_a_table_that_fits_is_not_refined_again():
    runner = Analytic(lambda item: 0.1 * item.height)
    table = vivo.Table(NAND3, "A", "VL", (), list(vivo.HEIGHTS), list(vivo.WIDTHS), list(vivo.LOADS), {})
    assert vivo.refine_table(runner, ("A", "VL"), table, halvings=2) <= 1
    assert table.heights == list(vivo.HEIGHTS)


def test_a_table_whose_grid_misses_is_left_out_and_the_others_written(monkeypatch, tmp_path):
    monkeypatch.setattr(vivo, "run_points", fake_run_points(None))
    cell = cells.setup(Kit(), NAND3, "tt", "trap", Kit().cell_netlist, tmp_path)
    grids = {("tt", NAND3, pin, sense): nand3_grid(pin) for pin in "ABC" for sense in vivo.SENSES}
    grids["tt", NAND3, "B", "VH"] = dict(nand3_grid("B"), status="misses", worst_ratio=1.0395)
    build = vivo.build_cell(cell, "tt", grids, tmp_path)
    assert build.left_out == {("B", "VH"): 1.0395} and not build.failures
    assert sorted(build.tables) == sorted((pin, sense) for pin in "ABC" for sense in vivo.SENSES
                                          if (pin, sense) != ("B", "VH"))
    assert {(row["pin"], row["sense"]) for row in vivo.result_rows(build, cell.vdd)
            if row["quantity"] == "rop"} == set(build.tables)


# A bump at the centre of the grid cell between 0.4 and 0.5 VDD, 100 and 200 ps and 2 and 8 fF,
# in two axes at once; it is below 1e-7 V on every grid line of the base grid
CENTRE = (0.45, 150e-12, 5e-15)
SPREAD = (0.012, 12e-12, 0.7e-15)


def bump(axes):
    def rop(item):
        coordinates = (item.height, item.width, item.load)
        return 0.1 + 0.1 * math.exp(-sum(((coordinates[axis] - CENTRE[axis]) / SPREAD[axis]) ** 2 for axis in axes))
    return rop


def one_cell(formula):
    table = vivo.Table(NAND3, "A", "VL", (), [0.4, 0.5], [100e-12, 200e-12], [2e-15, 8e-15], {})
    runner = Analytic(formula)
    return table, runner, runner(table.points())


@pytest.mark.parametrize("axes", [(0, 1), (1, 0), (1, 2), (2, 0)])
def test_centre_miss_splits_the_axes_it_bends_in(axes):
    table, runner, found = one_cell(bump(axes))
    ratio, split = vivo.centre_misses(runner, table, found)
    assert ratio > 1
    assert split == sorted((axis, tuple(table.axes[axis])) for axis in axes)


def test_centre_miss_of_no_single_line_splits_all_three():
    # zero on every line through the centre, one at every corner
    def saddle(item):
        return 0.5 * ((item.width - 150e-12) / 50e-12) ** 2 * ((item.load - 5e-15) / 3e-15) ** 2

    table, runner, found = one_cell(saddle)
    ratio, split = vivo.centre_misses(runner, table, found)
    assert ratio > 1 and [axis for axis, _ in split] == [0, 1, 2]


def test_centre_that_fits_splits_nothing():
    table, runner, found = one_cell(lambda item: 0.1 + item.height * 1e10 * item.width)
    assert vivo.centre_misses(runner, table, found) == (pytest.approx(0.0, abs=1e-9), [])


@pytest.mark.parametrize("axes", [(0, 1), (1, 0)])
def test_refinement_finds_a_bump_inside_a_grid_cell(axes):
    table = vivo.Table(NAND3, "A", "VL", (), list(vivo.HEIGHTS), list(vivo.WIDTHS), list(vivo.LOADS), {})
    worst = vivo.refine(Analytic(bump(axes)), {("A", "VL"): table}, halvings=4)
    # edge midpoints alone never see the bump, which lies below 1e-7 V on every base grid line
    assert 0.45 in table.heights and 150e-12 in table.widths
    assert worst["A", "VL"] <= 1


# Committed files

@pytest.mark.parametrize("name, message", [
    ("vivo_grids_garbled.csv", "line 3: heights_vdd"),
    ("vivo_grids_status.csv", "line 3: status fits does not follow"),
    ("vivo_grids_no_base.csv", "line 3: loads_ff lacks the base grid value 8"),
    ("missing_grids.csv", "grid file not found"),
])
def test_bad_grid_file_fails(name, message):
    with pytest.raises(DriftError, match=message):
        vivo.read_grids(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("vivo_results_garbled.csv", "line 3: value 'high' is neither"),
    ("vivo_results_missing_point.csv", "no rop row at A VL state B1C1 h 1 VDD w 400 ps C 25 fF"),
])
def test_bad_results_fail(name, message):
    with pytest.raises(DriftError, match=message):
        vivo.tables_from_rows(vivo.read_csv(CASES / name))


def test_playback_point_on_the_grid_fails():
    table = grid_table(corner_values)
    with pytest.raises(DriftError, match="lies on the grid in width"):
        vivo.playback(Analytic(lambda item: 0.1), table, [(0.25, 400e-12, 3e-15)])


def test_playback_list_is_off_every_committed_grid():
    root = Path(__file__).parents[1]
    grids = vivo.read_grids(root / "grids" / "vivo.csv")
    plays = vivo.read_playback(root / "grids" / "vivo_playback.csv")
    for (corner, cell, pin, sense), grid in grids.items():
        table = vivo.Table(cell, pin, sense, (), grid["heights"], grid["widths"], grid["loads"], {})
        points = plays[cell, pin, sense]
        assert any(h > 0.9 and 200e-12 < w < 400e-12 and 8e-15 < c < 25e-15 for h, w, c in points)
        for coordinates in points:
            assert not vivo.off_grid(table, coordinates), (corner, cell, pin, sense, coordinates)


# A cell's build

def fake_run_points(failing_pin):
    def run(cell, points, run_dir, name="vivo", slots=None, judged=None):
        results, errors = {}, {}
        for item in points:
            if item.pin == failing_pin and item.height == 1.0:
                errors[item] = f"{cell.cell} {item.label()}: no leading half-height crossing"
            else:
                results[item] = waveform.Response("Y", 1.8, 0.1 * item.height, -1, 0.0, 1e-10, False)
        return results, errors, {"points": len(points), "transients": 1, "seconds": 0.0, "log": None}
    return run


def nand3_grid(pin, state=None):
    # the fake runs give every state the same ROP, so the choice falls on the first in sorted order
    others = "".join(f"{other}1" for other in "ABC" if other != pin)
    return {"state": state or others, "status": "fits", "worst_ratio": 0.5, "heights": [0.1, 0.4, 1.0],
            "widths": [100e-12, 400e-12], "loads": [2e-15, 25e-15]}


def test_a_failed_measurement_takes_only_its_table(monkeypatch, tmp_path):
    monkeypatch.setattr(vivo, "run_points", fake_run_points("B"))
    cell = cells.setup(Kit(), NAND3, "tt", "trap", Kit().cell_netlist, tmp_path)
    grids = {("tt", NAND3, pin, sense): nand3_grid(pin) for pin in "ABC" for sense in vivo.SENSES}
    build = vivo.build_cell(cell, "tt", grids, tmp_path)
    assert sorted(build.failures) == [("B", "VH"), ("B", "VL")]
    assert sorted(build.tables) == [(pin, sense) for pin in "AC" for sense in ("VH", "VL")]
    assert "no leading half-height crossing" in build.failures["B", "VL"]


def test_a_table_built_in_another_state_than_its_grid_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(vivo, "run_points", fake_run_points(None))
    cell = cells.setup(Kit(), NAND3, "tt", "trap", Kit().cell_netlist, tmp_path)
    grids = {("tt", NAND3, pin, sense): nand3_grid(pin) for pin in "ABC" for sense in vivo.SENSES}
    grids["tt", NAND3, "C", "VH"] = nand3_grid("C", state="A0B1")
    build = vivo.build_cell(cell, "tt", grids, tmp_path)
    assert sorted(build.failures) == [("C", "VH")]
    assert build.failures["C", "VH"] == (f"{NAND3} C VH at tt: the state choice gives A1B1, but the committed grid "
                                         f"was refined in A0B1")
    assert ("C", "VH") not in build.tables and len(build.tables) == 5


def test_a_table_gives_the_same_rows_built_alone_and_beside_another(tmp_path):
    cell = cells.setup(Kit(), NAND3, "tt", "trap", Kit().cell_netlist, tmp_path)
    small = {"heights": [0.4, 1.0], "widths": [100e-12, 400e-12], "loads": [2e-15, 25e-15]}

    def grids(built):
        return {("tt", NAND3, pin, sense): dict(nand3_grid(pin), **small, **({} if (pin, sense) in built else
                                                                            {"status": "misses", "worst_ratio": 1.2}))
                for pin in "ABC" for sense in vivo.SENSES}

    def rows(build):
        return [row for row in vivo.result_rows(build, cell.vdd) if (row["pin"], row["sense"]) == ("A", "VL")]

    beside = vivo.build_cell(cell, "tt", grids({("A", "VL"), ("B", "VL")}), tmp_path / "beside")
    alone = vivo.build_cell(cell, "tt", grids({("A", "VL")}), tmp_path / "alone")
    assert sorted(beside.tables) == [("A", "VL"), ("B", "VL")] and sorted(alone.tables) == [("A", "VL")]
    assert rows(alone) == rows(beside)


def test_a_point_gives_the_same_rop_alone_and_among_the_points_of_its_table(tmp_path):
    # Sharing a transient, a point's time steps follow the other bumps' breakpoints: in 48
    # slots this point moved by 14 uV. Alone on its slot, it is equal bit for bit.
    cell = cells.setup(Kit(), NAND3, "tt", "trap", Kit().cell_netlist, tmp_path)
    state = {"A": 1, "B": 1}
    mine = vivo.point("C", "VL", state, 1.0, 100e-12, 3.5e-15)
    others = [vivo.point("C", "VL", state, height, width, load) for height in (0.2, 0.5, 0.8)
              for width in (100e-12, 200e-12) for load in (2e-15, 8e-15, 25e-15)]
    alone, _, _ = vivo.run_points(cell, [mine], tmp_path / "alone")
    among, _, facts = vivo.run_points(cell, others + [mine], tmp_path / "among")
    assert facts["transients"] == len(others) + 1
    assert among[mine].rop == alone[mine].rop


@pytest.fixture(scope="session")
def sdfxtp1(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sdfxtp1_vivo")
    return extract_and_check(Kit(), SDFXTP1, folder / "extracted", folder / "runs")


def test_a_clk_dut_gives_the_same_rop_alone_and_in_the_full_deck(sdfxtp1, tmp_path):
    # The operating point chose the flop's stored bit by the deck it was in, and this point
    # moved by 72 mV between a deck of its own and one with every state point of the cell
    cell = cells.setup(Kit(), SDFXTP1, "ff", "trap", sdfxtp1, tmp_path)
    mine = vivo.point("CLK", "VH", {"D": 0, "SCD": 0, "SCE": 0}, 0.9, 400e-12, 8e-15)
    others = [item for item in vivo.state_points(cell) if item.pin != "CLK"]
    alone, _, _ = vivo.run_points(cell, [mine], tmp_path / "alone")
    full, _, _ = vivo.run_points(cell, [mine] + others, tmp_path / "full")
    assert full[mine].rop == pytest.approx(alone[mine].rop, abs=1e-4)


def test_a_flop_row_gives_its_stored_bit():
    state = (("CLK", 0), ("SCD", 1), ("SCE", 0))
    table = grid_table(lambda *grid: 0.01, cell=SDFXTP1, pin="D")
    table.state = state
    table.results = {vivo.point("D", "VL", state, *(item.height, item.width, item.load)): result
                     for item, result in table.results.items()}
    rows = vivo.result_rows(vivo.Build(SDFXTP1, "tt", {}, {}, {}, {("D", "VL"): table}, {}, {}, {}), 1.8)
    # D rests low with SCE low, so the last clock edge took D: 0
    assert {row["conditions"].split(";")[1] for row in rows} == {"IQ=0"}


@pytest.fixture(scope="session")
def ebufn4(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ebufn4_vivo")
    return extract_and_check(Kit(), EBUFN4, folder / "extracted", folder / "runs")


def test_te_b_latches_and_a_is_still_written(ebufn4, tmp_path):
    cell = cells.setup(Kit(), EBUFN4, "ss", "trap", ebufn4, tmp_path)
    base = {"status": "fits", "worst_ratio": 0.5, "heights": [0.4, 1.0], "widths": [100e-12, 400e-12],
            "loads": [2e-15, 8e-15]}
    committed = vivo.read_grids(Path(__file__).parents[1] / "grids" / "vivo.csv")
    grids = {key: dict(base, state=row["state"]) for key, row in committed.items() if key[:2] == ("ss", EBUFN4)}
    build = vivo.build_cell(cell, "ss", grids, tmp_path / "run")
    assert not build.failures
    table = build.tables["TE_B", "VH"]
    tall = table.at((1.0, 400e-12, 2e-15))
    assert tall.latched and tall.node == "Z"
    assert tall.rop > 0.5 * cell.vdd

    rows = vivo.result_rows(build, cell.vdd)
    checks = {(row["pin"], row["sense"]): row["value"] for row in rows if row["quantity"] == "noise_check"}
    assert checks["TE_B", "VH"] == "fail"
    assert {("A", "VL"), ("A", "VH")} <= set(checks)
    widths = [row for row in rows if row["quantity"] == "output_width" and row["value"] == vivo.LATCHED]
    assert widths and {(row["pin"], row["sense"]) for row in widths} == {("TE_B", "VH")}


def test_peak_refinement_is_bounded_by_its_samples():
    # A top sample between a far and a near neighbour: the parabola's vertex lies well above all
    # three, and the refined peak may rise above the top sample by the larger drop at most
    times = [0.0, 1e-10, 2e-10, 2.01e-10, 3e-10, 9e-10, 1.5e-9]
    values = [0.0, 0.0, 0.004, 0.0062, 0.0061, 0.0, 0.0]
    found = waveform.response("Y", times, values, 1e-10, 1.4e-9)
    assert 0.0062 <= found.rop <= 0.0062 + 0.0062
    assert found.width is not None


@pytest.mark.parametrize("order", [1, -1])
def test_slots_follow_the_point_counts(order):
    families = dict([("big", list(range(600))), ("small", list(range(20)))][::order])
    shares = vivo.share_slots(families, 48)
    assert sum(shares.values()) == 48
    assert shares["big"] > 40 and shares["small"] >= 1
    rounds = max(-(-len(families[name]) // count) for name, count in shares.items())
    assert rounds <= -(-620 // 48) + 1


def test_more_families_than_slots_take_one_each():
    assert vivo.share_slots({"a": [1], "b": [2, 3], "c": [4]}, 2) == {"a": 1, "b": 1, "c": 1}


@pytest.fixture(scope="session")
def mux2i2(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mux2i2_vivo")
    return extract_and_check(Kit(), "sky130_fd_sc_hd__mux2i_2", folder / "extracted", folder / "runs")


def test_playback_inside_a_refined_cell_of_mux2i_2(mux2i2, tmp_path):
    # The point missed by 1.08 of the bound in the full build's playback on the grid of run 12,
    # refined at edge midpoints only, and by 1.03 in this test; its cell is now the one of the
    # committed grid that holds it
    cell = cells.setup(Kit(), "sky130_fd_sc_hd__mux2i_2", "ff", "trap", mux2i2, tmp_path)
    grid = vivo.read_grids(Path(__file__).parents[1] / "grids" / "vivo.csv")["ff", cell.cell, "A1", "VL"]
    state = {"A0": 1, "S": 1}
    target = (0.52, 171e-12, 21.2e-15)
    axes = []
    for value, axis in zip(target, (grid["heights"], grid["widths"], grid["loads"])):
        upper = next(index for index, grid_value in enumerate(axis) if grid_value > value)
        axes.append([axis[upper - 1], axis[upper]])
    corners = [(height, width, load) for height in axes[0] for width in axes[1] for load in axes[2]]
    points = [vivo.point("A1", "VL", state, *grid_point) for grid_point in corners + [target]]
    results, errors, _ = vivo.run_points(cell, points, tmp_path / "run")
    assert not errors
    table = vivo.Table(cell.cell, "A1", "VL", points[0].state, *axes, {item: results[item] for item in points[:-1]})
    assert waveform.error_ratio(results[points[-1]].rop, table.rop(*target)) <= 1
