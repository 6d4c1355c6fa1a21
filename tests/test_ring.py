import math
from pathlib import Path

import pytest

from uxmal_drift import DriftError, liberty, ring, vivo

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"


# The period reader

def square(period, cycles, glitch_at=None, step=1e-12, vdd=1.8):
    times, values = [], []
    t = 0.0
    while t < period * cycles:
        phase = (t % period) / period
        level = vdd if 0.25 <= phase < 0.75 else 0.0
        if glitch_at is not None and glitch_at <= t < glitch_at + 5e-12:
            level = vdd
        times.append(t)
        values.append(level)
        t += step
    return times, values


def test_the_period_of_a_known_waveform_with_a_glitch_before_cycle_3():
    # a 5 ps glitch through 50% in the first cycle adds a crossing that cycles 3 to 8 never use
    times, values = square(1e-9, 12, glitch_at=0.05e-9)
    assert ring.period(times, values, 1.8) == pytest.approx(1e-9, rel=1e-6)


def test_a_ring_that_never_oscillates_fails_with_the_ring_named():
    times = [k * 1e-12 for k in range(20000)]
    with pytest.raises(DriftError, match="ring nokit did not oscillate: 0 rising crossings"):
        ring.period(times, [1.8] * len(times), 1.8, "ring nokit")
    times, values = square(1e-9, 8)
    with pytest.raises(DriftError, match="8 rising crossings of 0.9 V, 9 needed"):
        ring.period(times, values, 1.8)


# The slew iteration

def fake_sta(rise_gain, fall_gain):
    """Laps that grow with their own input slew, and end slews that differ by edge."""
    calls = []

    def measure(rise, fall):
        calls.append((rise, fall))
        return {"lap_rise": 1e-9 + 2 * rise, "lap_fall": 0.8e-9 + 3 * fall,
                "end_rise_slew": rise_gain * 1e-11 + 0.1 * fall, "end_fall_slew": fall_gain * 1e-11 + 0.1 * rise}
    return measure, calls


@pytest.mark.parametrize("rise_gain, fall_gain", [(10, 5), (5, 10)])
def test_each_lap_takes_the_end_slew_of_its_own_edge_in_both_orders(rise_gain, fall_gain):
    measure, calls = fake_sta(rise_gain, fall_gain)
    found = ring.iterate_slews(measure, first=50e-12, count=3)
    assert len(calls) == 3 and calls[0] == (50e-12, 50e-12)
    # the second pass takes the first pass's end slews, the rise input the rising end
    assert calls[1] == (pytest.approx(rise_gain * 1e-11 + 5e-12), pytest.approx(fall_gain * 1e-11 + 5e-12))
    rise, fall = calls[2]
    assert found["lap_rise"] == pytest.approx(1e-9 + 2 * rise)
    assert found["lap_fall"] == pytest.approx(0.8e-9 + 3 * fall)
    assert (rise > fall) == (rise_gain > fall_gain)
    # the input transitions given are those the last pass was timed with, and every pass is kept
    assert (found["input_rise_slew"], found["input_fall_slew"]) == (rise, fall)
    assert [(each["input_rise_slew"], each["input_fall_slew"]) for each in found["passes"]] == calls
    for before, after in zip(found["passes"], found["passes"][1:]):
        assert after["input_rise_slew"] == before["end_rise_slew"]
        assert after["input_fall_slew"] == before["end_fall_slew"]


# The error figure and its bound

def test_the_error_just_inside_and_just_past_ten_percent():
    assert ring.within_bound(ring.error_pct(1.0999e-9, 1e-9))
    assert not ring.within_bound(ring.error_pct(1.1001e-9, 1e-9))
    assert not ring.within_bound(ring.error_pct(0.8999e-9, 1e-9))
    with pytest.raises(DriftError):
        ring.error_pct(1e-9, 0.0)


# The states of the ring

