"""nand3_1's median against the kit's tables, on the tables that its chains are timed with.

The row of doc/design_review.rst, K1: nand3_1 met the kit median at tt before the driver waveform
and was written there; with the driver waveform it misses at tt and ss, and no other input edge
tried meets both the kit median and the path bound. grids/timing_write.csv holds each cell's
median from signoff's reference check on build/lib/timing/, the library that
``uxmal-drift path --every-group`` times the chains with. At most 10% at tt and at ss (the
reference requirement of the specification); a corner that misses stays a listed miss, with its
median, and its pending row names the same figure.
"""

from pathlib import Path

import pytest

from uxmal_drift import DriftError, pending, timing

ROOT = Path(__file__).parents[1]
CELL = "sky130_fd_sc_hd__nand3_1"
LIMIT = 10.0

# corner: the median of grids/timing_write.csv that misses, and its run. At tt and ss no edge tried
# meets both the kit median and the path bound (doc/method.rst, Driver waveform)
LISTED_MISSES = {
    "tt": ("11.97", "run 79"),
    "ss": ("11.21", "run 79"),
}


def decision(path=ROOT / "grids" / "timing_write.csv"):
    return timing.read_decision(path)


def test_a_miss_is_listed_with_its_median_and_left_out():
    found = decision()
    rows = pending.read_pending(ROOT / "signoff" / "pending")
    for corner, (median, _) in LISTED_MISSES.items():
        assert f"{found[CELL, corner][0]:.2f}" == median, f"{corner}: the listed median is not the decision's"
        assert not found[CELL, corner][1], f"{corner}: a cell over the limit is written"
        assert f"is {median}%" in rows[pending.missed_arcs(CELL, corner)]


def test_a_missing_or_garbled_decision_fails(tmp_path):
    with pytest.raises(DriftError, match="not found"):
        decision(tmp_path / "timing_write.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("# generator\ncell,corner,median_pct,grids,written\n"
                       f"{CELL},tt,eleven,fits,no\n")
    with pytest.raises(DriftError, match="not a number"):
        decision(garbled)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_nand3_median_against_the_kit_is_at_most_10_pct(corner):
    median, written = decision()[CELL, corner]
    if corner in LISTED_MISSES:
        assert median > LIMIT, f"the listed miss at {corner} passes now ({median:.2f}%): take it off LISTED_MISSES"
        text, run = LISTED_MISSES[corner]
        pytest.xfail(f"nand3_1 at {corner}: median {text}% against the kit's tables, over {LIMIT:g}% ({run})")
    assert median <= LIMIT, f"nand3_1 at {corner}: median {median:.2f}% against the kit's tables"
    assert written, f"nand3_1 at {corner} meets the median but is not written"
