import math

import pytest

from uxmal_drift import DriftError, driver
from uxmal_drift.cells import default_thresholds
from uxmal_drift.kit import Kit


def crossing(points, level, falling=False):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 > level >= v1) if falling else (v0 < level <= v1):
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError(f"no crossing of {level}")


def test_a_ramp_lasts_its_slew_over_the_threshold_span_by_hand():
    # 20% to 80% in 100 ps: the whole ramp is 100 / 0.6 ps
    thresholds = default_thresholds()
    assert driver.duration(100e-12, thresholds, "rise", driver.RAMP) == pytest.approx(100e-12 / 0.6, rel=1e-9, abs=0)
    thresholds["slew_derate"] = 0.5
    assert driver.duration(100e-12, thresholds, "fall", driver.RAMP) == pytest.approx(50e-12 / 0.6, rel=1e-9, abs=0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_shape_passes_the_thresholds_one_slew_apart_on_both_edges(edge):
    thresholds = default_thresholds()
    points = driver.edge_points(1e-9, 80e-12, 1.8, thresholds, edge)
    falling = edge == "fall"
    assert points[0] == (1e-9, 0.0 if edge == "rise" else 1.8)
    assert points[-1][1] == pytest.approx(1.8 if edge == "rise" else 0.0)
    low, high = crossing(points, 0.36, falling), crossing(points, 1.44, falling)
    assert abs(high - low) == pytest.approx(80e-12, rel=1e-9, abs=0)
    # a fall passes 80% before 20%, a rise the other way
    assert (high < low) == falling


def test_the_shape_s_tail_is_longer_than_a_ramp_s():
    thresholds = default_thresholds()
    shaped = driver.duration(100e-12, thresholds, "rise")
    assert shaped > 3 * driver.duration(100e-12, thresholds, "rise", driver.RAMP)


@pytest.mark.parametrize("shape, message", [
    (((0.0, 0.0),), "at least 2"),
    (((0.1, 0.0), (1.0, 1.0)), "from share 0 at time 0"),
    (((0.0, 0.0), (1.0, 0.9)), "to share 1"),
    (((0.0, 0.0), (1.0, 0.5), (0.9, 1.0)), "not strictly rising"),
    (((0.0, 0.0), (1.0, 0.5), (1.5, 0.4), (2.0, 1.0)), "not strictly rising"),
    (((0.0, 0.0), (math.nan, 0.5), (2.0, 1.0)), "not strictly rising"),
])
def test_a_garbled_shape_fails(shape, message):
    with pytest.raises(DriftError, match=message):
        driver.duration(100e-12, default_thresholds(), "rise", shape)


def ramp_edge(start, width, step=1e-12, stop=2e-9):
    times = [step * index for index in range(int(stop / step))]
    return times, [min(max((time - start) / width, 0.0), 1.0) for time in times]


def test_the_mean_of_two_ramps_is_a_ramp():
    shape = driver.mean_shape([ramp_edge(100e-12, 200e-12), ramp_edge(300e-12, 500e-12)])
    found = dict((share, time) for time, share in shape)
    assert found[0.0] == 0.0
    # a ramp's share s lies s / 0.6 slews after its start, within the 0.01-slew grid
    for share in (0.2, 0.5, 0.8, 0.99):
        assert found[share] == pytest.approx(share / 0.6, abs=0.02)
    assert found[1.0] == pytest.approx(1 / 0.6, abs=0.02)


def test_an_edge_that_never_reaches_eighty_percent_fails():
    times, shares = ramp_edge(100e-12, 200e-12)
    with pytest.raises(DriftError, match="does not pass 20% and 80%"):
        driver.mean_shape([(times, [0.7 * share for share in shares])])
    with pytest.raises(DriftError, match="no edge"):
        driver.mean_shape([])


def test_signoff_is_given_no_waveform_of_its_own():
    # signoff drives each arc with the pin's driver_waveform_rise and _fall, else the library's
    # default, but a [models] waveform in the configuration overrides both (doc/results.rst, run 85)
    import tomllib
    from pathlib import Path

    config = tomllib.loads((Path(__file__).parents[1] / "signoff" / "drift.toml").read_text())
    assert "waveform" not in config.get("models", {})


def test_every_cell_and_corner_takes_the_shape_and_a_listed_one_takes_the_ramp(monkeypatch):
    # no cell and corner is listed now (doc/method.rst, Driver waveform)
    assert driver.RAMP_CELLS == frozenset()
    for cell, corner in (("sky130_fd_sc_hd__nand3_1", "tt"), ("sky130_fd_sc_hd__nand3_1", "ss"),
                         ("sky130_fd_sc_hd__clkinv_8", "tt"), ("nokit_inv", "tt")):
        assert driver.shape_of(cell, corner) is driver.SHAPE
        assert driver.declared_name(cell, corner) is None
    monkeypatch.setattr(driver, "RAMP_CELLS", frozenset({("nokit_inv", "tt")}))
    assert driver.shape_of("nokit_inv", "tt") is driver.RAMP
    assert driver.declared_name("nokit_inv", "tt") == "ramp"
    assert driver.shape_of("nokit_inv", "ss") is driver.SHAPE
    assert driver.shape_of("sky130_fd_sc_hd__nand3_1", "tt") is driver.SHAPE


def test_the_written_driver_waveform_is_the_shape_at_both_ends_of_the_slews(tmp_path):
    from uxmal_drift import liberty

    header = liberty.read_header(Kit().liberty("tt"))
    table = ([0.01, 1.5], [0.0005, 0.1], [[0.1, 0.2], [0.3, 0.4]])
    cells = [{"name": "nokit_inv", "area": 1.0, "pins": {
        "A": {"direction": "input", "capacitance": 0.002},
        "Y": {"direction": "output", "function": "!A", "timing": [{
            "related_pin": "A", "timing_sense": "negative_unate",
            "tables": dict.fromkeys(("cell_rise", "cell_fall", "rise_transition", "fall_transition"), table)}]}}}]
    text = liberty._driver_waveform_lines(header, cells)
    assert 'normalized_driver_waveform ("uxmal_driver_waveform") {' in "\n".join(text)
    (index,) = [line for line in text if "index_1 (\"0.01" in line]
    assert index.strip() == 'index_1 ("0.01, 1.5");'
    values = "\n".join(text).split("values (")[1]
    rows = values.split('"')[1::2]
    assert len(rows) == 2
    last = [float(value) for value in rows[-1].split(",")]
    # 20% to 80% of the 1.5 ns row lies 1.5 ns apart, and the edge ends 6.17 / 1.0 slews after its start
    shares = [share for _, share in driver.SHAPE]
    assert last[shares.index(0.8)] - last[shares.index(0.2)] == pytest.approx(1.5, abs=1e-6)
    assert last[-1] == pytest.approx(driver.SHAPE[-1][0] * 1.5 / (1.58 - 0.58), rel=1e-6)
    assert liberty._driver_waveform_lines(header, [{"name": "nokit_tie", "pins": {}}]) == []


def ramp_cells():
    table = ([0.01, 1.5], [0.0005, 0.1], [[0.1, 0.2], [0.3, 0.4]])
    timed = {"related_pin": "A", "timing_sense": "negative_unate",
             "tables": dict.fromkeys(("cell_rise", "cell_fall", "rise_transition", "fall_transition"), table)}
    return [
        {"name": "nokit_inv", "area": 1.0, "pins": {
            "A": {"direction": "input", "capacitance": 0.002, "rise_capacitance": 0.002, "fall_capacitance": 0.002},
            "Y": {"direction": "output", "function": "!A", "timing": [timed]}}},
        {"name": "nokit_inv_ramp", "area": 1.0, "pins": {
            "A": {"direction": "input", "capacitance": 0.002, "rise_capacitance": 0.002, "fall_capacitance": 0.002,
                  "driver_waveform_rise": "ramp", "driver_waveform_fall": "ramp"},
            "Y": {"direction": "output", "function": "!A", "timing": [dict(timed)]}}},
    ]


def test_a_pin_that_declares_the_ramp_names_it_and_the_library_writes_it(tmp_path):
    from uxmal_drift import liberty, tools

    kit = Kit()
    header = liberty.read_header(kit.liberty("tt"))
    path = liberty.write_library(tmp_path / "ramp.lib", "nokit_ramp", header, ramp_cells(), "a test")
    text = path.read_text()
    assert text.count("normalized_driver_waveform (") == 2
    ramp = text.split('driver_waveform_name : "ramp";')[1].split("}")[0]
    # 20% to 80% in 1.5 ns: the ramp runs 0 to 2.5 ns, and 0.01 / 0.6 ns at the least slew
    assert 'index_2 ("0, 1");' in ramp
    assert '"0, 0.016666667"' in ramp and '"0, 2.5"' in ramp
    second = text.split('cell ("nokit_inv_ramp")')[1]
    assert 'driver_waveform_rise : "ramp";' in second and 'driver_waveform_fall : "ramp";' in second
    assert "driver_waveform_rise" not in text.split('cell ("nokit_inv_ramp")')[0]
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"uxmal read\"\n")
    run = tools.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], tmp_path, tmp_path / "sta.log", "read")
    output = run.stdout + run.stderr
    assert run.returncode == 0 and "uxmal read" in output
    assert not [line for line in output.splitlines() if line.startswith(("Warning", "Error"))], output


