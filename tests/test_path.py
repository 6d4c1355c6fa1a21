from collections import Counter
from pathlib import Path

import pytest

from uxmal_drift import DriftError, driver, liberty, netlist, path, spice
from uxmal_drift.cells import default_thresholds
from uxmal_drift.kit import Kit

ROOT = Path(__file__).parents[1]
NAND3 = path.chain_of("nand3_1")
CLKINV = path.chain_of("clkinv_8")


# The chain

def test_every_stage_net_has_a_fanout_of_four_and_the_pins_take_turns():
    found = path.instances(NAND3)
    assert len(found) == 15 + 15 * 3 + 1
    loads = Counter(input_net for _, _, input_net, _, _ in found)
    assert loads["in"] == 1
    assert all(loads[path.stage_net(stage)] == 4 for stage in range(1, 16))
    stages = [pin for _, pin, _, _, is_stage in found if is_stage]
    assert stages[:4] == ["A", "B", "C", "A"]
    # each stage net drives one pin of each kind besides the next stage
    for stage in range(1, 16):
        pins = sorted(pin for _, pin, input_net, _, is_stage in found
                      if input_net == path.stage_net(stage) and not is_stage)
        assert pins == (["A", "B", "C"] if stage < 15 else ["A", "A", "B", "C"])
    assert [pin for _, pin, _, _, _ in path.instances(CLKINV)] == ["A"] * 61


@pytest.mark.parametrize("pin", ["A", "B", "C"])
def test_a_chain_on_one_pin_drives_every_stage_on_it_and_keeps_a_receiver_on_each_pin(pin):
    chain = path.chain_of(f"nand3_1_{pin}")
    found = path.instances(chain)
    assert len(found) == 15 + 15 * 3 + 1
    assert [stage_pin for _, stage_pin, _, _, is_stage in found if is_stage] == [pin] * 15
    for stage in range(1, 16):
        pins = sorted(receiver for _, receiver, input_net, _, is_stage in found
                      if input_net == path.stage_net(stage) and not is_stage)
        assert pins == (["A", "B", "C"] if stage < 15 else sorted(["A", "B", "C", pin]))
    others = sorted({"A", "B", "C"} - {pin})
    assert (f"sky130_fd_sc_hd__nand3_1 s2 (.{pin}(n1), .Y(n2), .{others[0]}(high), .{others[1]}(high));"
            in path.verilog(chain))


def test_every_cell_chained_in_turn_is_also_chained_on_each_pin_alone():
    names = {chain.name for chain in path.CHAINS}
    assert len(names) == len(path.CHAINS)
    for chain in path.CHAINS:
        if len(chain.pins) > 1:
            assert {f"{chain.name}_{pin}" for pin in chain.pins} <= names


def test_a_chain_without_three_receivers_a_stage_or_an_unknown_name_fails():
    for receivers in (("A", "B"), ("A", "B", "C", "A")):
        chain = path.Chain("nand3_1_bad", NAND3.cell, ("A",), receivers, NAND3.held, "Y")
        with pytest.raises(DriftError, match="receivers a stage"):
            path.instances(chain)
    with pytest.raises(DriftError, match="no timed-path chain"):
        path.chain_of("nand3_1_D")


def test_the_verilog_holds_the_side_inputs_high_through_one_port():
    text = path.verilog(NAND3)
    assert text.startswith("module path_chain (in, high);")
    assert text.count("sky130_fd_sc_hd__nand3_1 ") == 61
    assert "sky130_fd_sc_hd__nand3_1 s2 (.B(n1), .Y(n2), .A(high), .C(high));" in text
    assert path.verilog(CLKINV).startswith("module path_chain (in);")


@pytest.mark.parametrize("stages, rise_out", [(9, "fall"), (15, "fall"), (2, "rise"), (1, "fall")])
def test_each_stage_inverts(stages, rise_out):
    assert path.output_edge(stages, "rise") == rise_out
    assert path.output_edge(stages, "fall") == ("rise" if rise_out == "fall" else "fall")


# The judgement

def test_the_error_just_inside_and_just_past_ten_percent_either_way():
    assert path.within_bound(path.error_pct(1.0999e-9, 1e-9))
    assert path.within_bound(path.error_pct(0.9001e-9, 1e-9))
    assert not path.within_bound(path.error_pct(1.1001e-9, 1e-9))
    assert not path.within_bound(path.error_pct(0.8999e-9, 1e-9))
    assert path.error_pct(0.9e-9, 1e-9) == pytest.approx(-10.0)


