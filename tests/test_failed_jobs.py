"""A job that fails or never ends leaves its rows missing, and make baseline refuses the build
(doc/method.rst, Baseline comparison); make baseline --bench rewrites one bench's files alone."""

import gzip
import json
from types import SimpleNamespace

import pytest

from uxmal_drift import DriftError, baseline, cli, firststage, vivo
from uxmal_drift import kit as kits
from uxmal_drift.kit import Kit

NAND3 = "sky130_fd_sc_hd__nand3_1"
CLKINV = "sky130_fd_sc_hd__clkinv_8"
MATRIX = cli.matrix_scope


@pytest.fixture
def folder(tmp_path, monkeypatch):
    """An empty work folder, with the matrix cut to nand3_1 at tt and ss with both methods."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(kits, "CELLS", [NAND3])
    monkeypatch.setattr(kits, "CORNERS", {name: kits.CORNERS[name] for name in ("tt", "ss")})
    return tmp_path


def ring_rows(period):
    return [{"cell": "ring", "pin": "-", "quantity": quantity, "edge": "-", "conditions": "-",
             "value": f"{period:.6g}", "unit": "ns"} for quantity in ("period_ngspice", "period_predicted")]


def build_ring(monkeypatch, failing=()):
    """The ring at every corner and method of the matrix, whose jobs at the (corner, method)
    pairs of failing raise as a failed ngspice run would."""
    def ring_corner(kit, corner, method, options=""):
        if (corner, method) in failing:
            raise DriftError("ngspice exited 1")
        return ring_rows(1.7), [f"ring {corner}-{method}"]

    monkeypatch.setattr(cli, "ring_corner", ring_corner)
    for method in kits.METHODS:
        cli.do_ring(Kit(), list(kits.CORNERS), method, 2)


def stage_rows(cell):
    return [{"cell": cell, "pin": "A", "quantity": quantity, "sense": "VH", "conditions": conditions,
             "value": value, "unit": unit}
            for quantity, conditions, value, unit in (("quiet_level", "state=-;node=Y", "1.8", "V"),
                                                      ("node_capacitance", "state=-;node=Y", "13.0", "fF"),
                                                      ("miller_capacitance", "state=-;node=Y;v=1.8", "0.9", "fF"))]


def build_firststage(monkeypatch, cells, failing=()):
    """The first stage of cells at every corner and method, whose jobs of the (cell, corner)
    pairs of failing raise."""
    def measure(cell_view, requests, load, run_dir):
        if (cell_view.cell, cell_view.corner) in failing:
            raise DriftError("ngspice exited 1")
        return stage_rows(cell_view.cell)

    monkeypatch.setattr(vivo, "read_grids", lambda path: {})
    monkeypatch.setattr(cli, "vivo_cell_view", lambda kit, cell, corner, method, run_dir, options="": SimpleNamespace(
        cell=cell, corner=corner, vdd=1.8, subckt=SimpleNamespace(ports=[])))
    monkeypatch.setattr(firststage, "requests", lambda cell_view, corner, grids: [])
    monkeypatch.setattr(firststage, "reference_load", lambda cell_view: 5e-15)
    monkeypatch.setattr(firststage, "measure", measure)
    monkeypatch.setattr(firststage, "receivers_from_rows", lambda *args: {})
    for method in kits.METHODS:
        cli.do_firststage(Kit(), cells, list(kits.CORNERS), method, 2)


def drift(folder):
    return json.loads((folder / "build" / "report" / "drift.json").read_text())


# A failed job after a good build

@pytest.fixture
def ring_and_stage(folder, monkeypatch):
    """A good build of the ring and nand3_1's first stage, and a baseline of both from it."""
    monkeypatch.setattr(cli, "matrix_scope", lambda: [entry for entry in MATRIX() if entry["bench"] in
                                                      ("ring", "firststage")])
    build_ring(monkeypatch)
    build_firststage(monkeypatch, [NAND3])
    assert cli.main(["baseline"]) == 0
    assert cli.main(["compare"]) == 0
    return folder