def timing_row(quantity, state, pin="A1"):
    return {"cell": ring.A221OI, "quantity": quantity,
            "conditions": f"related_pin={pin};timing_sense=negative_unate;state={state};slew_ns=0.01;load_pf=0.001"}


def test_the_slowest_state_is_the_one_most_entries_carry_in_both_orders():
    rows = [timing_row("cell_rise", "A21B11B20C10")] * 3 + [timing_row("cell_rise", "A21B10B20C10")] * 2 + \
        [timing_row("cell_fall", "A21B10B20C10")] * 2 + [timing_row("cell_fall", "A21B11B20C10")] * 3
    assert ring.slowest_states(rows, ring.A221OI, "A1") == ("A21B11B20C10", "A21B11B20C10")
    rows = [timing_row("cell_rise", "A21B10B20C10")] * 3 + [timing_row("cell_rise", "A21B11B20C10")] * 2 + \
        [timing_row("cell_fall", "A21B10B20C10")]
    assert ring.slowest_states(rows, ring.A221OI, "A1") == ("A21B10B20C10", "A21B10B20C10")
    with pytest.raises(DriftError, match="no cell_fall rows"):
        ring.slowest_states(rows[:5], ring.A221OI, "A1")


def test_a_state_that_fights_the_ring_fails():
    assert ring.parse_state("A21B11B20C10", ["A1", "A2", "B1", "B2", "C1"]) == {"A2": 1, "B1": 1, "B2": 0, "C1": 0}
    (mux,) = [stage for stage in ring.STAGES if stage.cell == ring.MUX2I]
    assert ring.side_inputs(mux, {"A1": 1, "S": 0}) == {"S": 0, "A1": 1}
    with pytest.raises(DriftError, match="sets S to 1"):
        ring.side_inputs(mux, {"A1": 0, "S": 1})
    with pytest.raises(DriftError, match="not pin names"):
        ring.parse_state("A2xB1", ["A1", "A2", "B1"])


# The committed netlist and SPEF, read back by OpenSTA

def test_the_committed_ring_files_are_the_generator_s(tmp_path):
    from uxmal_drift import cli

    netlist = ring.open_verilog(tmp_path / "ring_open.v", cli.RING_GENERATOR)
    spef = ring.spef(tmp_path / "ring.spef", cli.RING_GENERATOR)
    assert netlist.read_text() == (ROOT / cli.RING_NETLIST).read_text()
    assert spef.read_text() == (ROOT / cli.RING_SPEF).read_text()


def read_back(spef, tmp_path):
    sides = {stage.instance: ring.side_inputs(stage, {}) for stage in ring.STAGES + (ring.LOAD_STAGE,)}
    sides["u2"].update({"A2": 1, "B1": 1, "B2": 0, "C1": 0})
    sides["u3"].update({"A1": 1})
    environment = ring.sta_environment(ROOT / "lib" / "uxmal_tt.lib", ROOT / "ring" / "ring_open.v",
                                       ring.case_values(sides), 50e-12, 50e-12, spef_path=spef)
    return ring.run_sta(ring.tcl_script(), environment, tmp_path, "sta.log")


def test_the_spef_is_read_back_with_every_net_annotated_at_two_femtofarads(tmp_path):
    output = read_back(ROOT / "ring" / "ring.spef", tmp_path)
    assert ring.annotation_faults(output) == []
    assert not [line for line in output.splitlines() if line.startswith(("Warning", "Error"))]


def test_a_spef_with_a_cap_and_no_res_loses_the_capacitance_and_fails(tmp_path):
    output = read_back(CASES / "ring_no_res.spef", tmp_path)
    faults = ring.annotation_faults(output)
    assert "n1 has wire capacitance 0-0 pF, the SPEF 0.002 pF" in faults or \
        any(fault.startswith("n1 has wire capacitance 0") for fault in faults), faults


