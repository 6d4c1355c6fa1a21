import math
from pathlib import Path

import pytest

from uxmal_drift import DriftError, cells, cli, firststage, netlist, spice, victim, vivo
from uxmal_drift.extract import extract_and_check
from uxmal_drift.kit import Kit

GRIDS = Path(__file__).parents[1] / "grids" / "vivo.csv"


# Solver against ngspice on a linear first stage

LINEAR_DECK = """* victim on a linear receiver: pin capacitance, Miller capacitance, linear output stage
vvdd vdd 0 {vdd}
va att 0 pwl(0 0 100p 0 {end} {vdd})
cc att in {cc}
rv in 0 {r}
cs in 0 {cs}
cm in o {cm}
co o 0 {co}
* I into o = g (quiet - vo) - gain g v
vq q 0 {quiet}
rg q o {rg}
gm o 0 in 0 {gm}
.ic v(o)={quiet} v(in)=0
.control
set num_threads=1
option numdgt=9
tran 0.01p 600p 0 0.01p uic
meas tran peak max v(in)
.endc
.end
"""


def test_solver_with_miller_and_a_linear_stage_matches_ngspice(tmp_path):
    vdd, r, cc, cs, cm, co, g, gain, quiet, ramp = 1.8, 10e3, 3e-15, 1.5e-15, 0.8e-15, 6e-15, 2e-4, 3.0, 1.8, 20e-12
    deck = LINEAR_DECK.format(vdd=vdd, end=spice.number(100e-12 + ramp), cc=cc, r=r, cs=cs, cm=cm, co=co,
                              quiet=quiet, rg=1 / g, gm=gain * g)
    output = spice.run(deck, tmp_path, name="linear")
    simulated = spice.parse_values(output, ["peak"])["peak"]

    axis = (-0.5, vdd + 0.5)
    current = victim.Surface(axis, axis, tuple(tuple(g * (quiet - vo) - gain * g * v for vo in axis) for v in axis))
    stage = victim.Stage("o", victim.Curve(axis, (cm, cm)), current, co, quiet)
    receiver = victim.Receiver("nokit_cell", "A", "VL", vdd, victim.Curve(axis, (cs * axis[0], cs * axis[1])), (stage,))
    predicted = victim.solve(receiver, victim.Attack(r, cc, ramp)).height
    assert predicted == pytest.approx(simulated, rel=2e-3)
    # the Miller part counts: without it the peak is clearly higher
    bare = victim.Receiver("nokit_cell", "A", "VL", vdd, victim.Curve(axis, (cs * axis[0], cs * axis[1])))
    assert victim.solve(bare, victim.Attack(r, cc, ramp)).height > 1.05 * simulated


# Reading the rows

def linear_rows(vdd=1.8, sense="VL", drop=None, change=None, cell="nokit_cell", pin="A", state="B1", charge=2.0):
    """Rows of a made-up receiver: 2 fF clamped, Miller 0.5 fF, node 10 fF, and a linear
    inverting stage whose output rests at the rail opposite to the pin's."""
    rows = []

    def add(quantity, value, unit, **where):
        conditions = ";".join(f"{key}={text}" for key, text in {"state": state, **where}.items())
        rows.append({"cell": cell, "pin": pin, "quantity": quantity, "sense": sense,
                     "conditions": conditions, "value": f"{value:.9g}", "unit": unit})

    pins, outputs = firststage.pin_axis(vdd), firststage.output_axis(vdd)
    for v in pins:
        add("clamped_charge", charge * v, "fC", v=f"{v:.6g}")
    rest = vdd if sense == "VL" else 0.0
    add("quiet_level", rest, "V", node="Y")
    add("node_capacitance", 10.5, "fF", node="Y")
    for v in pins:
        add("miller_capacitance", 0.5, "fF", node="Y", v=f"{v:.6g}")
    for v in pins:
        for vo in outputs:
            add("dc_current", 100.0 * (rest - vo) - 300.0 * (v - vdd + rest), "uA", node="Y", v=f"{v:.6g}",
                vo=f"{vo:.6g}")
    if drop is not None:
        rows = [row for row in rows if not (row["quantity"] == drop[0] and row["conditions"].endswith(drop[1]))]
    if change is not None:
        quantity, where, value = change
        for row in rows:
            if row["quantity"] == quantity and row["conditions"].endswith(where):
                row["value"] = value
    return rows


