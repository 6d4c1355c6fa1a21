"""No row key names a path or an integration method (design review C3): a path that differs
between the methods (build/lib/timing/ and build/lib/timing/gear/) kept the trap and gear rows
of the ring apart, so their difference was never taken."""

import re
from pathlib import Path

import pytest

from uxmal_drift import baseline, kit as kits, ring

ROOT = Path(__file__).parents[1]
KEY_FIELDS = ("cell", "pin", "quantity", "edge", "conditions")
PATH = re.compile(r"[/\\]|\.(lib|csv|gz|spef|sdf|v|sp|spice|tcl|log|toml|json)\b")
METHOD = re.compile(r"\b(" + "|".join(kits.METHODS) + r")\b")


def key_faults(row):
    """The key fields of a row that hold a path or a method's name."""
    return [f"{name}={row[name]!r}" for name in KEY_FIELDS if PATH.search(row[name]) or METHOD.search(row[name])]


def test_the_check_finds_the_old_ring_key_and_a_method_name():
    row = {"cell": "ring", "pin": "-", "quantity": "period_predicted", "edge": "-",
           "conditions": "liberty=build/lib/timing/gear/uxmal_tt.lib"}
    assert key_faults(row) == [f"conditions={row['conditions']!r}"]
    assert key_faults(dict(row, conditions="liberty=uxmal_tt.lib"))
    assert key_faults(dict(row, conditions="method=gear"))
    assert key_faults(dict(row, conditions="liberty=uxmal_timing_tt")) == []
    assert key_faults(dict(row, conditions="state=A11B10;slew_ns=0.01;load_pf=0.0005")) == []


def test_no_ring_row_key_holds_a_path_or_a_method(tmp_path):
    paths = {}
    for method in kits.METHODS:
        paths[method] = tmp_path / "build" / "lib" / "timing" / ("" if method == "trap" else method) / "uxmal_tt.lib"
        paths[method].parent.mkdir(parents=True, exist_ok=True)
        paths[method].write_text('library ("uxmal_timing_tt") {\n}\n')
    kit_liberty = kits.Kit().liberty("tt")
    passes = [{"lap_rise": 0.9e-9, "lap_fall": 0.8e-9, "input_rise_slew": 50e-12, "input_fall_slew": 50e-12,
               "end_rise_slew": 60e-12, "end_fall_slew": 40e-12}]
    ours = ring.Prediction(0.9e-9, 0.8e-9, 50e-12, 50e-12, [], passes)
    figures = {"kit": ring.Prediction(0.9e-9, 0.9e-9, 50e-12, 50e-12, ["a warning"]),
               "z_zero": ring.Prediction(0.85e-9, 0.8e-9, 50e-12, 50e-12, [])}
    keys = {}
    for method, path in paths.items():
        rows = ring.result_rows(1.7e-9, ours, (0.9e-9, 0.8e-9), figures, {"u2": ("A21B11B20C10", "A21B10B20C10")},
                                ["ebufn_4"], {"ours": ring.library_name(path), "kit": ring.library_name(kit_liberty)})
        assert [fault for row in rows for fault in key_faults(row)] == []
        keys[method] = [tuple(row[name] for name in KEY_FIELDS) for row in rows]
    assert keys["trap"] == keys["gear"]


STORE = sorted((ROOT / "baseline").glob(f"*-*/*{baseline.SUFFIX}"))


@pytest.mark.parametrize("path", STORE, ids=lambda path: f"{path.parent.name}/{path.name}")
def test_no_key_of_the_committed_baseline_holds_a_path_or_a_method(path):
    faults = sorted({fault for row in baseline.read(path) for fault in key_faults(row)})
    assert faults == []