def test_a_missing_annotation_report_fails():
    faults = ring.annotation_faults("Net n1\n Wire capacitance: 0.002\n", nets=["n1"])
    assert faults == ["no count of unannotated drivers in report_parasitic_annotation",
                      "no count of partially unannotated drivers in report_parasitic_annotation"]


# One lap by hand: two clkinv_8 stages, our tables against OpenSTA

CHAIN = """module chain (in, out);
  input in;
  output out;
  wire n1;
  sky130_fd_sc_hd__clkinv_8 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__clkinv_8 u2 (.A(n1), .Y(out));
endmodule
"""

CHAIN_STA = """read_liberty {liberty}
read_verilog {netlist}
link_design chain
create_clock -name vclk -period 1000
set_input_delay 0 -clock vclk [get_ports in]
set_input_transition 0.07 [get_ports in]
set_load 0.005 [get_ports out]
report_checks -unconstrained -to [get_ports out] -format end
puts "uxmal out_rise [get_property [get_pins u2/Y] arrival_max_rise]"
puts "uxmal out_fall [get_property [get_pins u2/Y] arrival_max_fall]"
puts "uxmal done"
"""


def by_hand(path, first, second):
    """The chain's delay for a rising input: u1 gives `first` (cell_fall for an inverter) into
    u2's A, whose fall capacitance is its load, and u2 gives `second` into 5 fF."""
    (group,) = liberty.read_timing(path, "sky130_fd_sc_hd__clkinv_8")
    library = liberty.parse(Path(path).read_text(), str(path))
    (cell,) = [c for c in library.children("cell") if c.names[0] == "sky130_fd_sc_hd__clkinv_8"]
    (pin,) = [p for p in cell.children("pin") if p.names[0] == "A"]
    edge = "fall" if first == "cell_fall" else "rise"
    load = pin.number(f"{edge}_capacitance")

    def table(name, slew, cap):
        slews, loads, values = group["tables"][name]
        return vivo.interpolate([slews, loads], lambda grid: values[slews.index(grid[0])][loads.index(grid[1])],
                                (slew, cap))

    transition = "fall_transition" if first == "cell_fall" else "rise_transition"
    return table(first, 0.07, load) + table(second, table(transition, 0.07, load), 0.005)


def test_one_lap_by_hand_against_opensta_and_a_swapped_edge_fails(tmp_path):
    path = ROOT / "lib" / "uxmal_tt.lib"
    netlist = tmp_path / "chain.v"
    netlist.write_text(CHAIN)
    script = tmp_path / "chain.tcl"
    script.write_text(CHAIN_STA.format(liberty=path, netlist=netlist))
    values, warnings = ring.read_sta(ring.run_sta(script, {}, tmp_path, "chain.log"), ["out_rise", "out_fall"])
    assert warnings == []
    hand = by_hand(path, "cell_fall", "cell_rise")
    print(f"OpenSTA {values['out_rise']:.6f} ns, by hand {hand:.6f} ns")
    assert abs(values["out_rise"] - hand) <= 0.1e-3
    swapped = by_hand(path, "cell_rise", "cell_fall")
    assert abs(values["out_rise"] - swapped) > 0.1e-3


# ring.csv: its rows keyed by what they measure, so that trap and gear meet (design review C3)

# the tt periods of baseline/tt-trap and tt-gear, in ns
PERIODS = {"trap": (1.71102, 1.74199), "gear": (1.71103, 1.74192)}


