import os
import time
from pathlib import Path

import pytest

from uxmal_drift import DriftError, liberty, mapping, tools
from uxmal_drift import kit as kits
from uxmal_drift.kit import Kit

from test_tools import stand_in

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
NAND3 = "sky130_fd_sc_hd__nand3_1"
INV = "sky130_fd_sc_hd__clkinv_8"


def library(cells):
    return mapping.Library(Path("nokit.lib"), {name: {"dont_use": dont_use, "timing": True}
                                               for name, dont_use in cells.items()})


# Reading OpenSTA's report

STA_OUTPUT = """uxmal endpoint y 9.8123
uxmal endpoint y_n none
uxmal endpoints 2
Warning: There are 1 unconstrained endpoints.
uxmal done
"""


def test_sta_report_gives_each_endpoint_and_the_warnings():
    endpoints, warnings = mapping.read_sta(STA_OUTPUT)
    assert endpoints == {"y": 9.8123, "y_n": None}
    assert warnings == ["Warning: There are 1 unconstrained endpoints."]


@pytest.mark.parametrize("output, message", [
    (STA_OUTPUT.replace("uxmal done\n", ""), "stopped before the end"),
    (STA_OUTPUT.replace("9.8123", "slow"), "not understood"),
    (STA_OUTPUT.replace("uxmal endpoint y 9.8123", "uxmal endpoint y"), "not understood"),
    (STA_OUTPUT.replace("endpoints 2", "endpoints 3"), "2 endpoint lines for 3"),
    ("uxmal endpoints 0\nuxmal done\n", "0 endpoint lines"),
])
def test_a_garbled_or_short_sta_report_fails(output, message):
    with pytest.raises(DriftError, match=message):
        mapping.read_sta(output)


# Judging a mapping

def test_a_cell_not_of_our_library_fails_the_check():
    cells = mapping.netlist_cells(CASES / "map_foreign_cell.v")
    assert cells == {"sky130_fd_sc_hd__nand2_1": 1, INV: 1, NAND3: 1}
    faults = mapping.judge(library({NAND3: False, INV: False}), cells, {"y": 1.0, "y_n": 1.0}, [], kits.CELLS)
    assert faults == ["sky130_fd_sc_hd__nand2_1 is not one of our cells"]


def test_a_dont_use_cell_a_warning_and_an_endpoint_without_path_each_fail():
    faults = mapping.judge(library({NAND3: True, INV: False}), {NAND3: 1, INV: 2}, {"y": None, "y_n": 0.5},
                           ["Warning 198: module x not found."], kits.CELLS)
    assert faults == [f"{NAND3} is dont_use in nokit.lib", "OpenSTA: Warning 198: module x not found.",
                      "no path to y"]


def test_the_maps_onto_dont_use_cells_are_left_out(tmp_path):
    (tmp_path / "nokit.lib").write_text('library ("nokit") {\n    cell ("x") {\n    }\n}\n')
    allowed = library({NAND3: False, mapping.THREE_STATE: False})
    barred = library({NAND3: True, mapping.THREE_STATE: True})
    for entry in (allowed, barred):
        entry.path = tmp_path / "nokit.lib"
    both = mapping.yosys_script(allowed, "d.v", "top", "m.v", "abc.lib")
    neither = mapping.yosys_script(barred, "d.v", "top", "m.v", "abc.lib")
    assert "map_tbuf.v" in both and "map_tbuf.v" not in neither and "map_flop.v" in neither
    with_nand2 = mapping.abc_library(allowed, tmp_path / "a.lib").read_text()
    without = mapping.abc_library(barred, tmp_path / "b.lib").read_text()
    assert "uxmal_abc_nand2" in with_nand2 and "uxmal_abc_nand2" not in without
    assert "uxmal_abc_buf" in without and without.count("{") == without.count("}")


def test_a_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(DriftError, match="not found"):
        mapping.read_library(tmp_path / "none.lib")
    with pytest.raises(DriftError):
        mapping.read_library(CASES / "liberty_garbled.lib")


# Yosys and OpenSTA on a library with timing

def timed_library(path):
    """nand3_1 and clkinv_8 with made-up tables whose corners all differ."""
    header = liberty.read_header(Kit().liberty("tt"))
    tables = {name: ([0.01, 0.1], [0.001, 0.01], [[0.02 + 0.001 * k, 0.05], [0.04, 0.09 + 0.001 * k]])
              for k, name in enumerate(liberty.TIMING_TABLES)}

    def pin(capacitance=0.002):
        return {"direction": "input", "capacitance": capacitance, "rise_capacitance": capacitance,
                "fall_capacitance": capacitance}

    def timing(related):
        return {"related_pin": related, "timing_sense": "negative_unate", "tables": tables}

    cells = [{"name": NAND3, "area": 5.0, "pins": {
                 "A": pin(), "B": pin(), "C": pin(),
                 "Y": {"direction": "output", "function": "!(A&B&C)", "timing": [timing(p) for p in "ABC"]}}},
             {"name": INV, "area": 16.0, "pins": {
                 "A": pin(0.02), "Y": {"direction": "output", "function": "!A", "timing": [timing("A")]}}}]
    return liberty.write_library(path, "nokit", header, cells, "tests/test_mapping.py")


