import dataclasses

import pytest

from uxmal_drift import pincap
from uxmal_drift.extract import extract_and_check
from uxmal_drift.kit import Kit

CELL = "sky130_fd_sc_hd__sdfxtp_1"
MILLER_FLOOR = 0.05e-15


@pytest.fixture(scope="session")
def sdfxtp1(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sdfxtp1")
    return extract_and_check(Kit(), CELL, folder / "extracted", folder / "runs")


@pytest.fixture(scope="session")
def d_record(sdfxtp1, tmp_path_factory):
    """D in its first state at tt and the reference slew, run under the bench's own checks."""
    folder = tmp_path_factory.mktemp("sdfxtp1_d")
    setup, arcs = pincap.cell_setup(Kit(), CELL, "tt", "trap", sdfxtp1, folder)
    setup = dataclasses.replace(setup, slews=[setup.slews[setup.reference]], reference=0)
    arc = next(arc for arc in arcs if arc.pin == "D")
    assert (arc.state, arc.clamp) == ({"CLK": 0, "SCD": 0, "SCE": 0}, ["a_556_369#"])
    (record,), _ = pincap.measure(setup, [arc], folder / "run", check=True)
    return record


def miller(record):
    return f"miller rise {record['miller_rise'] * 1e15:.4f} fF, fall {record['miller_fall'] * 1e15:.4f} fF"


@pytest.mark.parametrize("edge", [
    "rise",
    pytest.param("fall", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "miller fall 0.0084 fF (rise 0.0611 fF) at tt: a_556_369# has risen only 0.067 V when D "
        "reaches the end of the fall window"))),
])
def test_d_miller_part_with_clock_low(d_record, edge):
    print(miller(d_record))
    assert d_record[f"miller_{edge}"] > MILLER_FLOOR, miller(d_record)


def test_d_clamp_currents(d_record):
    currents = {f"{node} {edge}": current for (node, edge), (level, current) in d_record["clamp"].items()}
    assert sorted(currents) == ["a_556_369# fall", "a_556_369# rise"]
    assert all(abs(current) <= pincap.CLAMP_CURRENT_LIMIT for current in currents.values()), currents