@pytest.mark.parametrize("pin, value, message", [
    ("A", "nokit_edge", "not a driver waveform we write"),
    ("Y", "ramp", "is an output with a driver_waveform_rise"),
])
def test_a_pin_naming_an_unknown_waveform_or_an_output_naming_one_fails(tmp_path, pin, value, message):
    from uxmal_drift import liberty

    cells = ramp_cells()
    cells[1]["pins"]["A"].pop("driver_waveform_rise")
    cells[1]["pins"][pin]["driver_waveform_rise"] = value
    header = liberty.read_header(Kit().liberty("tt"))
    with pytest.raises(DriftError, match=message):
        liberty.write_library(tmp_path / "bad.lib", "nokit_bad", header, cells, "a test")


def test_only_the_timed_pins_of_a_ramp_cell_declare_the_ramp(monkeypatch):
    from uxmal_drift import cli

    monkeypatch.setattr(driver, "RAMP_CELLS", frozenset({("sky130_fd_sc_hd__nand3_1", "tt")}))

    def cells():
        timed = {"related_pin": "A", "timing_sense": "negative_unate", "tables": {}}
        return [{"name": "sky130_fd_sc_hd__nand3_1", "pins": {
                    "A": {"direction": "input"}, "B": {"direction": "input"},
                    "Y": {"direction": "output", "timing": [timed]}}},
                {"name": "sky130_fd_sc_hd__clkinv_8", "pins": {
                    "A": {"direction": "input"}, "Y": {"direction": "output", "timing": [dict(timed)]}}}]

    at_tt = cli.declare_driver_waveforms(cells(), "tt")
    assert at_tt[0]["pins"]["A"]["driver_waveform_rise"] == at_tt[0]["pins"]["A"]["driver_waveform_fall"] == "ramp"
    assert "driver_waveform_rise" not in at_tt[0]["pins"]["B"]
    assert "driver_waveform_rise" not in at_tt[1]["pins"]["A"]
    at_ss = cli.declare_driver_waveforms(cells(), "ss")
    assert not any(key.startswith("driver_waveform") for entry in at_ss for pin in entry["pins"].values()
                   for key in pin)
    monkeypatch.setattr(driver, "RAMP_CELLS", frozenset())
    at_tt = cli.declare_driver_waveforms(cells(), "tt")
    assert not any(key.startswith("driver_waveform") for entry in at_tt for pin in entry["pins"].values()
                   for key in pin)
