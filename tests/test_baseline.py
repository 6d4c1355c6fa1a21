import math

import pytest

from uxmal_drift import DriftError, baseline

NAND3 = "sky130_fd_sc_hd__nand3_1"
SCOPE = baseline.scope_of({"pincap", "vivo", "firststage", "timing", "ring", "write"}, {NAND3, "ring"}, {"tt"}, {"trap"})


def row(quantity, value, unit, pin="A", bench="pincap", edge="rise", method="trap", cell=NAND3,
        conditions="state=B1C1"):
    return {"bench": bench, "corner": "tt", "method": method, "cell": cell, "pin": pin, "quantity": quantity,
            "edge": edge, "conditions": conditions, "value": str(value), "unit": unit}


def vdd(corner):
    return 1.8


def outcome(old, new):
    (found,) = baseline.compare([old], [new], SCOPE, vdd)
    return found


def test_a_run_compared_with_itself_moves_nothing():
    rows = [row("static", 1.9, "fF"), row("rop", 0.2, "V", bench="vivo", edge="VL"),
            row("noise_immunity", "above 1.0 VDD", "V", bench="vivo", edge="VH"),
            row("cell_rise", 0.05, "ns", pin="Y", bench="timing"), row("period_ngspice", 1.711, "ns", bench="ring",
                                                                       cell="ring", pin="-", edge="-")]
    outcomes = baseline.compare(rows, [dict(r) for r in rows], SCOPE, vdd)
    assert {found.status for found in outcomes} == {baseline.STEADY}


# Each threshold just inside and just past

@pytest.mark.parametrize("quantity, unit, old, inside, past", [
    # 1% of 2 fF is 0.02 fF, above the 0.01 fF floor
    ("static", "fF", 2.0, 2.0199, 2.0201),
    # 1% of 0.5 fF is below the floor of 0.01 fF
    ("miller", "fF", 0.5, 0.5099, 0.5101),
    # 2% of 0.3 V is 6 mV
    ("rop", "V", 0.3, 0.3059, 0.3061),
    # 2% of 50 mV is below the 2 mV floor
    ("rop_at_rip_limit", "V", 0.05, 0.0519, 0.0521),
    # 1% of 0.2 ns is 2 ps
    ("cell_fall", "ns", 0.2, 0.20199, 0.20201),
    # 1% of 20 ps is below the 0.5 ps floor
    ("rise_transition", "ns", 0.02, 0.02049, 0.02051),
    ("period_predicted", "ns", 1.7, 1.7169, 1.7171),
    # 0.01 VDD at 1.8 V is 18 mV
    ("noise_immunity", "V", 1.2, 1.2179, 1.2181),
    # a clamp level takes the quiet level's 2 mV, at either rail
    ("clamp_level", "V", 1.8, 1.8019, 1.8021),
    ("clamp_level", "V", 0.0, 0.0019, 0.0021),
])
def test_each_threshold_just_inside_and_just_past(quantity, unit, old, inside, past):
    assert outcome(row(quantity, old, unit), row(quantity, inside, unit)).status == baseline.STEADY
    assert outcome(row(quantity, old, unit), row(quantity, past, unit)).status == baseline.MOVED
    # and the other way, a fall as well as a rise
    assert outcome(row(quantity, old, unit), row(quantity, 2 * old - past, unit)).status == baseline.MOVED


def test_a_noise_immunity_that_leaves_its_state_has_moved():
    old = row("noise_immunity", "above 1.0 VDD", "V", bench="vivo", edge="VH")
    assert outcome(old, row("noise_immunity", 1.79, "V", bench="vivo", edge="VH")).status == baseline.MOVED
    assert outcome(row("noise_immunity", 1.79, "V", bench="vivo", edge="VH"), old).status == baseline.MOVED


def test_a_written_state_that_flips_is_drift_though_no_timing_row_moves():
    """Review T3: a cell at 9.9% that crosses 10% leaves the library with every timing row inside
    its threshold."""
    old = [row("cell_rise", 0.2, "ns", pin="Y", bench="timing"),
           row("written", "yes", "-", pin="-", bench="write", edge="-", conditions="-"),
           row("median_pct", 9.9, "%", pin="-", bench="write", edge="-", conditions="-")]
    new = [row("cell_rise", 0.2019, "ns", pin="Y", bench="timing"),
           row("written", "no", "-", pin="-", bench="write", edge="-", conditions="-"),
           row("median_pct", 10.1, "%", pin="-", bench="write", edge="-", conditions="-")]
    status = {found.key[5]: found.status for found in baseline.compare(old, new, SCOPE, vdd)}
    assert status == {"cell_rise": baseline.STEADY, "written": baseline.MOVED, "median_pct": baseline.STEADY}


