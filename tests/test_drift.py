"""The comparison as the commands run it: two builds of nand3_1 at tt, the bench drift's exit
codes, the scope and the report (doc/method.rst, Baseline comparison)."""

import filecmp
import gzip
import json
import shutil

import pytest

from uxmal_drift import baseline, cli, report
from uxmal_drift import kit as kits
from uxmal_drift.kit import Kit

NAND3 = "sky130_fd_sc_hd__nand3_1"


@pytest.fixture(scope="module")
def two_builds(tmp_path_factory):
    """Two builds of nand3_1's pin capacitance at tt with both methods, each in a folder of its own,
    and a baseline written from the first."""
    folders = []
    for name in ("first", "second"):
        folder = tmp_path_factory.mktemp(name)
        with pytest.MonkeyPatch.context() as patch:
            patch.chdir(folder)
            assert cli.main(["--jobs", "2", "lib", "--cells", "nand3_1", "--corners", "tt",
                             "--method", "trap", "gear"]) == 0
        folders.append(folder)
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(folders[0])
        rows, absent = cli.run_rows(Kit(), baseline.read_scope(cli.scope_path()))
        assert not absent
        for method in ("trap", "gear"):
            baseline.write(baseline.store_path(folders[0] / "baseline", "pincap", "tt", method),
                           [row for row in rows if row["method"] == method])
    return folders


@pytest.fixture
def nand3_only(monkeypatch):
    """The bench drift asks for every cell of the library with both methods; these builds hold
    nand3_1 alone."""
    monkeypatch.setattr(kits, "CELLS", [NAND3])


def copy_of(folder, tmp_path):
    target = tmp_path / "copy"
    shutil.copytree(folder, target)
    return target


def results(folder, method="trap"):
    return folder / "build" / "results" / f"tt-{method}" / "pincap.csv"


def test_two_builds_of_nand3_1_at_tt_are_equal_bit_for_bit(two_builds):
    first, second = two_builds
    for method in ("trap", "gear"):
        assert filecmp.cmp(results(first, method), results(second, method), shallow=False)


def test_a_run_compared_with_itself_moves_nothing(two_builds, monkeypatch, capsys):
    monkeypatch.chdir(two_builds[0])
    assert cli.main(["compare"]) == 0
    content = json.loads((two_builds[0] / "build" / "report" / "drift.json").read_text())
    assert content["pins_moved"] == 0 and content["counts"].get("moved", 0) == 0
    assert content["counts"]["steady"] > 0 and not content["missing_or_extra"]
    assert "steady: nand3_1 A B C" in capsys.readouterr().out
    # the second build against the first's baseline: nothing moved either
    shutil.copytree(two_builds[0] / "baseline", two_builds[1] / "baseline", dirs_exist_ok=True)
    monkeypatch.chdir(two_builds[1])
    assert cli.main(["compare"]) == 0


def edit_row(path, match, value=None):
    """pincap.csv with the first row whose text holds match given a new value, or dropped."""
    lines = path.read_text().splitlines()
    index = next(k for k, line in enumerate(lines) if match in line)
    if value is None:
        del lines[index]
    else:
        fields = lines[index].split(",")
        fields[-2] = value
        lines[index] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")


def test_the_bench_gives_exit_0_with_a_moved_row(two_builds, tmp_path, monkeypatch, capsys, nand3_only):
    folder = copy_of(two_builds[0], tmp_path)
    monkeypatch.chdir(folder)
    # A's static rise at the first slew is 2.08 fF: 1% is 0.0208 fF, past the 0.01 fF floor
    edit_row(results(folder), f"{NAND3},A,static,rise,state=B1C1;slew_ns=0.01;", "2.2")
    assert cli.main(["bench", "drift", "--corner", "tt"]) == 0
    out = capsys.readouterr().out
    assert "pins_moved = 1" in out
    assert "moved: nand3_1 A: 1 rows; largest pincap static rise at tt-trap" in out
    # compare, the user's command, exits 1 on the same build
    assert cli.main(["compare"]) == 1