def test_a_failed_ring_job_leaves_its_rows_missing_and_make_baseline_refuses(ring_and_stage, monkeypatch, capsys):
    build_ring(monkeypatch, failing=[("ss", "gear")])
    assert not (ring_and_stage / "build" / "results" / "ss-gear" / "ring.csv").exists()
    assert cli.main(["compare"]) == 1
    missing = {(row["corner"], row["method"], row["quantity"]) for row in drift(ring_and_stage)["missing_or_extra"]
               if row["status"] == "missing"}
    assert missing == {("ss", "gear", "period_ngspice"), ("ss", "gear", "period_predicted")}
    capsys.readouterr()
    for argv in (["baseline"], ["baseline", "--bench", "ring"]):
        assert cli.main(argv) == 1
        assert "failed or never ended: ring at ss-gear: ngspice exited 1" in capsys.readouterr().err
    # the first stage alone is still whole
    assert cli.main(["baseline", "--bench", "firststage"]) == 0


def test_a_failed_first_stage_job_leaves_its_rows_missing_and_make_baseline_refuses(ring_and_stage, monkeypatch,
                                                                                    capsys):
    build_firststage(monkeypatch, [NAND3], failing=[(NAND3, "tt")])
    assert cli.main(["compare"]) == 1
    missing = {(row["corner"], row["method"], row["quantity"]) for row in drift(ring_and_stage)["missing_or_extra"]
               if row["status"] == "missing"}
    assert missing == {("tt", method, quantity) for method in kits.METHODS
                       for quantity in ("quiet_level", "node_capacitance", "miller_capacitance")}
    capsys.readouterr()
    for argv in (["baseline"], ["baseline", "--bench", "firststage"]):
        assert cli.main(argv) == 1
        err = capsys.readouterr().err
        assert "firststage nand3_1 at tt-trap: ngspice exited 1" in err and "at tt-gear" in err
    assert cli.main(["baseline", "--bench", "ring"]) == 0


@pytest.mark.parametrize("bench, cells", [("ring", ["ring"]), ("firststage", [NAND3])])
def test_a_build_that_stops_before_its_jobs_end_leaves_their_rows_missing(ring_and_stage, capsys, bench, cells):
    cli.start_jobs(bench, "tt", "trap", cells)
    assert cli.main(["compare"]) == 1
    missing = {(row["bench"], row["corner"], row["method"]) for row in drift(ring_and_stage)["missing_or_extra"]}
    assert missing == {(bench, "tt", "trap")}
    capsys.readouterr()
    assert cli.main(["baseline", "--bench", bench]) == 1
    job = bench if bench == "ring" else f"{bench} nand3_1"
    assert f"{job} at tt-trap: {cli.UNFINISHED}" in capsys.readouterr().err


def test_a_failed_job_file_that_is_missing_refuses_make_baseline(ring_and_stage, capsys):
    (ring_and_stage / "build" / "results" / "ss-trap" / "ring_failed.csv").unlink()
    assert cli.main(["baseline", "--bench", "ring"]) == 1
    assert "ring at ss-trap never ended (build/results/ss-trap/ring_failed.csv not found)" in capsys.readouterr().err


def test_a_job_with_no_rows_and_no_failure_refuses_make_baseline(ring_and_stage, capsys):
    path = ring_and_stage / "build" / "results" / "ss-gear" / "firststage.csv"
    path.write_text(path.read_text().splitlines()[0] + "\n")
    assert cli.main(["baseline", "--bench", "firststage"]) == 1
    assert "1 left no rows and no failure, the first firststage nand3_1 at ss-gear" in capsys.readouterr().err


def test_the_jobs_of_a_merged_bench_leave_the_other_cells_rows(folder):
    results = cli.results_dir("tt", "trap")
    results.mkdir(parents=True)
    row = "A,total,rise,state=B1C1;slew_ns=0.01;load_pf=0.005,2.0,fF"
    (results / "pincap.csv").write_text(f"cell,pin,quantity,edge,conditions,value,unit\n{NAND3},{row}\n"
                                        f"{CLKINV},{row}\n")
    (results / "pincap_runs.csv").write_text(f"cell,transients,seconds,log\n{NAND3},3,1.0,x\n{CLKINV},3,1.0,x\n")
    (results / "pincap_failed.csv").write_text("cell,reason\n")
    cli.start_jobs("pincap", "tt", "trap", [NAND3])
    assert (results / "pincap.csv").read_text().splitlines()[1:] == [f"{CLKINV},{row}"]
    assert (results / "pincap_runs.csv").read_text().splitlines()[1:] == [f"{CLKINV},3,1.0,x"]
    assert (results / "pincap_failed.csv").read_text().splitlines()[1:] == [f"{NAND3},{cli.UNFINISHED}"]