def test_a_path_that_ngspice_did_not_time_fails():
    for simulated in (0.0, -1e-9, float("nan")):
        with pytest.raises(DriftError, match="path delay"):
            path.error_pct(1e-9, simulated)


@pytest.mark.parametrize("errors, expected", [
    ({("a", 9, "rise"): -10.3, ("a", 15, "rise"): 4.0}, (("a", 9, "rise"), -10.3)),
    ({("a", 9, "rise"): 4.0, ("a", 15, "rise"): -10.3}, (("a", 15, "rise"), -10.3)),
    ({("a", 9, "rise"): 10.3, ("a", 15, "rise"): -4.0}, (("a", 9, "rise"), 10.3)),
    ({("a", 9, "rise"): -5.0, ("a", 15, "rise"): 5.0}, (("a", 9, "rise"), -5.0)),
])
def test_the_worst_path_is_the_largest_error_either_way_in_both_orders(errors, expected):
    assert path.worst(errors) == expected


def test_no_path_to_judge_fails():
    with pytest.raises(DriftError, match="no timed path"):
        path.worst({})


# OpenSTA's output

def sta_text(value="2.41", done=True, warning=False):
    # stage k's output rises at 0.27 k + 0.09 ns and falls at 0.27 k - 0.02 ns; n9_fall is `value`
    lines = ["Startpoint: in"]
    for stage in range(9, 16):
        lines += [f"uxmal n{stage}_rise {0.27 * stage + 0.09:.2f}",
                  f"uxmal n{stage}_fall {value if stage == 9 else f'{0.27 * stage - 0.02:.2f}'}"]
    if warning:
        lines.insert(0, "Warning: path_chain.v line 3, module nokit not found.")
    if done:
        lines.append("uxmal done")
    return "\n".join(lines)


def test_the_arrivals_are_read_by_edge_and_each_input_edge_takes_the_inverted_one():
    delays = path.sta_delays(path.read_sta(sta_text()))
    assert delays[9, "rise"] == pytest.approx(2.41e-9, rel=1e-9, abs=0)
    assert delays[9, "fall"] == pytest.approx(2.52e-9, rel=1e-9, abs=0)
    assert delays[15, "rise"] == pytest.approx(4.03e-9, rel=1e-9, abs=0)
    # an even stage count ends on the input's own edge
    assert delays[10, "rise"] == pytest.approx(2.79e-9, rel=1e-9, abs=0)
    assert delays[10, "fall"] == pytest.approx(2.68e-9, rel=1e-9, abs=0)
    assert sorted({stages for stages, _ in delays}) == list(range(9, 16))


@pytest.mark.parametrize("text, message", [
    (sta_text(value="inf"), "gave inf for n9_fall"),
    (sta_text(value="2.4e"), "no number for n9_fall"),
    (sta_text(done=False), "stopped before the end of tcl/path.tcl"),
    (sta_text(warning=True), "OpenSTA warns"),
    ("uxmal n9_rise 2.5\nuxmal done", "no number for n9_fall, n10_rise, n10_fall, n11_rise"),
])
def test_garbled_or_partial_sta_output_fails(text, message):
    with pytest.raises(DriftError, match=message):
        path.sta_delays(path.read_sta(text))


# ngspice's waveforms

def chain_columns(delays, vdd=1.8, slew=100e-12, window=3e-9, step=1e-12, stuck=None):
    """A made-up chain whose stage k output is the input ramp, inverted k times, delayed by
    delays[k]; `stuck` leaves that stage at its first rail."""
    thresholds = default_thresholds()
    edges = path.edges(window, slew, thresholds, driver.RAMP)
    stop = edges[-1][2]
    times = [step * index for index in range(int(stop / step) + 1)]
    ramp = slew / 0.6

    def input_level(time):
        (_, rise_start, fall_start), _ = edges
        if time < fall_start:
            return vdd * min(max((time - rise_start) / ramp, 0.0), 1.0)
        return vdd * (1.0 - min(max((time - fall_start) / ramp, 0.0), 1.0))

    columns = {"time": times, "in": [input_level(time) for time in times]}
    for stage, delay in delays.items():
        levels = [input_level(time - delay) for time in times]
        if stage % 2:
            levels = [vdd - level for level in levels]
        if stage == stuck:
            levels = [levels[0]] * len(times)
        columns[path.stage_net(stage)] = levels
    return columns, thresholds, window


