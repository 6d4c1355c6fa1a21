import math
from pathlib import Path

import pytest

from uxmal_drift import DriftError, spice

CASES = Path(__file__).parent / "cases"
NAMES = ["p0_d0_wr", "p0_d0_wf", "p0_d0_sr", "p0_d0_sf"]

RC_DECK = """* {{title}}
.param res={{res}}
vstep in 0 pwl(0 0 1p 1)
rseries in out {res}
cload out 0 {{cap}}
.control
set num_threads=1
{{control}}
.endc
.end
"""


def sample(name):
    return (CASES / f"spice_{name}.txt").read_text()


# Parsing

def test_values_of_a_clean_run():
    values = spice.parse_values(sample("truncated"), NAMES[:2])
    assert values == {"p0_d0_wr": -2.96188e-15, "p0_d0_wf": 2.88642e-15}


def test_garbled_value_fails():
    with pytest.raises(DriftError, match=r"p0_d0_wf is not a number: '2\.88Note:'"):
        spice.parse_values(sample("garbled"), NAMES[:3], source="spice_garbled.txt")


def test_missing_measurement_fails():
    with pytest.raises(DriftError, match="measurement p0_d0_sr missing"):
        spice.parse_values(sample("truncated"), NAMES[:3])


@pytest.mark.parametrize("name, text", [("p0_d0_wf", "nan"), ("p0_d0_sr", "-inf"), ("p0_d0_sf", "-nan")])
def test_non_finite_value_fails(name, text):
    with pytest.raises(DriftError, match=f"{name} is not finite: '{text}'"):
        spice.parse_values(sample("nonfinite"), ["p0_d0_wr", name])


def test_name_printed_twice_fails():
    with pytest.raises(DriftError, match="p0_d0_wr printed twice"):
        spice.parse_values(sample("twice"), NAMES[:2])


# Runs

def test_unknown_model_fails(tmp_path):
    deck = "* unknown model\nvsupply a 0 1\nm1 a a 0 0 nomodel w=1u l=1u\n.control\nop\n.endc\n.end\n"
    with pytest.raises(DriftError, match="ngspice exited 1 on .*unknown_model.sp"):
        spice.run(deck, tmp_path, name="unknown_model")


def test_failed_measurement_fails(tmp_path):
    deck = spice.render(RC_DECK, {"title": "measurement after the end of the run", "res": 1000, "cap": "1p",
                                  "control": "tran 1p 2n\nmeas tran late find v(out) at=5n"})
    with pytest.raises(DriftError, match=r"reported an error on .*late_meas.sp: meas tran late .* failed"):
        spice.run(deck, tmp_path, name="late_meas")


def test_a_deck_without_its_own_thread_count_runs_one_thread(tmp_path):
    # without the run folder's .spiceinit ngspice has no num_threads and prints an error
    deck = "* thread count\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho threads=$num_threads\n.endc\n.end\n"
    output = spice.run(deck, tmp_path, name="threads")
    assert "threads=1" in output.splitlines()
    assert (tmp_path / ".spiceinit").read_text() == spice.SPICEINIT


def test_a_run_folder_with_another_spiceinit_fails(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=4\n")
    with pytest.raises(DriftError, match=r"\.spiceinit is not the one-thread \.spiceinit"):
        spice.run(RC_DECK, tmp_path, name="other_init")
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=4\n"


def test_render_with_missing_placeholder_fails():
    with pytest.raises(DriftError, match="no value for cap, control"):
        spice.render(RC_DECK, {"title": "rc", "res": 1000})


def test_render_fills_every_placeholder():
    text = spice.render("{{a}} and {{b}} and {{a}}", {"a": 1, "b": "x"})
    assert text == "1 and x and 1"


# Control loop

def test_two_points_of_one_loop_differ(tmp_path):
    resistances = [1e3, 2e3]
    cap = 1e-12
    lines = []
    for point, resistance in enumerate(resistances):
        lines += [f"alterparam res={spice.number(resistance)}", "reset", "tran 1p 10n",
                  f"meas tran p{point}_half when v(out)=0.5"]
    deck = spice.render(RC_DECK, {"title": "rc loop", "res": spice.number(resistances[0]),
                                  "cap": spice.number(cap), "control": "\n".join(lines)})
    output = spice.run(deck, tmp_path, name="rc_loop")
    values = spice.parse_values(output, ["p0_half", "p1_half"], source=str(output.log))

    found = f"half-swing times {values['p0_half']:.6g} s and {values['p1_half']:.6g} s"
    assert values["p0_half"] != values["p1_half"], found
    for point, resistance in enumerate(resistances):
        assert values[f"p{point}_half"] == pytest.approx(resistance * cap * math.log(2), rel=0.01), found