def test_rows_give_the_receiver_back():
    receiver = firststage.receivers_from_rows(linear_rows(), 1.8, ports=["A", "B", "Y"])["A", "VL"]
    assert receiver.state == (("B", 1),)
    (stage,) = receiver.stages
    assert stage.capacitance == pytest.approx(10e-15)
    assert stage.miller(0.7)[0] == pytest.approx(0.5e-15)
    # the Miller charge is taken out of the clamped charge: 2 fF - 0.5 fF
    assert receiver.charge(0.9)[0] == pytest.approx(1.5e-15 * 0.9)
    assert stage.current(0.0, 1.8)[0] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("drop, change, message", [
    (("clamped_charge", "v=0.9"), None, "no clamped_charge at v 0.9"),
    (("dc_current", "v=0.9;vo=0.45"), None, "no dc_current at node Y v 0.9 vo 0.45"),
    (("quiet_level", "node=Y"), None, "no quiet_level at node Y"),
    (None, ("clamped_charge", "v=0.9", "garbled"), "is not a number"),
    (None, ("clamped_charge", "v=0.9", "1.0"), "clamped charge does not rise with the pin voltage at 0.9 V"),
    (None, ("node_capacitance", "node=Y", "0.4"), "own capacitance"),
    (None, ("miller_capacitance", "v=0", "nan"), "not finite"),
])
def test_missing_or_garbled_rows_fail_with_the_item(drop, change, message):
    with pytest.raises(DriftError, match=message):
        firststage.receivers_from_rows(linear_rows(drop=drop, change=change), 1.8)


@pytest.mark.parametrize("at_rail, passes", [(1e-18, True), (0.0, False), (-1e-18, False)])
def test_miller_curve_just_past_its_limit(at_rail, passes):
    # Cm at the quiet rail of VL (0 V): positive passes; zero or a hair below fails
    pins = firststage.pin_axis(1.8)
    values = [at_rail if v == 0 else 0.5e-15 for v in pins]
    if passes:
        assert firststage.miller_curve(pins, values, 0.0, "nokit_cell A Y Cm(v)")(0.0)[0] == at_rail
    else:
        with pytest.raises(DriftError, match="nokit_cell A Y Cm\\(v\\): Miller capacitance .* at the quiet rail is not positive"):
            firststage.miller_curve(pins, values, 0.0, "nokit_cell A Y Cm(v)")


def test_a_row_given_twice_fails():
    rows = linear_rows()
    with pytest.raises(DriftError, match="given twice"):
        firststage.receivers_from_rows(rows + rows[:1], 1.8)


def test_a_missing_results_file_fails(tmp_path):
    with pytest.raises(DriftError, match="results file not found"):
        firststage.read_csv(tmp_path / "firststage.csv")


def test_no_rows_for_the_cell_fails():
    with pytest.raises(DriftError, match="no first-stage rows for nokit_other"):
        firststage.receivers_from_rows(linear_rows(), 1.8, "nokit_other")


def test_miller_charge_is_the_integral_from_the_rail():
    curve = victim.Curve((0.0, 1.0, 2.0), (1.0, 3.0, 3.0))
    # from 0 V: 0, (1 + 3) / 2 = 2, 2 + 3 = 5; from 2 V: each less 5
    assert firststage.charge_of(curve, 0.0) == pytest.approx([0.0, 2.0, 5.0])
    assert firststage.charge_of(curve, 2.0) == pytest.approx([-5.0, -3.0, 0.0])


# The two points of the plan, on the extracted cells

@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("firststage")
    return {cell: extract_and_check(Kit(), cell, folder / "extracted", folder / "runs")
            for cell in ("sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__mux2i_2")}


@pytest.mark.parametrize("cell, corner, pin, attack", [
    # a constant 1.946 fF load misses here by 0.95 of the bound
    ("sky130_fd_sc_hd__nand3_1", "tt", "A", victim.Attack(10e3, 1e-15, 20e-12)),
    # a quasi-static q(v) with the output free misses here by about 1.09 (review V4)
    ("sky130_fd_sc_hd__mux2i_2", "ff", "A1", victim.Attack(10e3, 3e-15, 20e-12)),
])
def test_solver_agrees_with_ngspice_at_the_points_of_the_plan(extracted, tmp_path, cell, corner, pin, attack):
    view = cells.setup(Kit(), cell, corner, "trap", extracted[cell], tmp_path)
    requests = [item for item in firststage.requests(view, corner, vivo.read_grids(GRIDS))
                if item.pin == pin and item.sense == "VL"]
    load = firststage.reference_load(view)
    receiver = firststage.receivers(view, requests, load, tmp_path / "model")[pin, "VL"]
    case = victim.Case(pin, "VL", receiver.state, attack)
    simulated, _ = victim.simulate(view, [case], load, tmp_path / "victim")
    comparison = victim.Comparison(cell, case, victim.solve(receiver, attack).height, simulated[case].height)
    assert comparison.gated(view.vdd)
    assert comparison.ratio <= 1