def test_a_library_with_timing_maps_and_times_every_endpoint(tmp_path):
    path = timed_library(tmp_path / "timed.lib")
    result = mapping.run(path, CASES / "map_nand_inv.v", "uxmal_nand_inv", "clk", tmp_path / "run", kits.CELLS)
    assert set(result.cells) <= {NAND3, INV}
    assert set(result.endpoints) == {"y", "y_n"}
    assert all(slack is not None for slack in result.endpoints.values())
    assert result.faults == []


def test_a_library_without_timing_leaves_every_endpoint_without_path(tmp_path):
    path = timed_library(tmp_path / "timed.lib")
    text = path.read_text()
    start = text.index("            timing () {")
    # cut every timing group: OpenSTA then finds no path and gives no warning of its own
    while "            timing () {" in text:
        start = text.index("            timing () {")
        end = text.index("\n            }\n", start) + len("\n            }\n")
        text = text[:start] + text[end:]
    path.write_text(text)
    result = mapping.run(path, CASES / "map_nand_inv.v", "uxmal_nand_inv", "clk", tmp_path / "run", kits.CELLS)
    assert result.endpoints == {"y": None, "y_n": None}
    assert "no path to y" in result.faults and "no path to y_n" in result.faults


# The committed libraries: the misses stay listed until the cells and arcs they need are written.
# Each listed miss names the faults that make it; any other outcome, a run stopped by its hang
# guard among them, fails the test.

LISTED_MISSES = {
    corner: (f"the written cells at {corner} in lib/ are clkinv_8 alone, and ABC stops: library with only 2 cell "
             f"classes (run 82)", ["Yosys could not map: ABC: Library with only 2 cell classes cannot be used."])
    for corner in ("tt", "ss", "ff")
}


def listed_miss(corner, faults):
    """The reason of a listed miss whose every named fault is among `faults`, else None."""
    reason, named = LISTED_MISSES[corner]
    found = all(any(fault.startswith(name) for fault in faults) for name in named)
    return reason if found else None


def test_a_listed_miss_needs_every_fault_it_names(monkeypatch):
    reason, named = LISTED_MISSES["tt"]
    assert listed_miss("tt", named + ["no path to _36_/D"]) == reason
    assert listed_miss("tt", ["Yosys could not map: ABC: Segmentation fault"]) is None
    assert listed_miss("ff", []) is None
    monkeypatch.setitem(LISTED_MISSES, "nokit", ("two faults", ["no path to q", "no path to z"]))
    assert listed_miss("nokit", ["no path to q", "no path to z", "no path to y"]) == "two faults"
    assert listed_miss("nokit", ["no path to z"]) is None
    assert listed_miss("nokit", ["no path to q"]) is None


@pytest.mark.parametrize("corner", sorted(LISTED_MISSES))
def test_mapping_onto_the_committed_library(corner, tmp_path):
    result = mapping.run(ROOT / "lib" / f"uxmal_{corner}.lib", CASES / "map_design.v", "uxmal_map", "clk",
                         tmp_path / "run", kits.CELLS)
    print("\n".join(result.faults))
    assert result.faults, f"the listed miss at {corner} passes now: take it off LISTED_MISSES"
    reason = listed_miss(corner, result.faults)
    assert reason is not None, f"not the listed miss at {corner}: {result.faults}"
    pytest.xfail(reason)


# Hang guard

def test_a_yosys_that_never_exits_fails_within_its_guard(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    stand_in(bin_dir, "yosys", "echo started\nsleep 600 &\necho $! > child.pid\nwait\n")
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    monkeypatch.setitem(tools.GUARD_SECONDS, "yosys", 2)
    path = timed_library(tmp_path / "timed.lib")

    start = time.monotonic()
    with pytest.raises(DriftError, match=r"map timed.lib: yosys did not finish within its hang guard of 2 s.*yosys.out"):
        mapping.run(path, CASES / "map_nand_inv.v", "uxmal_nand_inv", "clk", tmp_path / "run", kits.CELLS)
    assert time.monotonic() - start < 2 + 10
    assert "started" in (tmp_path / "run" / "yosys.out").read_text()

    # the stand-in's own child is stopped with it
    child = int((tmp_path / "run" / "child.pid").read_text())
    for _ in range(50):
        if not Path(f"/proc/{child}").exists() or "Z" in Path(f"/proc/{child}/stat").read_text().split()[2]:
            break
        time.sleep(0.1)
    else:
        pytest.fail(f"process {child} of the stand-in still runs")
