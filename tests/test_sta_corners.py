"""The three written libraries of lib/ as corners of one OpenSTA analysis (review L1).

OpenSTA reads a library per corner (define_corners tt ss ff; read_liberty -corner ...) and
matches every cell's timing groups against those of the first library. Where a cell carries
timing at one corner and none at another, it warns 1111 and times the cell at the corner without
timing with another corner's tables. Our write rule decides each cell and corner on its own, so
the cells that carry timing differ between corners; each corner is timed in an analysis of its
own, as the ring and the mapping do. CI's libraries in lib/ hold the timing of clkinv_8 alone,
the same at every corner, and read with no warning; a full build's do not (signoff/pending).
"""

from pathlib import Path

import pytest

from uxmal_drift import kit as kits, pending, timing, tools

ROOT = Path(__file__).parents[1]
CORNERS = ("tt", "ss", "ff")

# The cells whose write decision in grids/timing_write.csv differs between corners, with the
# corners where it is left out. lib/ builds a221oi_1 and mux2i_2 as the ring's arcs only, so CI's
# libraries give neither of them timing at any corner, and only a full build's libraries warn.
DIFFERING = {"a221oi_1": ("ff",), "mux2i_2": ("ss",)}

def differing_decisions():
    """{cell: corners where it is left out} of the cells whose decision differs between corners."""
    decision = timing.read_decision(ROOT / "grids" / "timing_write.csv")
    found = {}
    for cell in {cell for cell, _ in decision}:
        written = {corner: decision[cell, corner][1] for corner in CORNERS}
        if len(set(written.values())) > 1:
            found[kits.short_name(cell)] = tuple(corner for corner in CORNERS if not written[corner])
    return found


def read_as_corners(folder):
    """OpenSTA's warnings and errors on reading lib/uxmal_tt.lib, uxmal_ss.lib and uxmal_ff.lib as
    the corners of one analysis."""
    script = folder / "corners.tcl"
    script.write_text(f"define_corners {' '.join(CORNERS)}\n" +
                      "".join(f"read_liberty -corner {corner} {ROOT / 'lib' / f'uxmal_{corner}.lib'}\n"
                              for corner in CORNERS) +
                      "puts \"uxmal corners read\"\n")
    run = tools.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], folder, folder / "sta.log",
                    "three corners in one analysis")
    output = run.stdout + run.stderr
    if run.returncode != 0 or "uxmal corners read" not in output:
        pytest.fail(f"OpenSTA did not read the three libraries (exit {run.returncode}):\n{output}")
    return [line for line in output.splitlines() if line.startswith(("Warning", "Error"))]


def test_the_listed_cells_are_those_whose_decisions_differ():
    assert differing_decisions() == DIFFERING, "take the cells that agree now off DIFFERING and the row"
    row = pending.read_pending(ROOT / "signoff" / "pending")["missed:sta:multi_corner"]
    assert "warns 1111" in row
    for cell, corners in DIFFERING.items():
        assert f"{cell} (left out at {' and '.join(corners)})" in row


def test_the_three_written_libraries_read_as_corners_of_one_analysis(tmp_path):
    assert read_as_corners(tmp_path) == []