def test_the_write_rule_s_rows_follow_the_timing_jobs(folder):
    results = cli.results_dir("tt", "trap")
    results.mkdir(parents=True)
    for name in ("timing.csv", "write.csv", "timing_failed.csv"):
        (results / name).write_text("an earlier build\n")
    cli.start_jobs("timing", "tt", "trap", [NAND3])
    cli.start_jobs("write", "tt", "trap", [NAND3])
    assert not (results / "timing.csv").exists() and not (results / "write.csv").exists()
    assert (results / "timing_failed.csv").read_text().splitlines()[1:] == [f"{NAND3},-,-,{cli.UNFINISHED}"]
    problems, _ = cli.job_problems(baseline.read_scope(cli.scope_path()))
    assert problems == [f"timing nand3_1 at tt-trap: {cli.UNFINISHED}"]


# make baseline --bench

def store_bytes(folder):
    return {path.relative_to(folder): path.read_bytes() for path in sorted((folder / "baseline").glob("*/*"))}


def test_make_baseline_of_one_bench_leaves_every_other_file_as_it_was(folder, monkeypatch, capsys):
    build_ring(monkeypatch)
    # baseline files of other benches, and a ring file of an earlier build
    for corner in kits.CORNERS:
        for method in kits.METHODS:
            baseline.write(baseline.store_path("baseline", "pincap", corner, method),
                           [{"bench": "pincap", "corner": corner, "method": method, "cell": NAND3, "pin": "A",
                             "quantity": "total", "edge": "rise", "conditions": "-", "value": "2.0", "unit": "fF"}])
            baseline.write(baseline.store_path("baseline", "ring", corner, method),
                           [dict(row, bench="ring", corner=corner, method=method) for row in ring_rows(1.6)])
    (folder / "baseline" / "notes.txt").write_text("not a baseline file\n")
    before = store_bytes(folder)
    assert cli.main(["baseline", "--bench", "ring"]) == 0
    after = store_bytes(folder)
    assert set(after) == set(before)
    changed = {path for path in after if after[path] != before[path]}
    assert changed == {path.relative_to(folder) for path in (folder / "baseline").glob("*/ring.csv.gz")}
    assert len(changed) == 4
    assert {row["value"] for row in baseline.read_store("baseline") if row["bench"] == "ring"} == {"1.7"}
    first_lines = {gzip.decompress(path.read_bytes()).decode().splitlines()[0]
                   for path in (folder / "baseline").glob("*/ring.csv.gz")}
    assert first_lines == {baseline.BENCH_HEADER.format(bench="ring")}
    # the whole matrix is still needed without --bench
    assert cli.main(["baseline"]) == 1
    assert "needs the whole matrix of make drift; the build's scope lacks" in capsys.readouterr().err
    assert store_bytes(folder) == after


def test_make_baseline_of_one_bench_needs_its_whole_matrix(folder, monkeypatch, capsys):
    build_ring(monkeypatch)
    scope = [entry for entry in baseline.read_scope(cli.scope_path())
             if (entry["corner"], entry["method"]) != ("ss", "gear")]
    baseline.write_scope(cli.scope_path(), scope)
    assert cli.main(["baseline", "--bench", "ring"]) == 1
    assert ("needs the whole matrix of ring of make drift; the build's scope lacks 1 entries, the first ring at "
            "ss-gear") in capsys.readouterr().err
    assert not (folder / "baseline").exists()


def test_make_baseline_without_a_bench_rewrites_every_file(folder, monkeypatch):
    monkeypatch.setattr(cli, "matrix_scope", lambda: [entry for entry in MATRIX() if entry["bench"] == "ring"])
    build_ring(monkeypatch)
    stale = baseline.store_path("baseline", "pincap", "tt", "trap")
    baseline.write(stale, [])
    assert cli.main(["baseline"]) == 0
    assert sorted(path.relative_to(folder / "baseline").as_posix() for path in (folder / "baseline").glob("*/*")) == [
        f"{corner}-{method}/ring.csv.gz" for corner in ("ss", "tt") for method in ("gear", "trap")]


def test_an_unknown_bench_is_refused(folder, capsys):
    with pytest.raises(SystemExit):
        cli.main(["baseline", "--bench", "rings"])
    assert "invalid choice: 'rings'" in capsys.readouterr().err