def test_a_victim_that_never_moves_fails_with_the_case(extracted, tmp_path, monkeypatch):
    view = cells.setup(Kit(), "sky130_fd_sc_hd__nand3_1", "tt", "trap", extracted["sky130_fd_sc_hd__nand3_1"],
                       tmp_path)
    case = victim.Case("A", "VL", (("B", 1), ("C", 1)), victim.Attack(10e3, 1e-15, 20e-12))

    def flat_run(deck, run_dir, name="deck", timeout=None):
        # every victim net written as a flat line, as if the attacker never reached it
        for line in deck.splitlines():
            if line.startswith("wrdata "):
                _, path, *vectors = line.split()
                names = " ".join(["time"] + vectors)
                rows = "\n".join(f"{time:.6e} " + " ".join("0" for _ in vectors) for time in
                                 (0.0, 1e-10, 2e-10, 3e-10, 1e-9, 3e-9))
                (Path(run_dir) / path).write_text(f"{names}\n{rows}\n")
        return spice.Output("", 0.0, Path(run_dir) / f"{name}.log")

    monkeypatch.setattr(victim.spice, "run", flat_run)
    with pytest.raises(DriftError, match="sky130_fd_sc_hd__nand3_1 A VL state B1C1 R 10 kOhm, Cc 1 fF, tr 20 ps: no peak"):
        victim.simulate(view, [case], firststage.reference_load(view), tmp_path / "victim")


# The node's own capacitance

def test_readings_of_a_linear_receiver(tmp_path):
    path = Path(__file__).parent / "cases" / "firststage_linear.spice"
    cell = cells.Cell(cell="firststage_linear", subckt=netlist.read_subckt(path, "firststage_linear"), netlist=path,
                      outputs=["OUT"], supplies={"VPWR": "vdd", "VGND": "0"}, vdd=1.8, temp=25.0,
                      method="trap", derived_dir=tmp_path)
    requests = [firststage.Request("IN", sense, (), ("OUT",)) for sense in victim.SENSES]
    rows = firststage.measure(cell, requests, 5e-15, tmp_path / "run")
    values = {(row["sense"], row["quantity"]): float(row["value"]) for row in rows
              if row["quantity"] in ("node_capacitance", "quiet_level")}
    # 10 fF, the 5 fF load and the 0.5 fF to the held pin; the output rests where 50 uS times
    # the pin voltage meets the two 20 kohm resistors
    for sense, level in (("VL", 0.9), ("VH", 0.9 - 50e-6 * 10e3 * 1.8)):
        assert values[sense, "node_capacitance"] == pytest.approx(15.5, rel=1e-3)
        assert values[sense, "quiet_level"] == pytest.approx(level, abs=1e-6)
    receivers = firststage.receivers_from_rows(rows, 1.8)
    for sense in victim.SENSES:
        (stage,) = receivers["IN", sense].stages
        assert stage.capacitance == pytest.approx(15e-15, rel=1e-3)
        assert stage.miller(0.9)[0] == pytest.approx(0.5e-15, rel=1e-3)
        # the clamped charge holds 2 fF and the Miller 0.5 fF, which the model takes out again
        assert receivers["IN", sense].charge(0.9)[0] - receivers["IN", sense].charge(0.0)[0] == \
            pytest.approx(2e-15 * 0.9, rel=2e-3)


def node_capacitances(view, requests, tmp_path, name):
    """{(pin, sense, node, side): capacitance} from the ac deck alone; side a is below the quiet level, b above."""
    deck = firststage.Deck(view, requests, firststage.reference_load(view), "ac")
    keys = {deck.capacitance_name(index, node, side): (deck.requests[index].pin, deck.requests[index].sense, node, side)
            for index, node, *_ in deck.ac for side in "ab"}
    values = spice.parse_values(spice.run(deck.text(), tmp_path, name=name), list(keys))
    return {keys[name]: value for name, value in values.items()}