def test_the_bench_fails_on_a_missing_row_and_compare_exits_1(two_builds, tmp_path, monkeypatch, capsys,
                                                              nand3_only):
    """Review R2: a crashed job's rows are missing, never moved or steady."""
    folder = copy_of(two_builds[0], tmp_path)
    monkeypatch.chdir(folder)
    edit_row(results(folder, "gear"), f"{NAND3},B,total,fall,")
    assert cli.main(["bench", "drift", "--corner", "tt"]) == 1
    out = capsys.readouterr()
    assert "missing: pincap tt-gear nand3_1 B total fall" in out.out
    assert "pins_moved" not in out.out and "not complete" in out.err
    assert cli.main(["compare"]) == 1
    content = json.loads((folder / "build" / "report" / "drift.json").read_text())
    assert content["pins_moved"] == 0 and content["missing_or_extra"][0]["status"] == "missing"


def test_a_job_that_fails_leaves_its_rows_missing(two_builds, tmp_path, monkeypatch, capsys):
    """The scope is written before the jobs run: a cell whose job fails is in the scope and has
    no rows, so the comparison reports its rows missing."""
    folder = copy_of(two_builds[0], tmp_path)
    monkeypatch.chdir(folder)
    extracted = folder / "build" / "extracted" / f"{NAND3}.spice"
    extracted.write_text(extracted.read_text().replace(" w=1 ", " w=nonsense ", 1))
    assert cli.main(["--jobs", "2", "pincap", "--cells", "nand3_1", "--corners", "tt"]) == 1
    assert cli.main(["compare"]) == 1
    content = json.loads((folder / "build" / "report" / "drift.json").read_text())
    statuses = {row["status"] for row in content["missing_or_extra"] if row["method"] == "trap"}
    assert statuses == {"missing"} and content["counts"].get("moved", 0) == 0


def test_the_bench_fails_where_a_method_of_the_pin_capacitance_is_absent(two_builds, tmp_path, monkeypatch,
                                                                        capsys, nand3_only):
    folder = copy_of(two_builds[0], tmp_path)
    monkeypatch.chdir(folder)
    scope = [entry for entry in baseline.read_scope(cli.scope_path()) if entry["method"] == "trap"]
    baseline.write_scope(cli.scope_path(), scope)
    assert cli.main(["bench", "drift", "--corner", "tt"]) == 1
    assert "no pin capacitance of nand3_1 at tt-gear" in capsys.readouterr().err
    monkeypatch.setattr(kits, "CELLS", [NAND3, "sky130_fd_sc_hd__clkinv_8"])
    baseline.write_scope(cli.scope_path(), scope + [dict(entry, method="gear") for entry in scope])
    assert cli.main(["bench", "drift", "--corner", "tt"]) == 1
    assert "no pin capacitance of clkinv_8 at tt-trap" in capsys.readouterr().err


def test_a_baseline_row_outside_the_scope_is_not_compared(two_builds, tmp_path, monkeypatch):
    folder = copy_of(two_builds[0], tmp_path)
    monkeypatch.chdir(folder)
    scope = [entry for entry in baseline.read_scope(cli.scope_path()) if entry["method"] == "trap"]
    baseline.write_scope(cli.scope_path(), scope)
    assert cli.main(["compare"]) == 0
    content = json.loads((folder / "build" / "report" / "drift.json").read_text())
    (outside,) = content["not_compared"]
    assert (outside["bench"], outside["method"]) == ("pincap", "gear")
    assert "pincap of nand3_1 at tt-gear was not built" in outside["reason"]


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "baseline file not found: baseline/tt-gear/pincap.csv.gz"),
    (lambda path: path.write_bytes(path.read_bytes()[:40]), "tt-gear/pincap.csv.gz: cannot be read"),
    (lambda path: path.write_bytes(gzip.compress(gzip.decompress(path.read_bytes()).replace(b",fF\n", b",\n", 1))),
     "tt-gear/pincap.csv.gz line 3: missing field"),
])
def test_a_garbled_or_missing_baseline_fails_the_bench_with_the_file_named(two_builds, tmp_path, monkeypatch,
                                                                         capsys, damage, message, nand3_only):
    folder = copy_of(two_builds[0], tmp_path)
    monkeypatch.chdir(folder)
    damage(baseline.store_path("baseline", "pincap", "tt", "gear"))
    assert cli.main(["bench", "drift", "--corner", "tt"]) == 1
    assert message in capsys.readouterr().err
    assert cli.main(["compare"]) == 1