def fake_corner(tmp_path, monkeypatch):
    """cli.ring_corner with its runs replaced by the periods above, and our timing Liberty of
    each method where the build keeps it, build/lib/timing/ and build/lib/timing/gear/."""
    from uxmal_drift import cli

    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    for method in PERIODS:
        path = cli.timing_library_path("tt", method)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text('/* a stand-in */\nlibrary ("uxmal_timing_tt") {\n}\n')
    monkeypatch.setattr(cli, "ring_sides", lambda corner, method: ({}, {"u2": ("A21B11B20C10", "A21B10B20C10")}))
    monkeypatch.setattr(cli, "ring_left_out", lambda corner: [ring.EBUFN])

    def period(kit, corner, method, sides, run_dir, models=None, options=""):
        return PERIODS[method][0] * 1e-9

    def prediction(kit, corner, sides, run_dir, with_figures=True, method="trap"):
        total = PERIODS[method][1] * 1e-9
        passes = [{"lap_rise": 0.55 * total, "lap_fall": 0.45 * total, "input_rise_slew": rise,
                   "input_fall_slew": fall, "end_rise_slew": 60e-12, "end_fall_slew": 40e-12}
                  for rise, fall in ((50e-12, 50e-12), (60e-12, 40e-12), (60e-12, 40e-12))]
        ours = ring.Prediction(0.55 * total, 0.45 * total, 60e-12, 40e-12, [], passes)
        figures = {"kit": ring.Prediction(0.5 * total, 0.5 * total, 60e-12, 40e-12, ["a warning"]),
                   "z_zero": ring.Prediction(0.5 * total, 0.45 * total, 60e-12, 40e-12, [])}
        return ours, (0.55 * total, 0.45 * total), figures

    monkeypatch.setattr(cli, "ring_period", period)
    monkeypatch.setattr(cli, "ring_prediction", prediction)
    return cli


def test_the_trap_and_gear_ring_rows_of_a_corner_meet_and_give_their_difference(tmp_path, monkeypatch):
    from uxmal_drift import baseline, results
    from uxmal_drift.kit import Kit

    cli = fake_corner(tmp_path, monkeypatch)
    for method in PERIODS:
        rows, _ = cli.ring_corner(Kit(), "tt", method)
        results.write_csv(cli.results_dir("tt", method) / "ring.csv", cli.RING_FIELDS, rows)
    scope = baseline.scope_of(["ring"], ["ring"], ["tt"], list(PERIODS))
    rows, absent = cli.run_rows(Kit(), scope)
    assert absent == []
    by_method = {method: {baseline.key(row)[:2] + baseline.key(row)[3:]: row for row in rows if row["method"] == method}
                 for method in PERIODS}
    assert sorted(by_method["trap"]) == sorted(by_method["gear"])
    assert {row["quantity"] for row in by_method["trap"].values()} == {"period_ngspice", "period_predicted"}
    (predicted,) = [row for row in by_method["trap"].values() if row["quantity"] == "period_predicted"]
    assert predicted["conditions"] == "liberty=uxmal_timing_tt"

    differences = baseline.method_differences(rows, vdd_of=lambda corner: 1.8)
    ratio, row_key = differences["ring", "-", "tt"]
    # the larger of the two differences over its threshold, 1% of trap's period, is the predicted one's
    assert row_key[5] == "period_predicted"
    assert ratio == pytest.approx(abs(1.74192 - 1.74199) / (0.01 * 1.74199))


def test_the_ring_rows_keep_every_pass_of_the_slew_iteration(tmp_path, monkeypatch):
    from uxmal_drift.kit import Kit

    cli = fake_corner(tmp_path, monkeypatch)
    rows, _ = cli.ring_corner(Kit(), "tt", "trap")
    slews = [(row["quantity"], row["edge"], row["conditions"], row["value"]) for row in rows
             if row["quantity"].endswith("_slew")]
    assert slews == [(f"{which}_slew", edge, f"pass={number}", value)
                     for number, (inputs, ends) in enumerate(((("0.05", "0.05"), ("0.06", "0.04")),
                                                              (("0.06", "0.04"), ("0.06", "0.04")),
                                                              (("0.06", "0.04"), ("0.06", "0.04"))), start=1)
                     for which, values in (("input", inputs), ("end", ends))
                     for edge, value in zip(("rise", "fall"), values)]
    (left,) = [row for row in rows if row["quantity"] == "left_out"]
    assert left["value"] == "ebufn_4"