def test_the_simulated_delay_is_the_fifty_percent_crossing_by_hand():
    columns, thresholds, window = chain_columns({stage: 0.125e-9 * stage + 0.109e-9 for stage in range(9, 16)})
    delays = path.simulated_delays(columns, NAND3, 1.8, thresholds, window, driver.RAMP)
    assert sorted({stages for stages, _ in delays}) == list(range(9, 16))
    assert delays[9, "rise"] == pytest.approx(1.234e-9, abs=1e-15)
    assert delays[9, "fall"] == pytest.approx(1.234e-9, abs=1e-15)
    assert delays[10, "rise"] == pytest.approx(1.359e-9, abs=1e-15)
    assert delays[15, "fall"] == pytest.approx(1.984e-9, abs=1e-15)


def test_a_stage_that_never_switches_or_is_missing_fails():
    every = {stage: 0.125e-9 * stage for stage in range(9, 16)}
    columns, thresholds, window = chain_columns(every, stuck=15)
    with pytest.raises(DriftError, match="stage 15 at 1.8000 V at the end of the rise window"):
        path.simulated_delays(columns, NAND3, 1.8, thresholds, window, driver.RAMP)
    columns, thresholds, window = chain_columns({stage: delay for stage, delay in every.items() if stage != 12})
    with pytest.raises(DriftError, match="n12 was not written"):
        path.simulated_delays(columns, NAND3, 1.8, thresholds, window, driver.RAMP)


# One stage against a second measurement and a hand calculation

def bilinear(slews, loads, values, slew, load):
    i = max(k for k in range(len(slews) - 1) if slews[k] <= slew)
    j = max(k for k in range(len(loads) - 1) if loads[k] <= load)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


MEASURE = """meas tran ours_rise trig v(in) val=0.9 rise=1 targ v(n1) val=0.9 fall=1
meas tran ours_fall trig v(in) val=0.9 fall=1 targ v(n1) val=0.9 rise=1
wrdata"""


def test_one_stage_in_ngspice_against_its_own_meas(tmp_path):
    """The chain's first stage on the kit's netlist at tt, read by our crossing code and by
    ngspice's .meas on the same run: a swapped edge or threshold would differ by tens of ps."""
    kit = Kit()
    subckt = netlist.read_subckt(kit.cell_netlist, NAND3.cell)
    deck = path.deck_text(NAND3, subckt, f'.lib "{kit.models}" tt', {kit.cell_netlist}, 25, 1.8, "trap",
                          8.56e-15, 1e-9, default_thresholds(), driver.RAMP, stages=1, measured=(1,))
    deck = deck.replace("wrdata", MEASURE, 1)
    output = spice.run(deck, tmp_path, name="path")
    from uxmal_drift import waveform

    columns = waveform.read_wrdata(tmp_path / "path.dat")
    ours = path.simulated_delays(columns, NAND3, 1.8, default_thresholds(), 1e-9, driver.RAMP, measured=(1,))
    measured = spice.parse_values(output, ["ours_rise", "ours_fall"])
    assert ours[1, "rise"] == pytest.approx(measured["ours_rise"], abs=0.2e-12)
    assert ours[1, "fall"] == pytest.approx(measured["ours_fall"], abs=0.2e-12)
    assert abs(ours[1, "rise"] - ours[1, "fall"]) > 5e-12


def test_one_stage_in_opensta_against_the_table_by_hand(tmp_path):
    """A rising input makes clkinv_8's output fall: OpenSTA's delay is cell_fall at the input
    slew and the load of 2 fF plus the fall capacitance of the four pins it drives."""
    library = ROOT / "lib" / "uxmal_tt.lib"
    (cell,) = [group for group in liberty.parse(library.read_text(), str(library)).children("cell")
               if group.names[0] == CLKINV.cell]
    (pin,) = [pin for pin in cell.children("pin") if pin.names[0] == "A"]
    (group,) = liberty.read_timing(library, CLKINV.cell)
    found = path.predict(CLKINV, library, 26.3e-15, tmp_path, stages=1, measured=(1,))
    for input_edge, table, capacitance in (("rise", "cell_fall", "fall_capacitance"),
                                           ("fall", "cell_rise", "rise_capacitance")):
        load = 0.002 + 4 * pin.number(capacitance)
        slews, loads, values = group["tables"][table]
        by_hand = bilinear(slews, loads, values, 0.1224745, load) * 1e-9
        assert found[1, input_edge] == pytest.approx(by_hand, abs=0.05e-12)
        other = "cell_rise" if table == "cell_fall" else "cell_fall"
        swapped = bilinear(slews, loads, group["tables"][other][2], 0.1224745, load) * 1e-9
        assert abs(found[1, input_edge] - swapped) > 1e-12
