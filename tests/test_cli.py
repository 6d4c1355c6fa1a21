import io
import shutil
from pathlib import Path

import pytest

from uxmal_drift import DriftError, cli, pincap, vivo, waveform
from uxmal_drift import kit as kits
from uxmal_drift.kit import Kit

CASES = Path(__file__).parent / "cases"
NAND3 = "sky130_fd_sc_hd__nand3_1"


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    folder = cli.results_dir("tt", "trap")
    folder.mkdir(parents=True)
    shutil.copy(CASES / "bench_pincap_results.csv", folder / "pincap.csv")
    (folder / "pincap_runs.csv").write_text(f"cell,transients,seconds,log\n{NAND3},3,12.5,x.log\n")
    return folder


def test_kit_comparison_by_hand(build):
    comparison = cli.kit_comparison(Kit(), "tt", "trap")
    errors = {item["edge"]: item["error_pct"] for item in comparison}
    # kit tt: nand3_1 A rise 2.35 fF, fall 2.253 fF
    assert errors["rise"] == pytest.approx(100 * (2.2 - 2.35) / 2.35)
    assert errors["fall"] == pytest.approx(100 * (2.0 - 2.253) / 2.253)
    assert cli.median_error(comparison) == pytest.approx((abs(errors["rise"]) + abs(errors["fall"])) / 2)


def test_bench_prints_median_and_runs(build, capsys):
    cli.bench_pincap(Kit(), "tt", "trap", [NAND3])
    out = capsys.readouterr().out
    assert "run sky130_fd_sc_hd__nand3_1: 3 transients, 12.5 s" in out
    assert "kit_median_error_pct = 8.806" in out


def test_input_without_static_row_fails(build):
    path = build / "pincap.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True) if ",A,static,fall," not in line))
    with pytest.raises(DriftError, match="nand3_1 A fall at tt: no static or Miller row"):
        cli.kit_comparison(Kit(), "tt", "trap")


def test_bench_fails_on_a_missing_cell(build):
    with pytest.raises(DriftError, match="clkinv_8"):
        cli.bench_pincap(Kit(), "tt", "trap", [NAND3, "sky130_fd_sc_hd__clkinv_8"])


def test_bench_fails_without_results(build):
    (build / "pincap.csv").unlink()
    with pytest.raises(DriftError, match="pincap.csv"):
        cli.bench_pincap(Kit(), "tt", "trap", [NAND3])