def test_node_capacitance_alone_beside_the_others_and_with_klu(extracted, tmp_path):
    # nand3_1 Y rests at VDD with A low: the off PMOS of B and C sit at Vds = 0, where BSIM4
    # steps by about 0.4 fF, and a quiet level a hair above or below VDD picked either side
    cell = "sky130_fd_sc_hd__nand3_1"
    view = cells.setup(Kit(), cell, "ff", "trap", extracted[cell], tmp_path)
    requests = firststage.requests(view, "ff", vivo.read_grids(GRIDS))
    alone = [item for item in requests if (item.pin, item.sense) == ("A", "VL")]
    found = node_capacitances(view, alone, tmp_path, "alone")
    beside = {key: value for key, value in node_capacitances(view, requests, tmp_path, "all").items() if key in found}
    view.options = f"{view.options} klu"
    with_klu = node_capacitances(view, alone, tmp_path, "klu")
    assert found["A", "VL", "Y", "a"] - found["A", "VL", "Y", "b"] > 0.3e-15
    assert beside == pytest.approx(found, rel=1e-6)
    assert with_klu == pytest.approx(found, rel=1e-6)


# The victim bench on made-up first-stage models

NAND3 = "sky130_fd_sc_hd__nand3_1"
NAND3_STATES = {"A": "B1C1", "B": "A1C1", "C": "A1B1"}


class Nand3View:
    vdd = 1.8
    subckt = type("Subckt", (), {"ports": ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]})
    kit_cell = {"load_index": [0.0005, 0.0013, 0.0035]}


@pytest.fixture
def victim_bench(tmp_path, monkeypatch):
    """A firststage.csv of nand3_1 with a linear receiver on every pin and sense, and ngspice
    standing in as the solver's own peak times a factor of each attack ({attack: factor})."""
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "runs"))
    monkeypatch.setattr(cli, "vivo_cell_view", lambda *args: Nand3View())
    # B VH holds a small charge, so a strong attack lifts it past the gate and no other pin
    rows = [row for pin, state in NAND3_STATES.items() for sense in victim.SENSES
            for row in linear_rows(sense=sense, cell=NAND3, pin=pin, state=state,
                                   charge=2.0 if (pin, sense) == ("B", "VH") else 30.0)]
    path = firststage.write_csv(cli.results_dir("tt", "trap") / "firststage.csv", rows)
    factors = {}

    def simulate(cell, cases, load, run_dir):
        receivers = firststage.receivers_from_rows(rows, 1.8, NAND3, Nand3View.subckt.ports)
        found = {}
        for case in cases:
            height = victim.solve(receivers[case.pin, case.sense], case.attack).height * factors[case.attack]
            found[case] = victim.Peak(height, 0.0, height)
        return found, {"cases": len(cases), "transients": 1, "seconds": 1.0}

    monkeypatch.setattr(victim, "simulate", simulate)
    return path, factors


SMALL, LARGE = victim.Attack(10e3, 1e-15, 20e-12), victim.Attack(3e3, 1e-15, 100e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_victim_bench_worst_per_pin_in_both_orders(victim_bench, monkeypatch, capsys, order):
    _, factors = victim_bench
    factors.update({SMALL: 1.01, LARGE: 0.97})
    monkeypatch.setattr(victim, "attacks", lambda: [SMALL, LARGE][::order])
    cli.bench_victim(Kit(), "tt", "trap", [NAND3])
    out = capsys.readouterr().out
    gated = out.split("gated: worst ratio per pin and sense")[1].split("not gated")[0]
    line = next(line for line in gated.splitlines() if line.split()[:3] == ["nand3_1", "A", "VL"])
    assert LARGE.label() in line and SMALL.label() not in line
    assert "gated = 12" in out and "ungated = 0" in out


def test_victim_bench_without_its_models_fails(victim_bench):
    path, _ = victim_bench
    path.unlink()
    with pytest.raises(DriftError, match="results file not found: .*firststage.csv"):
        cli.bench_victim(Kit(), "tt", "trap", [NAND3])


def test_victim_bench_missing_a_pin_and_sense_fails(victim_bench):
    path, _ = victim_bench
    rows = [row for row in firststage.read_csv(path) if not (row["pin"] == "B" and row["sense"] == "VH")]
    for row in rows:
        row["value"] = f"{row['value']:.9g}"
    firststage.write_csv(path, rows)
    with pytest.raises(DriftError, match="no first-stage model in .* for B VH"):
        cli.bench_victim(Kit(), "tt", "trap", [NAND3])


def test_victim_bench_fails_on_a_pin_with_no_gated_point(victim_bench, monkeypatch):
    # R 10 kOhm, Cc 10 fF, tr 20 ps lifts B VH past 0.4 VDD, and ngspice agrees
    _, factors = victim_bench
    strong = victim.Attack(10e3, 10e-15, 20e-12)
    factors[strong] = 1.0
    monkeypatch.setattr(victim, "attacks", lambda: [strong])
    with pytest.raises(DriftError, match="no gated point for nand3_1 B VH$"):
        cli.bench_victim(Kit(), "tt", "trap", [NAND3])