@pytest.mark.parametrize("old, inside, past", [(9.5, 10.49, 10.51), (0.4, 1.39, 1.41), (12.0, 11.01, 10.99)])
def test_the_kit_median_just_inside_and_just_past_one_point(old, inside, past):
    def median(value):
        return row("median_pct", value, "%", pin="-", bench="write", edge="-", conditions="grids=fits;limit_pct=10")

    assert outcome(median(old), median(inside)).status == baseline.STEADY
    assert outcome(median(old), median(past)).status == baseline.MOVED
    assert outcome(median(old), median(2 * old - past)).status == baseline.MOVED
    assert outcome(median(old), median(past)).limit == pytest.approx(1.0)


# First-stage rows as the bench writes them, through what the baseline keeps

def stage_row(quantity, value, unit, conditions, sense="VH"):
    return {"cell": NAND3, "pin": "A", "quantity": quantity, "sense": sense, "conditions": conditions,
            "value": str(value), "unit": unit}


@pytest.mark.parametrize("quantity, unit, conditions, old, inside, past", [
    # 1% of 13 fF is 0.13 fF
    ("node_capacitance", "fF", "state=B1C1;node=Y", 13.0, 13.129, 13.131),
    # 1% of 2 fF is 0.02 fF
    ("miller_capacitance", "fF", "state=B1C1;node=Y;v=1.8", 2.0, 2.0199, 2.0201),
    # 1% of 0.9 fF is below the 0.01 fF floor
    ("miller_capacitance", "fF", "state=B1C1;node=Y;v=1.8", 0.9, 0.9099, 0.9101),
    ("quiet_level", "V", "state=B1C1;node=Y", 1.8, 1.8019, 1.8021),
    ("quiet_level", "V", "state=B1C1;node=Y", 0.0, 0.0019, 0.0021),
])
def test_a_first_stage_row_just_inside_and_just_past_its_threshold(quantity, unit, conditions, old, inside, past):
    def kept(value):
        rows = baseline.kept("firststage", [stage_row(quantity, value, unit, conditions)], 1.8)
        return baseline.as_baseline("firststage", "tt", "trap", rows)

    def status(value):
        (found,) = baseline.compare(kept(old), kept(value), SCOPE, vdd)
        return found.status

    assert status(inside) == baseline.STEADY
    assert status(past) == baseline.MOVED
    assert status(2 * old - past) == baseline.MOVED


@pytest.mark.parametrize("side", ["baseline", "run"])
def test_a_quantity_with_no_threshold_and_not_recorded_fails_with_its_name(side):
    known = row("static", 2.0, "fF")
    unknown = row("made_up_quantity", 2.0, "fF", pin="B")
    old, new = ([known, unknown], [known]) if side == "baseline" else ([known], [known, unknown])
    with pytest.raises(DriftError, match="pincap quantity made_up_quantity has no drift threshold and is not on the "
                                         "recorded list"):
        baseline.compare(old, new, SCOPE, vdd)
    with pytest.raises(DriftError, match="quantity made_up_quantity has no drift threshold"):
        baseline.threshold(unknown, 1.8)


def test_a_recorded_quantity_gives_its_reason():
    found = outcome(row("clamp_current", 0.01, "nA"), row("clamp_current", 0.9, "nA"))
    assert found.status == baseline.RECORDED and "1 nA" in found.reason


def test_a_crashed_job_gives_missing_and_a_row_outside_the_scope_not_compared():
    old = [row("static", 2.0, "fF"), row("static", 2.0, "fF", pin="B"),
           row("static", 2.0, "fF", method="gear")]
    new = [row("static", 2.0, "fF"), row("static", 2.0, "fF", pin="C")]
    found = {found.key[4] + "/" + found.key[2]: found for found in baseline.compare(old, new, SCOPE, vdd)}
    assert found["B/trap"].status == baseline.MISSING
    assert found["C/trap"].status == baseline.EXTRA
    assert found["A/gear"].status == baseline.NOT_COMPARED and "at tt-gear was not built" in found["A/gear"].reason
    assert found["A/trap"].status == baseline.STEADY