def test_a_garbled_results_file_fails_with_the_line_named(two_builds, tmp_path, monkeypatch, capsys, nand3_only):
    folder = copy_of(two_builds[0], tmp_path)
    monkeypatch.chdir(folder)
    path = results(folder)
    text = path.read_text()
    path.write_text(text + f"{NAND3},A,total\n")
    assert cli.main(["bench", "drift", "--corner", "tt"]) == 1
    assert f"pincap.csv line {len(text.splitlines()) + 1}: missing field" in capsys.readouterr().err


def test_the_trap_gear_difference_is_reported_per_pin(two_builds, tmp_path, monkeypatch):
    folder = copy_of(two_builds[0], tmp_path)
    monkeypatch.chdir(folder)
    assert cli.main(["compare"]) == 0
    content = json.loads((folder / "build" / "report" / "drift.json").read_text())
    pins = {(row["cell"], row["pin"], row["corner"]) for row in content["trap_against_gear"]}
    assert {(NAND3, pin, "tt") for pin in ("A", "B", "C")} <= pins
    text = (folder / "build" / "report" / "drift.md").read_text()
    assert "## Trap against gear" in text and "## Steady pins" in text
    assert (folder / "build" / "report" / "drift.png").read_bytes()[:4] == b"\x89PNG"


def test_the_largest_move_of_a_cell_names_its_size_in_both_orders():
    moved = [{"cell": NAND3, "pin": "A", "quantity": "static", "over_threshold": 33.7},
             {"cell": NAND3, "pin": "B", "quantity": "total", "over_threshold": 10.5}]
    for rows in (moved, moved[::-1]):
        ratio, row = report.largest_in_cell({"moved": rows}, NAND3)
        assert (row["pin"], ratio) == ("A", 33.7)
    assert report.largest_in_cell({"moved": moved}, "sky130_fd_sc_hd__clkinv_8") is None


@pytest.mark.parametrize("errors, grid, median, written", [
    ([9.9, -9.9, 10.1], "fits", "9.90", "yes"),
    ([10.1, -10.1, 9.9], "fits", "10.10", "no"),
    ([1.0, 2.0, 3.0], "misses", "2.00", "no"),
])
def test_the_write_rule_rows_of_a_build(monkeypatch, errors, grid, median, written):
    """Review T3: each whole cell's median and the state the rule gives it, from the build's own rows."""
    from uxmal_drift import timing

    monkeypatch.setattr(cli, "timing_errors", lambda kit, corner, method: {NAND3: [(None, None, e) for e in errors]})
    grids = {("tt", NAND3, "A", "negative_unate"): {"status": grid}}
    monkeypatch.setattr(timing, "read_grids", lambda path: grids)
    rows = cli.write_rule_results(None, "tt", "trap", [NAND3])
    assert [(row["quantity"], row["value"]) for row in rows] == [("median_pct", median), ("written", written)]
    assert baseline.threshold(dict(rows[1], bench="write"), 1.8) == "state"
    assert baseline.threshold(dict(rows[0], bench="write"), 1.8) == pytest.approx(1.0)


def test_the_bench_without_a_corner_compares_every_corner(two_builds, tmp_path, monkeypatch, capsys, nand3_only):
    """signoff runs the bench once (no_corners): every corner must then hold both methods."""
    folder = copy_of(two_builds[0], tmp_path)
    monkeypatch.chdir(folder)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert cli.main(["bench", "drift"]) == 1
    assert "no pin capacitance of nand3_1 at ss-trap" in capsys.readouterr().err


def test_a_bench_written_afresh_replaces_its_scope_and_a_merged_one_keeps_it(tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    clkinv = "sky130_fd_sc_hd__clkinv_8"
    for bench in ("pincap", "timing"):
        cli.write_scope(bench, "tt", "trap", [NAND3, clkinv])
        cli.write_scope(bench, "tt", "trap", [NAND3])
    cells = {(entry["bench"], entry["cell"]) for entry in baseline.read_scope(cli.scope_path())}
    assert cells == {("pincap", NAND3), ("pincap", clkinv), ("timing", NAND3)}