def test_bench_command_fails_without_corner(build, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert cli.main(["bench", "pincap", "--cells", NAND3]) == 1
    assert "no corner" in capsys.readouterr().err


def test_median_of_nothing_fails():
    with pytest.raises(DriftError, match="no input pin"):
        cli.median_error([])


def item(pin, error, direction="input"):
    return {"cell": "sky130_fd_sc_hd__ebufn_4", "pin": pin, "direction": direction, "error_pct": error}


@pytest.mark.parametrize("order", [1, -1])
def test_median_leaves_out_three_state_outputs(order):
    comparison = [item("A", -2.0), item("TE_B", 4.0), item("Z", 75.0, "output")][::order]
    assert cli.median_error(comparison) == pytest.approx(3.0)


def test_median_of_outputs_only_fails():
    with pytest.raises(DriftError, match="no input pin"):
        cli.median_error([item("Z", 75.0, "output")])


@pytest.mark.parametrize("text, message", [
    ("cell,pin,quantity,edge,conditions,value\n", "header"),
    ("cell,pin,quantity,edge,conditions,value,unit\nx,A,total,rise,s,abc,fF\n", "not a number"),
    ("cell,pin,quantity,edge,conditions,value,unit\nx,A,total,rise,s,nan,fF\n", "not finite"),
    ("cell,pin,quantity,edge,conditions,value,unit\nx,A,total,rise,s\n", "missing field"),
])
def test_garbled_results_fail(tmp_path, text, message):
    path = tmp_path / "pincap.csv"
    path.write_text(text)
    with pytest.raises(DriftError, match=message):
        pincap.read_csv(path)


def test_layout_area_of_nand3():
    # FIXED_BBOX 0 0 368 544 at magscale 1 2: 1.84 um by 2.72 um
    assert cli.layout_area(Kit(), NAND3) == pytest.approx(1.84 * 2.72)


def test_layout_without_bbox_fails(tmp_path):
    mag = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/mag"
    mag.mkdir(parents=True)
    (mag / f"{NAND3}.mag").write_text("magic\ntech sky130A\nmagscale 1 2\n")
    with pytest.raises(DriftError, match="FIXED_BBOX"):
        cli.layout_area(Kit(pdk_root=tmp_path), NAND3)


def test_unknown_corner_fails(capsys):
    assert cli.main(["table", "--corners", "nocorner"]) == 1
    assert "unknown corner" in capsys.readouterr().err


def test_unknown_kit_fails(capsys):
    assert cli.main(["--kit", "nokit", "table"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_table_ends_with_its_source(build, capsys):
    assert cli.main(["table", "--cells", NAND3, "--corners", "tt"]) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    assert "kit_median_error_pct = 8.806" in lines
    assert lines[-1] == f"pin table printed from {build / 'pincap.csv'}"


def test_pincap_prints_a_line_as_each_job_ends(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")

    def run_cell(kit, cell, corner, method, *paths):
        if corner == "ss":
            raise DriftError("ngspice exited 1")
        return [], {"transients": 3, "seconds": 1.5, "log": "x.log"}

    monkeypatch.setattr(pincap, "run_cell", run_cell)
    failures = cli.do_pincap(Kit(), [NAND3], ["tt", "ss"], "trap", 1)
    lines = capsys.readouterr().out.splitlines()
    assert failures == {(NAND3, "ss", "trap"): "ngspice exited 1"}
    assert len(lines) == 2
    assert lines[0].startswith("[1/2 ") and lines[0].endswith(f"pincap {NAND3} tt-trap: 3 transients, 1.5 s")
    assert lines[1].startswith("[2/2 ") and lines[1].endswith(f"pincap {NAND3} ss-trap: FAILED: ngspice exited 1")


def test_miller_takes_only_the_cells_given(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    folder = cli.results_dir("ss", "trap")
    folder.mkdir(parents=True)
    shutil.copy(CASES / "kitnoise_rows.csv", folder / "pincap.csv")
    assert cli.main(["miller", "--corners", "ss", "--cells", NAND3]) == 0
    rows = [line for line in capsys.readouterr().out.splitlines() if line.startswith("   * - ")]
    assert rows == ["   * - Cell", "   * - nand3_1"]


# VIVO sample and playback inputs

@pytest.mark.parametrize("text, message", [
    ('[vivo]\ncells = ["nand3_1"]\ncorners = ["tt"]\n', None),
    ('[vivo]\ncells = ["nokit_inv_1"]\ncorners = ["tt"]\n', "is not a cell of the bench"),
    ('[vivo]\ncells = ["nand3_1"]\ncorners = ["hot"]\n', "unknown corner"),
    ('[vivo]\ncells = ["nand3_1"]\n', "with cells and corners only"),
    ('[vivo\ncells = ["nand3_1"]\n', "sample.toml"),
])
def test_vivo_sample_file(tmp_path, text, message):
    path = tmp_path / "sample.toml"
    path.write_text(text)
    if message is None:
        assert cli.read_sample(path) == ([NAND3], ["tt"])
    else:
        with pytest.raises(DriftError, match=message):
            cli.read_sample(path)


def test_committed_sample_names_cells_and_corners():
    cells, corners = cli.read_sample(Path(__file__).parents[1] / "ci" / "sample.toml")
    assert cells and set(corners) == {"tt", "ss", "ff"}


def test_vivo_bench_fails_on_a_failed_table(build, capsys):
    shutil.copy(CASES / "vivo_results_missing_point.csv", build / "vivo.csv")
    (build / "vivo_runs.csv").write_text(f"{RUNS_HEADER}\n{NAND3},5,40,1,1,2.0\n")
    (build / "vivo_failed.csv").write_text(f"cell,pin,sense,reason\n{NAND3},B,VL,ngspice exited 1\n")
    with pytest.raises(DriftError, match="VIVO build failed at tt-trap for sky130_fd_sc_hd__nand3_1 B VL"):
        cli.bench_vivo(Kit(), "tt", "trap", [NAND3])


# The VIVO bench judges the cells it is given

RUNS_HEADER = "cell,tables,points,transients,processes,seconds"
SDFXTP1 = "sky130_fd_sc_hd__sdfxtp_1"


def vivo_build(cell=NAND3, pins="ABC", skip=(), rop=lambda height, width, load: 0.2 * height, state=()):
    """A vivo.Build of made-up tables on a small grid, every pin and sense but those in skip."""
    tables = {}
    for pin in pins:
        for sense in vivo.SENSES:
            if (pin, sense) in skip:
                continue
            table = vivo.Table(cell, pin, sense, state, [0.1, 0.4, 1.0], [100e-12, 400e-12], [2e-15, 25e-15], {})
            for item in table.points():
                table.results[item] = waveform.Response("Y", 0.0, rop(item.height, item.width, item.load), 1,
                                                        0.0, 1e-10, False)
            tables[pin, sense] = table
    return vivo.Build(cell, "tt", {}, {}, {}, tables, {}, {}, {"points": 1, "transients": 1, "processes": 1,
                                                             "seconds": 1.0})


class FakeRunner:
    """Stands in for the ngspice runner of the playback: ROP 1% above the made-up tables."""

    def __init__(self, cell_view, run_dir):
        self.cell = cell_view

    def __call__(self, points, name="vivo"):
        return {item: waveform.Response("Y", 0.0, 0.202 * item.height, 1, 0.0, 1e-10, False) for item in points}

    def facts(self):
        return {"points": 5, "transients": 1, "processes": 1, "seconds": 1.0}


@pytest.fixture
def vivo_folder(build, monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(cli, "vivo_cell_view", lambda *args: object())
    monkeypatch.setattr(vivo, "Runner", FakeRunner)
    vivo.write_csv(build / "vivo.csv", vivo.result_rows(vivo_build(skip=[("B", "VL")]), 1.8))
    (build / "vivo_runs.csv").write_text(f"{RUNS_HEADER}\n{NAND3},5,40,1,1,2.0\n")
    (build / "vivo_failed.csv").write_text(f"cell,pin,sense,reason\n{NAND3},B,VL,left out: the committed grid "
                                           f"misses by 1.040 of the bound\n")
    pending = tmp_path / "pending"
    pending.write_text("missed:vivo:nand3_1/B/VL/tt     misses by 1.040 of the bound after four halvings\n")
    return pending


def test_vivo_bench_prints_a_listed_table_as_not_played_back(vivo_folder, capsys):
    cli.bench_vivo(Kit(), "tt", "trap", [NAND3], pending_path=vivo_folder)
    out = capsys.readouterr().out
    assert "not played back: missed:vivo:nand3_1/B/VL/tt  misses by 1.040 of the bound after four halvings" in out
    assert "tables = 5" in out and "points = 25" in out
    # worst at h 0.955 VDD: 0.202 h direct against 0.2 h in the table, 1.91 mV over the 10 mV floor
    assert "worst_error_ratio = 0.1910" in out


def test_vivo_bench_fails_on_a_left_out_table_without_its_row(vivo_folder):
    vivo_folder.write_text("unbuilt:yosys:map   not yet\n")
    with pytest.raises(DriftError, match="signoff/pending has no row missed:vivo:nand3_1/B/VL/tt"):
        cli.bench_vivo(Kit(), "tt", "trap", [NAND3], pending_path=vivo_folder)


def test_vivo_bench_fails_on_a_row_for_a_built_table(vivo_folder):
    vivo_folder.write_text(vivo_folder.read_text() + "missed:vivo:nand3_1/A/VH/tt   stale\n")
    with pytest.raises(DriftError, match="missed:vivo:nand3_1/A/VH/tt stands in signoff/pending, but the table "
                                         "was built"):
        cli.bench_vivo(Kit(), "tt", "trap", [NAND3], pending_path=vivo_folder)


def test_vivo_bench_fails_on_a_listed_cell_without_tables(vivo_folder):
    with pytest.raises(DriftError, match="no VIVO tables at tt-trap for sdfxtp_1"):
        cli.bench_vivo(Kit(), "tt", "trap", [NAND3, SDFXTP1], pending_path=vivo_folder)


def test_vivo_bench_judges_only_the_cells_given(vivo_folder, capsys):
    # a failed table of a cell that is not judged does not stop the bench
    failed = vivo_folder.parent / "build" / "results" / "tt-trap" / "vivo_failed.csv"
    failed.write_text(failed.read_text() + f"{SDFXTP1},D,VL,ngspice exited 1\n")
    cli.bench_vivo(Kit(), "tt", "trap", [NAND3], pending_path=vivo_folder)
    assert "worst_error_ratio" in capsys.readouterr().out


def test_vivo_bench_command_needs_its_cells(build, capsys):
    assert cli.main(["bench", "vivo", "--corner", "tt"]) == 1
    assert "name them with --cells" in capsys.readouterr().err


def test_vivo_bench_cells_of_the_configuration_are_the_sample():
    import tomllib

    root = Path(__file__).parents[1]
    config = tomllib.loads((root / "signoff" / "drift.toml").read_text())
    (vivo_bench,) = [bench for bench in config["bench"] if bench["name"] == "vivo"]
    assert vivo_bench["command"].endswith("--cells $vivo_cells")
    named = [kits.full_name(cell) for cell in config["vars"]["vivo_cells"].split()]
    assert named == cli.read_sample(root / "ci" / "sample.toml")[0]


# A VIVO build of some cells keeps the rows of the others

def test_vivo_build_of_one_cell_keeps_the_others(build, monkeypatch):
    def build_cell(cell_view, corner, grids, run_dir):
        return vivo_build(rop=lambda height, width, load: 0.25 * height)

    monkeypatch.setattr(cli, "vivo_cell_view", lambda *args: type("View", (), {"vdd": 1.8})())
    monkeypatch.setattr(vivo, "build_cell", build_cell)
    other = vivo.result_rows(vivo_build(SDFXTP1, pins=["D"], state=(("CLK", 0), ("SCD", 1), ("SCE", 0))), 1.6)
    vivo.write_csv(build / "vivo.csv", vivo.result_rows(vivo_build(), 1.8) + other)
    (build / "vivo_runs.csv").write_text(f"{RUNS_HEADER}\n{NAND3},6,72,1,1,2.0\n{SDFXTP1},2,24,1,1,9.5\n")
    (build / "vivo_failed.csv").write_text(f"cell,pin,sense,reason\n{SDFXTP1},CLK,VL,left out: x\n")
    before = (build / "vivo.csv").read_text().splitlines()

    assert cli.do_vivo(Kit(), [NAND3], ["tt"], "trap", 1) == {}
    after = (build / "vivo.csv").read_text().splitlines()
    assert [line for line in after if SDFXTP1 in line] == [line for line in before if SDFXTP1 in line]
    rops = [row["value"] for row in vivo.read_csv(build / "vivo.csv") if row["cell"] == NAND3 and
            row["quantity"] == "rop" and "height_vdd=1;" in row["conditions"]]
    assert rops and set(rops) == {0.25}
    runs = (build / "vivo_runs.csv").read_text().splitlines()
    assert runs[1].startswith(f"{NAND3},6,1,1,1,1.0") and runs[2] == f"{SDFXTP1},2,24,1,1,9.5"
    assert (build / "vivo_failed.csv").read_text().splitlines()[1:] == [f"{SDFXTP1},CLK,VL,left out: x"]


def test_vivo_build_over_a_garbled_file_fails(build, monkeypatch):
    monkeypatch.setattr(vivo, "build_cell", lambda *args: vivo_build())
    monkeypatch.setattr(cli, "vivo_cell_view", lambda *args: type("View", (), {"vdd": 1.8})())
    shutil.copy(CASES / "vivo_results_garbled.csv", build / "vivo.csv")
    (build / "vivo_runs.csv").write_text(f"{RUNS_HEADER}\n")
    (build / "vivo_failed.csv").write_text("cell,pin,sense,reason\n")
    with pytest.raises(DriftError, match="line 3: value 'high' is neither"):
        cli.do_vivo(Kit(), [NAND3], ["tt"], "trap", 1)


# The VIVO summary

def summary_of(build, rows):
    vivo.write_csv(build / "vivo.csv", rows)
    return {(item["pin"], item["sense"]): item for item in cli.vivo_summary("tt", "trap")}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_rop_and_the_least_immunity_in_both_orders(build, order):
    # at 0.4 VDD the 100 ps columns give 0.40 and 0.44 V; the 400 ps ones cross 0.54 V at 1.2 and 1.0 V
    def rop(height, width, load):
        steep = 0.6 if (load > 1e-14) == (order == 1) else 0.55
        return height * (steep if width < 2e-10 else 1.0) * (1.0 if load < 1e-14 else 1.1)

    rows = vivo.result_rows(vivo_build(pins="A", rop=rop), 1.8)
    item = summary_of(build, rows)["A", "VL"]
    at_limit = [row["value"] for row in rows if row["quantity"] == "rop_at_rip_limit" and row["sense"] == "VL"]
    immunity = [row["value"] for row in rows if row["quantity"] == "noise_immunity" and row["sense"] == "VL"]
    assert len(set(at_limit)) == 4 and item["worst_rop"] == pytest.approx(float(max(at_limit)))
    numbers = [float(value) for value in immunity if value != vivo.ABOVE]
    assert len(set(numbers)) >= 2 and item["least_immunity"] == pytest.approx(min(numbers))


def test_summary_counts_a_column_below_apart_from_one_above(build):
    # 100 ps: over the limit already at 0.1 VDD; 400 ps: never over it
    rows = vivo.result_rows(vivo_build(pins="A", rop=lambda height, width, load: 0.6 if width < 2e-10 else 0.01), 1.8)
    item = summary_of(build, rows)["A", "VL"]
    assert (item["columns_below"], item["columns_above"], item["columns"]) == (2, 2, 4)
    assert item["least_immunity"] == "below 0.1 VDD" and item["check"] == "fail"
    out = io.StringIO()
    cli.print_vivo_summary(list(summary_of(build, rows).values()), "tt (trap)", out=out)
    line = next(line for line in out.getvalue().splitlines() if line.split()[:3] == ["nand3_1", "A", "VL"])
    assert "below 0.1 VDD" in line and line.count("2 of 4") == 2


def test_summary_of_a_table_without_its_noise_check_fails(build):
    rows = vivo.result_rows(vivo_build(pins="A"), 1.8)
    rows = [row for row in rows if not (row["quantity"] == "noise_check" and row["sense"] == "VH")]
    with pytest.raises(DriftError, match="nand3_1 A VH at tt-trap in .*vivo.csv: no noise_check row"):
        summary_of(build, rows)


# make grids

def test_grids_rewrite_the_tables_they_ran_and_keep_the_others(tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    monkeypatch.setattr(cli, "GRIDS", tmp_path / "vivo.csv")
    monkeypatch.setattr(cli, "PLAYBACK", tmp_path / "vivo_playback.csv")
    monkeypatch.setattr(cli, "vivo_cell_view", lambda *args: object())
    committed = vivo.read_grids(Path(__file__).parents[1] / "grids" / "vivo.csv")
    kept = [vivo.grid_row(corner, vivo.Table(cell, pin, sense, (), grid["heights"], grid["widths"], grid["loads"], {}),
                          grid["worst_ratio"], grid["points_run"]) | {"state": grid["state"]}
            for (corner, cell, pin, sense), grid in committed.items()]
    vivo.write_grids(cli.GRIDS, kept)
    facts = {"points": 1, "transients": 1, "processes": 1, "seconds": 1.0}

    def grid_table(view, corner, key, state, run_dir):
        table = vivo.Table(NAND3, key[0], key[1], state, list(vivo.HEIGHTS), list(vivo.WIDTHS), list(vivo.LOADS), {})
        if key == ("C", "VH"):
            raise DriftError("ngspice exited 1")
        return vivo.grid_row(corner, table, 0.5, 99), facts

    monkeypatch.setattr(vivo, "grid_states", lambda view, run_dir: ({(pin, sense): (("X", 1),) for pin in "ABC"
                                                                      for sense in vivo.SENSES}, facts))
    monkeypatch.setattr(vivo, "grid_table", grid_table)
    failures = cli.do_grids(Kit(), [NAND3], ["tt"], 2)
    assert list(failures) == [(NAND3, "tt", "C", "VH")]
    written = vivo.read_grids(cli.GRIDS)
    assert len(written) == len(committed)
    for key, grid in written.items():
        ran = key[:2] == ("tt", NAND3) and key[2:] != ("C", "VH")
        assert (grid["points_run"] == 99) is ran, key
        if not ran:
            assert grid["heights"] == committed[key]["heights"] and grid["state"] == committed[key]["state"]


# Timing tables read against their committed grids

SLEWS_NS, LOADS_PF = (0.01, 0.011631325, 0.0230506), (0.0005, 0.00115507)


@pytest.fixture
def timing_tables(build, monkeypatch):
    """A grid of 3 slews by 2 loads for nand3_1 A and B at tt, and rows of A on it as do_timing writes them."""
    from uxmal_drift import results, timing

    monkeypatch.setattr(cli, "TIMING_GRIDS", build.parents[2] / "grids" / "timing.csv")
    arcs = [timing.Arc(NAND3, pin, "Y", "negative_unate", ((("B", 1), ("C", 1)),)) for pin in "AB"]
    timing.write_grids(cli.TIMING_GRIDS, [timing.grid_row("tt", arc, [slew * 1e-9 for slew in SLEWS_NS],
                                                          [load * 1e-12 for load in LOADS_PF], 0.5, 12)
                                          for arc in arcs])
    grid = timing.read_grids(cli.TIMING_GRIDS)["tt", NAND3, "A", "negative_unate"]
    points = [timing.Point(slew, load) for slew in grid["slews"] for load in grid["loads"]]
    figures = {point: {"rise": (point.slew + 1e-11, 2e-11), "fall": (point.load * 1e3, 3e-11)} for point in points}
    rows = timing.arc_rows(arcs[0], {arcs[0].states[0]: figures})
    results.write_csv(build / "timing.csv", timing.FIELDS, rows)
    return build / "timing.csv"


def keep_lines(path, keep):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text(lines[0] + "".join(line for line in lines[1:] if keep(line)))


def test_a_complete_table_reads_on_its_grid(timing_tables):
    # B has a grid but no rows: an arc left out whole, as a partial build leaves it
    (found,) = cli.timing_groups("tt", "trap")[NAND3]["Y"]
    assert (found["related_pin"], found["timing_sense"]) == ("A", "negative_unate")
    slews, loads, values = found["tables"]["cell_rise"]
    assert (slews, loads) == (list(SLEWS_NS), list(LOADS_PF))
    assert values[1] == [pytest.approx(0.021631325)] * 2
    assert set(found["tables"]) == {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}


def test_a_table_missing_one_grid_slew_fails(timing_tables):
    keep_lines(timing_tables, lambda line: "slew_ns=0.011631325;" not in line)
    with pytest.raises(DriftError, match=r"nand3_1 A to Y \(negative_unate\) cell_rise at tt: no row at slew "
                                         r"0.011631325 ns, load 0.0005 pF of the committed grid \(2 of 6"):
        cli.timing_groups("tt", "trap")


def test_a_table_missing_one_grid_load_fails(timing_tables):
    keep_lines(timing_tables, lambda line: "load_pf=0.00115507," not in line or "cell_fall" not in line)
    with pytest.raises(DriftError, match=r"nand3_1 A to Y \(negative_unate\) cell_fall at tt: no row at slew "
                                         r"0.01 ns, load 0.00115507 pF of the committed grid \(3 of 6"):
        cli.timing_groups("tt", "trap")


def test_a_table_missing_its_last_point_fails(timing_tables):
    keep_lines(timing_tables, lambda line: "slew_ns=0.0230506;load_pf=0.00115507," not in line
               or "fall_transition" not in line)
    with pytest.raises(DriftError, match=r"fall_transition at tt: no row at slew 0.0230506 ns, load 0.00115507 pF"):
        cli.timing_groups("tt", "trap")


def test_a_row_off_the_grid_fails(timing_tables):
    lines = timing_tables.read_text().splitlines(keepends=True)
    extra = [line.replace("slew_ns=0.0230506;", "slew_ns=0.05;") for line in lines if "slew_ns=0.0230506;" in line]
    timing_tables.write_text("".join(lines + extra))
    with pytest.raises(DriftError, match=r"nand3_1 A to Y \(negative_unate\) cell_rise at tt: a row at slew 0.05 ns, "
                                         r"load 0.0005 pF, off the committed grid"):
        cli.timing_groups("tt", "trap")


@pytest.mark.parametrize("relative, reads", [(0.9e-8, True), (1.1e-8, False)])
def test_a_row_just_inside_and_just_past_the_grid_tolerance(timing_tables, relative, reads):
    moved = f"{0.0230506 * (1 + relative):.12g}"
    timing_tables.write_text(timing_tables.read_text().replace("slew_ns=0.0230506;", f"slew_ns={moved};"))
    if reads:
        slews, _, _ = cli.timing_groups("tt", "trap")[NAND3]["Y"][0]["tables"]["cell_rise"]
        assert slews[2] == 0.0230506
    else:
        with pytest.raises(DriftError, match="a row at slew 0.0230506003 ns, load 0.0005 pF, off the committed grid"):
            cli.timing_groups("tt", "trap")


def test_a_row_given_twice_fails(timing_tables):
    lines = timing_tables.read_text().splitlines(keepends=True)
    timing_tables.write_text("".join(lines + lines[1:2]))
    with pytest.raises(DriftError, match="cell_rise at tt: given twice at slew 0.01 ns, load 0.0005 pF"):
        cli.timing_groups("tt", "trap")


def test_a_table_without_a_grid_fails(timing_tables):
    text = cli.TIMING_GRIDS.read_text()
    lines = text.splitlines(keepends=True)
    cli.TIMING_GRIDS.write_text("".join(line for line in lines if ",A,negative_unate," not in line))
    with pytest.raises(DriftError, match=r"nand3_1 A to Y \(negative_unate\) at tt has no committed timing grid"):
        cli.timing_groups("tt", "trap")
    # a grid of another corner is no grid of this one
    cli.TIMING_GRIDS.write_text(text.replace("\ntt,", "\nss,"))
    with pytest.raises(DriftError, match="at tt has no committed timing grid"):
        cli.timing_groups("tt", "trap")


@pytest.mark.parametrize("garble, message", [
    (lambda text: None, "timing grid file not found"),
    (lambda text: text.replace("slews_ns,", "slews,"), "header is not"),
    (lambda text: text.replace("0.01 0.011631325", "0.01 x"), "an axis or the worst ratio is not a number"),
    (lambda text: text.replace(",0.5000,fits", ",0.5000"), "missing field"),
])
def test_a_missing_or_garbled_grid_file_fails(timing_tables, garble, message):
    text = garble(cli.TIMING_GRIDS.read_text())
    if text is None:
        cli.TIMING_GRIDS.unlink()
    else:
        cli.TIMING_GRIDS.write_text(text)
    with pytest.raises(DriftError, match=message):
        cli.timing_groups("tt", "trap")


def test_a_row_without_its_point_fails(timing_tables):
    timing_tables.write_text(timing_tables.read_text().replace("slew_ns=0.01;", "slew_ns=fast;", 1))
    with pytest.raises(DriftError, match="lack related_pin, timing_sense or a number for slew_ns or load_pf"):
        cli.timing_groups("tt", "trap")


# Each corner's written library follows the failures of that corner only

@pytest.mark.parametrize("corners", [["tt", "ss", "ff"], ["ff", "ss", "tt"]])
@pytest.mark.parametrize("failing", ["arc", "job"])
def test_a_failure_at_ss_leaves_only_the_ss_library_unwritten(tmp_path, monkeypatch, capsys, corners, failing):
    from uxmal_drift import cells, timing

    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    monkeypatch.setattr(cli, "TIMING_GRIDS", Path(__file__).parents[1] / "grids" / "timing.csv")

    def setup(kit, cell, corner, method, netlist, run_dir, options=""):
        if corner == "ss" and failing == "job":
            raise DriftError("ngspice exited 1")
        # the view is its corner
        return corner

    def build_cell(corner, grids, run_dir, pins=None):
        failures = {("B", "negative_unate"): "no output fall crossing"} if corner == "ss" else {}
        return timing.Build(NAND3, [], failures, {"points": 1, "transients": 1, "processes": 1, "seconds": 1.0})

    def write_written_library(kit, corner, method, partial=()):
        path = cli.library_path(corner)
        path.write_text(f"library of this build at {corner}\n")
        return path

    monkeypatch.setattr(cells, "setup", setup)
    monkeypatch.setattr(timing, "build_cell", build_cell)
    monkeypatch.setattr(cli, "write_rule_results", lambda kit, corner, method, built: [])
    monkeypatch.setattr(cli, "write_timing_library", lambda kit, corner, method: "timing library")
    monkeypatch.setattr(cli, "write_written_library", write_written_library)
    # libraries of an earlier build at every corner
    for corner in corners:
        cli.library_path(corner).parent.mkdir(parents=True, exist_ok=True)
        cli.library_path(corner).write_text(f"library of an earlier build at {corner}\n")

    failed = cli.do_timing(Kit(), [NAND3], corners, "trap", 2)
    assert list(failed) == ([(NAND3, "ss")] if failing == "job" else [(NAND3, "ss", "B", "negative_unate")])
    assert cli.library_path("tt").read_text() == "library of this build at tt\n"
    assert cli.library_path("ff").read_text() == "library of this build at ff\n"
    assert not cli.library_path("ss").exists()
    assert f"timing ss-trap: {cli.library_path('ss')} removed, as the build failed" in capsys.readouterr().out

    # again, with no library left at ss
    cli.do_timing(Kit(), [NAND3], corners, "trap", 2)
    assert not cli.library_path("ss").exists() and cli.library_path("tt").is_file() and cli.library_path("ff").is_file()
    assert f"timing ss-trap: {cli.library_path('ss')} not written, as the build failed" in capsys.readouterr().out
