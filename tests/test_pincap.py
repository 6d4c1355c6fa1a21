import dataclasses
import math
from pathlib import Path

import pytest

from uxmal_drift import DriftError, netlist, pincap, spice
from uxmal_drift.extract import extract_and_check
from uxmal_drift.kit import Kit

CASES = Path(__file__).parent / "cases"
NAND3 = "sky130_fd_sc_hd__nand3_1"
SUPPLIES = {"VPWR": "vdd", "VGND": "0"}

# Middle and ends of the kit's transition index for nand3_1, in seconds
SLEW = 0.122474e-9
KIT_SLEWS = [0.01e-9, 0.122474e-9, 1.5e-9]

LINEAR = {("total", "rise"): 4.0, ("total", "fall"): 4.0, ("static", "rise"): 3.0, ("static", "fall"): 3.0,
          ("miller", "rise"): 1.0, ("miller", "fall"): 1.0}
ONE_EDGE = {("total", "rise"): 4.0, ("total", "fall"): 3.0, ("static", "rise"): 3.0, ("static", "fall"): 3.0,
            ("miller", "rise"): 1.0, ("miller", "fall"): 0.0}


@pytest.fixture(scope="session")
def nand3(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nand3")
    return extract_and_check(Kit(), NAND3, folder / "extracted", folder / "runs")


def nand3_arc(extracted, folder, pin):
    """Setup at tt with the reference slew only, and the pin's one sensitizing arc."""
    setup, arcs = pincap.cell_setup(Kit(), NAND3, "tt", "trap", extracted, folder)
    setup = dataclasses.replace(setup, slews=[setup.slews[setup.reference]], reference=0)
    (arc,) = [arc for arc in arcs if arc.pin == pin]
    assert arc.clamp == ["Y"]
    return setup, arc


def hand_setup(name, folder, slews=(SLEW,)):
    path = CASES / f"pincap_{name}.spice"
    return pincap.Setup(cell=name, subckt=netlist.read_subckt(path, name), netlist=path, outputs=["OUT"],
                        supplies=dict(SUPPLIES), vdd=1.8, temp=25.0, method="trap", slews=list(slews),
                        reference=0, load=1e-15, derived_dir=folder)


def hand_arc(clamp="OUT"):
    return pincap.Arc("IN", {}, [clamp])


def femtofarads(record):
    return {(quantity, edge): record[f"{quantity}_{edge}"] * 1e15
            for quantity in ("total", "static", "miller") for edge in ("rise", "fall")}


def misses(record, expected):
    """Quantities off their hand value by more than 1% (1% of 1 fF for a zero)."""
    found = femtofarads(record)
    return [f"slew {record['slew'] * 1e9:.4g} ns {quantity} {edge} {found[quantity, edge]:.4f} fF "
            f"(hand {value} fF)"
            for (quantity, edge), value in expected.items()
            if abs(found[quantity, edge] - value) > 0.01 * max(value, 1.0)]


# Miller part by hand

def test_miller_hand_values(tmp_path):
    (record,), _ = pincap.measure(hand_setup("miller_linear", tmp_path), [hand_arc()], tmp_path / "run")
    assert not misses(record, LINEAR), misses(record, LINEAR)


def test_miller_on_one_edge_only(tmp_path):
    (record,), _ = pincap.measure(hand_setup("miller_one_edge", tmp_path), [hand_arc()], tmp_path / "run")
    found = femtofarads(record)
    assert not misses(record, ONE_EDGE), misses(record, ONE_EDGE)
    assert found["total", "rise"] - found["total", "fall"] > 0.9, found


def test_miller_hand_values_at_kit_slews(tmp_path):
    records, _ = pincap.measure(hand_setup("miller_linear", tmp_path, KIT_SLEWS), [hand_arc()], tmp_path / "run")
    found = [miss for record in records for miss in misses(record, LINEAR)]
    assert not found, found


def test_two_slews_of_one_loop(tmp_path):
    setup = hand_setup("miller_linear", tmp_path, [SLEW, 1.5e-9])

    # A second point run on the first point's edges would integrate a flat input
    first, second = (pincap.edge_times(setup.tstart, setup.ramp(slew), setup.settle) for slew in setup.slews)
    window = (second[3], second[3] + setup.ramp(setup.slews[1]) * setup.window_fraction("rise"))
    assert all(start + setup.ramp(setup.slews[0]) < window[0] or start > window[1] for start in first)

    records, facts = pincap.measure(setup, [hand_arc()], tmp_path / "run")
    names = [f"p{point}_d0_{tag}" for point in (0, 1) for tag in ("a", "wr", "b", "wf")]
    charges = spice.parse_values(Path(facts["log"]).read_text(), names)
    assert facts["transients"] == 2
    assert [record["slew"] for record in records] == setup.slews
    for record in records:
        assert not misses(record, LINEAR), (misses(record, LINEAR), charges)

    # A linear circuit takes the same charge in each window at any slew
    windows = {f"p{point} {edge}": (charges[f"p{point}_d0_w{edge[0]}"] - charges[f"p{point}_d0_{start}"]) * 1e15
               for point in (0, 1) for edge, start in (("rise", "a"), ("fall", "b"))}
    for charge in windows.values():
        assert abs(charge) == pytest.approx(4.0 * 0.8 * 1.8, rel=0.01), windows


# Static part

@pytest.mark.parametrize("name, clamp", [("miller_linear", "OUT"), ("clamp_fight", "inv_out")])
def test_static_by_ac_hand_values(tmp_path, name, clamp):
    static = pincap.static_by_ac(hand_setup(name, tmp_path), hand_arc(clamp), tmp_path / "ac", points=5)
    assert static["rise"] * 1e15 == pytest.approx(3.0, rel=0.001), static
    assert static["fall"] * 1e15 == pytest.approx(3.0, rel=0.001), static


def test_static_by_ac_needs_two_points(tmp_path):
    with pytest.raises(DriftError, match="miller_linear IN: static_by_ac needs at least 2 bias points"):
        pincap.static_by_ac(hand_setup("miller_linear", tmp_path), hand_arc(), tmp_path / "ac", points=1)


def test_static_part_against_ac(nand3, tmp_path):
    setup, arc = nand3_arc(nand3, tmp_path, "A")
    assert arc.state == {"B": 1, "C": 1}
    (record,), _ = pincap.measure(setup, [arc], tmp_path / "tran")
    static = pincap.static_by_ac(setup, arc, tmp_path / "ac")
    found = {edge: (record[f"static_{edge}"] * 1e15, static[edge] * 1e15) for edge in ("rise", "fall")}
    for edge in ("rise", "fall"):
        assert found[edge][1] == pytest.approx(found[edge][0], rel=0.02), found


# Preconditioning

def test_preconditioning_closes_the_settled_gap(nand3, tmp_path):
    setup, arc = nand3_arc(nand3, tmp_path, "C")
    assert arc.state == {"A": 1, "B": 1}
    (primed,), _ = pincap.measure(setup, [arc], tmp_path / "primed")
    (bare,), _ = pincap.measure(setup, [arc], tmp_path / "bare", preconditioned=False, check=False)
    found = "; ".join(
        f"{name}: settled rise {record['total_settled_rise'] * 1e15:.4f} fF, "
        f"fall {record['total_settled_fall'] * 1e15:.4f} fF, gap {record['d_settled_gap'] * 100:.3f}%"
        for name, record in (("preconditioned", primed), ("not preconditioned", bare)))
    assert primed["d_settled_gap"] <= pincap.SETTLED_GAP_LIMIT, found
    assert bare["d_settled_gap"] > primed["d_settled_gap"], found
    assert bare["d_settled_gap"] > pincap.SETTLED_GAP_LIMIT, found


# Clamps

def test_clamp_fighting_a_driven_node(tmp_path):
    setup = hand_setup("clamp_fight", tmp_path)
    (record,), _ = pincap.measure(setup, [hand_arc("inv_out")], tmp_path / "free", check=False)
    currents = {edge: current for (node, edge), (level, current) in record["clamp"].items()}
    assert all(abs(current) > 1e3 * pincap.CLAMP_CURRENT_LIMIT for current in currents.values()), currents

    with pytest.raises(DriftError, match=r"clamp inv_out \(rise\): clamp carries .* nA .*\(limit 1 nA\)"):
        pincap.measure(setup, [hand_arc("inv_out")], tmp_path / "checked")


def test_clamp_current_resolved_behind_edge_charge(tmp_path):
    setup = hand_setup("clamp_leak", tmp_path)
    (record,), _ = pincap.measure(setup, [hand_arc()], tmp_path / "free", check=False)
    currents = {edge: current * 1e9 for (node, edge), (level, current) in record["clamp"].items()}
    assert sorted(currents) == ["fall", "rise"]
    assert all(abs(current) == pytest.approx(1.03, rel=0.002) for current in currents.values()), currents

    with pytest.raises(DriftError, match=r"clamp OUT \(rise\): clamp carries -1\.03 nA"):
        pincap.measure(setup, [hand_arc()], tmp_path / "checked")


def test_clamp_creep_needs_the_hold(nand3, tmp_path):
    # a_193_47# behind B's off NMOS still charges through A's when the run stops at the settle time
    setup, arc = nand3_arc(nand3, tmp_path, "B")
    short = dataclasses.replace(setup, hold=0.0)
    (record,), _ = pincap.measure(short, [arc], tmp_path / "short", check=False)
    creep = abs(record["clamp"]["Y", "rise"][1])
    assert creep > pincap.CLAMP_CURRENT_LIMIT, f"clamp current at the settle time {creep * 1e9:.3f} nA"
    (record,), _ = pincap.measure(setup, [arc], tmp_path / "held")
    held = abs(record["clamp"]["Y", "rise"][1])
    assert held <= pincap.CLAMP_CURRENT_LIMIT < creep, f"{held * 1e9:.3f} nA after the hold"


def test_clamp_on_a_supply_fails(tmp_path):
    with pytest.raises(DriftError, match="miller_linear IN: clamp node VPWR is a supply"):
        pincap.measure(hand_setup("miller_linear", tmp_path), [hand_arc("VPWR")], tmp_path / "run")


# Worst state

@pytest.mark.parametrize("values, state", [({"A0": 2e-15, "A1": 3e-15}, "A1"), ({"A0": 3e-15, "A1": 2e-15}, "A0")])
def test_worst_state_is_the_largest(values, state):
    assert pincap.worst_state(values) == (state, values[state])


def test_worst_state_tie_goes_to_first_sorted():
    assert pincap.worst_state({"B1": 2e-15, "A1": 2e-15}) == ("A1", 2e-15)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_worst_state_non_finite_fails(bad):
    with pytest.raises(DriftError, match="state B1: value is not finite"):
        pincap.worst_state({"A1": 2e-15, "B1": bad})


def test_worst_state_empty_fails():
    with pytest.raises(DriftError, match="no sensitizing state"):
        pincap.worst_state({})


def record(state, rise, fall, point=1, pin="A"):
    return {"pin": pin, "state": state, "point": point, "total_rise": rise, "total_fall": fall}


@pytest.mark.parametrize("order", [1, -1])
def test_liberty_values_pick_each_edge(order):
    records = [record("B0C1", 2e-15, 3e-15), record("B1C0", 3e-15, 2e-15), record("B1C1", 9e-15, 9e-15, point=0)]
    values = pincap.liberty_values(records[::order], reference=1)
    assert values == {"A": {"rise": ("B1C0", 3e-15), "fall": ("B0C1", 3e-15)}}


def test_liberty_values_non_finite_fails():
    with pytest.raises(DriftError, match="not finite"):
        pincap.liberty_values([record("B0C1", 2e-15, 3e-15), record("B1C0", math.nan, 2e-15)], reference=1)


def test_liberty_values_without_records_fails():
    with pytest.raises(DriftError):
        pincap.liberty_values([], reference=1)


def test_liberty_values_without_the_reference_point_fails():
    with pytest.raises(DriftError):
        pincap.liberty_values([record("B0C1", 2e-15, 3e-15, point=0)], reference=1)


def test_rows_of_a_pin_without_static_run(tmp_path):
    setup = hand_setup("miller_linear", tmp_path)
    base = {"pin": "Z", "state": "A0", "slew": SLEW, "point": 0, "total_rise": 8e-15, "total_fall": 7e-15,
            "total_settled_rise": 9e-15, "total_settled_fall": 9e-15, "d_settled_gap": 1e-4, "clamp": {}}
    clamped = base | {"pin": "A", "static_rise": 2e-15, "static_fall": 2e-15, "miller_rise": 6e-15,
                      "miller_fall": 5e-15, "s_settled_gap": 1e-4, "m_settled_gap": 1e-4}
    quantities = {(row["pin"], row["quantity"]) for row in pincap.result_rows(setup, [base, clamped])}
    assert {quantity for pin, quantity in quantities if pin == "Z"} == {"total", "settled", "settled_gap", "liberty"}
    assert {("A", "static"), ("A", "miller"), ("A", "static_settled_gap")} <= quantities


# Limits

@pytest.mark.parametrize("sign", [1, -1])
def test_settled_gap_just_past_the_limit_fails(sign):
    rise, fall = 1 + sign * 0.002505, 1 - sign * 0.002505
    with pytest.raises(DriftError, match=r"pin X: settled rise and fall differ by 0\.501% \(limit 0\.5%\)"):
        pincap.check_settled(rise * 1e-15, -fall * 1e-15, "pin X")


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_gap_just_inside_the_limit_passes(sign):
    rise, fall = 1 + sign * 0.002495, 1 - sign * 0.002495
    assert pincap.check_settled(rise * 1e-15, -fall * 1e-15, "pin X") == pytest.approx(0.00499)


def test_settled_charge_zero_fails():
    with pytest.raises(DriftError, match="settled charge is zero"):
        pincap.check_settled(0.0, 0.0, "pin X")


@pytest.mark.parametrize("current", [1.001e-9, -1.001e-9, math.nan])
def test_clamp_current_just_past_the_limit_fails(current):
    with pytest.raises(DriftError, match=r"clamp Y: clamp carries .* nA at the end of the run \(limit 1 nA\)"):
        pincap.check_clamp(current, "clamp Y")


@pytest.mark.parametrize("current", [0.999e-9, -0.999e-9, 0.0])
def test_clamp_current_just_inside_the_limit_passes(current):
    assert pincap.check_clamp(current, "clamp Y") == current


@pytest.mark.parametrize("text, expected", [("", ""), ("reltol=1e-4  abstol=1e-14", "reltol=1e-4 abstol=1e-14")])
def test_ngspice_options_reach_the_deck_as_name_value_words(tmp_path, text, expected):
    from uxmal_drift import cells

    assert cells.spice_options(text) == expected
    # the cell view that every bench deck takes its .option line from, as the CLI passes them down
    view = cells.setup(Kit(), NAND3, "tt", "trap", Kit().cell_netlist, tmp_path, text)
    assert view.options == expected


@pytest.mark.parametrize("text", ["reltol", "reltol=1e-4\n.include x", "reltol=1e-4 .end"])
def test_a_garbled_ngspice_option_fails(tmp_path, monkeypatch, capsys, text):
    from uxmal_drift import cells, cli

    with pytest.raises(DriftError, match="is not name=value"):
        cells.spice_options(text)
    with pytest.raises(DriftError, match="is not name=value"):
        cells.setup(Kit(), NAND3, "tt", "trap", Kit().cell_netlist, tmp_path, text)
    # the command stops before any job with the option named
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    assert cli.main(["--spice-options", text, "pincap", "--cells", "nand3_1", "--corners", "tt"]) == 1
    assert "is not name=value" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()