def test_the_largest_move_per_pin_in_both_orders():
    small, large = row("static", 2.0, "fF"), row("miller", 0.5, "fF")
    for old in ([small, large], [large, small]):
        new = [dict(r, value=str(float(r["value"]) + (0.05 if r["quantity"] == "static" else 0.011))) for r in old]
        worst = baseline.worst_by_pin(baseline.compare(old, new, SCOPE, vdd))
        assert worst[NAND3, "A", "tt", "trap"].key[5] == "static"
        assert worst[NAND3, "A", "tt", "trap"].ratio == pytest.approx(2.5)


def test_the_largest_trap_gear_difference_per_pin_in_both_orders():
    trap = [row("static", 2.0, "fF"), row("miller", 0.5, "fF")]
    gear = [row("static", 2.03, "fF", method="gear"), row("miller", 0.52, "fF", method="gear")]
    for rows in (trap + gear, gear[::-1] + trap[::-1]):
        largest = baseline.method_differences(rows, vdd_of=vdd)
        ratio, row_key = largest[NAND3, "A", "tt"]
        assert row_key[5] == "miller" and ratio == pytest.approx(2.0)


def test_a_garbled_or_missing_baseline_file_fails_with_its_name(tmp_path):
    import gzip

    path = baseline.write(baseline.store_path(tmp_path, "pincap", "tt", "trap"), [row("static", 2.0, "fF")])
    (found,) = baseline.read(path)
    assert (found["bench"], found["corner"], found["method"], found["value"]) == ("pincap", "tt", "trap", "2.0")
    # the same rows give the same bytes
    first = path.read_bytes()
    baseline.write(path, [row("static", 2.0, "fF")])
    assert path.read_bytes() == first
    with pytest.raises(DriftError, match="not found: .*tt-gear/pincap.csv.gz"):
        baseline.read_store(tmp_path, [("pincap", "tt", "gear")])
    text = gzip.decompress(first).decode()
    path.write_bytes(gzip.compress((text + "x,A,static,rise,-,,fF\n").encode()))
    with pytest.raises(DriftError, match="pincap.csv.gz line 4: missing field"):
        baseline.read(path)
    path.write_bytes(gzip.compress(text.replace("cell,pin", "cell,pins").encode()))
    with pytest.raises(DriftError, match="header is not"):
        baseline.read(path)
    path.write_bytes(first[:len(first) // 2])
    with pytest.raises(DriftError, match="pincap.csv.gz: cannot be read"):
        baseline.read(path)
    path.write_bytes(gzip.compress(b"cell,pin\n"))
    with pytest.raises(DriftError, match="generator's comment"):
        baseline.read(path)


def test_a_row_given_twice_fails():
    with pytest.raises(DriftError, match="given twice"):
        baseline.compare([row("static", 2.0, "fF")] * 2, [], SCOPE, vdd)


def test_a_capacitance_in_another_unit_fails():
    with pytest.raises(DriftError, match="static in pF"):
        baseline.threshold(row("static", 0.002, "pF"), 1.8)


# What the baseline keeps

def result(quantity, value, unit, sense=None, conditions="state=B1C1", pin="A"):
    found = {"cell": NAND3, "pin": pin, "quantity": quantity, "conditions": conditions, "value": value, "unit": unit}
    found["sense" if sense else "edge"] = sense or "rise"
    return found


def test_the_baseline_keeps_judgements_and_leaves_the_bulk_tables():
    vivo_rows = [result("rop", 0.1, "V", "VL", "state=B1C1;height_vdd=0.1;width_ps=100;load_ff=2;node=Y"),
                 result("rop_at_rip_limit", 0.02, "V", "VL"), result("noise_check", "pass", "-", "VL")]
    assert [row["quantity"] for row in baseline.kept("vivo", vivo_rows, 1.8)] == ["rop_at_rip_limit", "noise_check"]
    stage_rows = [result("dc_current", 1.0, "uA", "VH"), result("quiet_level", 0.0, "V", "VH"),
                  result("miller_capacitance", 0.6, "fF", "VH", "state=B1C1;node=Y;v=0"),
                  result("miller_capacitance", 0.7, "fF", "VH", "state=B1C1;node=Y;v=1.8"),
                  result("miller_capacitance", 0.5, "fF", "VL", "state=B1C1;node=Y;v=0")]
    kept = baseline.kept("firststage", stage_rows, 1.8)
    assert [(row["quantity"], row["value"]) for row in kept] == [("quiet_level", 0.0), ("miller_capacitance", 0.7),
                                                                 ("miller_capacitance", 0.5)]


def test_the_baseline_keeps_timing_at_the_kit_s_index_only():
    rows = [result("cell_rise", 0.05, "ns", pin="Y",
                   conditions=f"related_pin=A;timing_sense=negative_unate;state=B1C1;slew_ns={slew};load_pf=0.0005")
            for slew in (0.01, 0.0165253)]
    kept = baseline.kept("timing", rows, 1.8, {(NAND3, "A"): {(0.01, 0.0005)}})
    assert len(kept) == 1 and "slew_ns=0.01;" in kept[0]["conditions"]
    with pytest.raises(DriftError, match="kit's index points"):
        baseline.kept("timing", rows, 1.8)


def test_a_worst_state_that_flips_between_near_ties_is_compared_by_value():
    """Found by the reltol example (doc/results.rst): a221oi_1's worst side state at tt-gear
    flipped between two states within 0.1%, and with the state in the key the row went missing
    and came back as extra."""
    old = [result("liberty", "1.9", "fF", conditions="state=A21B11B20C10;slew_ns=0.12;load_pf=0.005"),
           result("cell_rise", "0.050", "ns", pin="Y",
                  conditions="related_pin=A1;timing_sense=negative_unate;state=A21B11;slew_ns=0.01;load_pf=0.0005")]
    new = [dict(old[0], value="1.901", conditions="state=A21B10B21C10;slew_ns=0.12;load_pf=0.005"),
           dict(old[1], value="0.0502", conditions=old[1]["conditions"].replace("A21B11", "A21B10"))]
    before = baseline.as_baseline("pincap", "tt", "trap", old[:1]) + baseline.as_baseline("timing", "tt", "trap", old[1:])
    after = baseline.as_baseline("pincap", "tt", "trap", new[:1]) + baseline.as_baseline("timing", "tt", "trap", new[1:])
    status = {found.key[5]: found.status for found in baseline.compare(before, after, SCOPE, vdd)}
    assert status == {"liberty": baseline.STEADY, "liberty_state": baseline.RECORDED, "cell_rise": baseline.STEADY}
    past = [dict(after[0]), dict(after[1], value="1.95"), dict(after[2], value="0.0506")]
    status = {found.key[5]: found.status for found in baseline.compare(before, past, SCOPE, vdd)}
    assert status == {"liberty": baseline.MOVED, "liberty_state": baseline.RECORDED, "cell_rise": baseline.MOVED}


# Every quantity a bench writes, from the benches' own row writers

def bench_rows(monkeypatch):
    """{bench: rows} as each bench writes them, from made-up measurements of nand3_1 A at tt."""
    from pathlib import Path
    from types import SimpleNamespace

    from uxmal_drift import cli, firststage, pincap, ring, timing, vivo, waveform

    setup = SimpleNamespace(cell=NAND3, load=8e-15, slews=[1e-11, 1.2e-10, 1.5e-9], reference=1)
    record = {"pin": "A", "state": "B1C1", "slew": 1.2e-10, "point": 1, "total_rise": 2e-15, "total_fall": 2e-15,
              "total_settled_rise": 2e-15, "total_settled_fall": 2e-15, "d_settled_gap": 1e-4,
              "static_rise": 1.5e-15, "static_fall": 1.5e-15, "miller_rise": 0.5e-15, "miller_fall": 0.5e-15,
              "s_settled_gap": 1e-4, "m_settled_gap": 1e-4, "clamp": {("Y", "rise"): (1.8, 1e-11)}}

    state = (("B", 1), ("C", 1))
    table = vivo.Table(NAND3, "A", "VL", state, [0.1, 0.4, 1.0], [100e-12, 400e-12], [2e-15, 25e-15], {})
    for item in table.points():
        table.results[item] = waveform.Response("Y", 0.0, 0.2 * item.height, 1, 0.0, 1e-10, False)
    build = vivo.Build(NAND3, "tt", {}, {("A", "VL"): {state: 0.1}}, {("A", "VL", state): "Y"},
                       {("A", "VL"): table}, {}, {}, {})

    stage = [stage_row(quantity, 1.0, unit, "state=B1C1;node=Y;v=1.8;vo=0")
             for quantity, (unit, _) in firststage.QUANTITIES.items()]

    arc = timing.Arc(NAND3, "A", "Y", "negative_unate", (state,))
    figures = {timing.Point(1e-11, 5e-16): {"rise": (5e-11, 4e-11), "fall": (3e-11, 2e-11)}}

    def prediction(period):
        passes = [{"input_rise_slew": 5e-11, "input_fall_slew": 4e-11, "end_rise_slew": 6e-11,
                   "end_fall_slew": 3e-11}]
        return SimpleNamespace(period=period, lap_rise=period / 2, lap_fall=period / 2, input_rise_slew=5e-11,
                               input_fall_slew=4e-11, passes=passes, warnings=[])

    monkeypatch.setattr(cli, "ring_sides", lambda corner, method: ({}, {"x2": ("A21B11B20C10", "A21B10B20C10")}))
    monkeypatch.setattr(cli, "ring_period", lambda *args, **named: 1.7e-9)
    monkeypatch.setattr(cli, "ring_prediction", lambda *args, **named: (
        prediction(1.71e-9), (0.855e-9, 0.855e-9), {"kit": prediction(1.8e-9), "z_zero": prediction(1.6e-9)}))
    monkeypatch.setattr(cli, "ring_left_out", lambda corner: [])
    monkeypatch.setattr(ring, "library_name", lambda path: Path(path).stem)
    kit = SimpleNamespace(liberty=lambda corner: Path(f"nokit_{corner}.lib"))

    monkeypatch.setattr(cli, "timing_errors", lambda kit, corner, method: {NAND3: [(None, None, 4.0)]})
    monkeypatch.setattr(timing, "read_grids", lambda path: {("tt", NAND3, "A", "negative_unate"): {"status": "fits"}})

    return {"pincap": pincap.result_rows(setup, [record]), "vivo": vivo.result_rows(build, 1.8),
            "firststage": stage, "timing": timing.arc_rows(arc, {state: figures}),
            "ring": cli.ring_corner(kit, "tt", "trap")[0], "write": cli.write_rule_results(None, "tt", "trap", [NAND3])}


# Bulk tables and figures of a bench that the baseline leaves out
LEFT_OUT = {"vivo": {"state_rop", "rop", "output_width"}, "firststage": {"clamped_charge", "dc_current"},
            "ring": {"period_error_pct", "lap", "input_slew", "end_slew", "period_predicted_sdf", "period_predicted_kit",
                     "period_error_kit_pct", "z_capacitance_share_pct", "side_state", "left_out"}}


def test_every_quantity_a_bench_writes_is_judged_recorded_or_left_out(monkeypatch):
    from uxmal_drift import cli

    written = bench_rows(monkeypatch)
    assert set(written) == set(cli.result_files())
    for bench, rows in written.items():
        points = {(row["cell"], baseline._conditions(row)["related_pin"]):
                  {(round(float(baseline._conditions(row)["slew_ns"]), 9),
                    round(float(baseline._conditions(row)["load_pf"]), 9))} for row in rows if bench == "timing"}
        kept = baseline.as_baseline(bench, "tt", "trap", baseline.kept(bench, rows, 1.8, points))
        quantities = {row["quantity"] for row in rows}
        assert quantities - {row["quantity"] for row in kept} == LEFT_OUT.get(bench, set()), bench
        for found in kept:
            # fails with the quantity named where it has neither a threshold nor a place on the recorded list
            baseline.threshold(found, 1.8)
            assert baseline.judged(found["quantity"]) or found["quantity"] in baseline.RECORDED_QUANTITIES


def test_every_quantity_of_the_committed_baseline_is_judged_or_recorded():
    from pathlib import Path

    rows = baseline.read_store(Path(__file__).parents[1] / "baseline")
    first = {}
    for found in rows:
        first.setdefault((found["bench"], found["quantity"], found["unit"]), found)
    assert {bench for bench, _, _ in first} == {"pincap", "vivo", "firststage", "timing", "ring", "write"}
    for found in first.values():
        baseline.threshold(found, 1.8)
    judged = {quantity for _, quantity, _ in first if baseline.judged(quantity)}
    assert {"node_capacitance", "miller_capacitance", "quiet_level", "clamp_level", "median_pct"} <= judged
