"""The run's ngspice options (uxmal-drift --spice-options) reach every deck as an argument
passed down from the CLI, and nothing in the process keeps them after the call (design review C4)."""

import os
import re
from pathlib import Path

import pytest

from uxmal_drift import DriftError, cli, ring, spice
from uxmal_drift.kit import Kit

ROOT = Path(__file__).parents[1]
OPTIONS = "reltol=1e-4 abstol=1e-14"


@pytest.fixture
def decks(tmp_path, monkeypatch):
    """The decks that the commands hand to ngspice, in order; each run stops its job there.
    The kit's netlist stands in for the extracted ones."""
    found = []

    def run(deck, run_dir, name="deck"):
        found.append(deck)
        raise DriftError("stopped by the test before ngspice")

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    monkeypatch.setattr(cli, "extracted_path", lambda cell: Kit().cell_netlist)
    monkeypatch.delenv("UXMAL_SPICE_OPTIONS", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    return found


def option_line(deck):
    (line,) = [line for line in deck.splitlines() if line.startswith(".option")]
    return line


def ring_sides(corner, method):
    """The sides of run 53's states: a221oi_1 with A2 and B1 high, mux2i_2 with A1 high."""
    sides = {}
    for stage in ring.STAGES + (ring.LOAD_STAGE,):
        state = {"u2": {"A2": 1, "B1": 1, "B2": 0, "C1": 0}, "u3": {"A1": 1}}.get(stage.instance, {})
        sides[stage.instance] = ring.side_inputs(stage, state)
    return sides, {}


def test_the_ring_deck_takes_the_run_s_options_and_the_next_call_none(decks, monkeypatch):
    monkeypatch.setattr(cli, "ring_sides", ring_sides)
    assert cli.main(["--spice-options", OPTIONS, "bench", "ring", "--corner", "tt"]) == 1
    assert "UXMAL_SPICE_OPTIONS" not in os.environ
    # a variable of the old way, left in the environment, reaches no deck
    monkeypatch.setenv("UXMAL_SPICE_OPTIONS", "reltol=1e-2")
    assert cli.main(["bench", "ring", "--corner", "tt", "--method", "gear"]) == 1
    with_options, without = decks
    assert option_line(with_options) == f".option method=trap {OPTIONS}"
    # without options the line is the method alone, as it was before options reached the ring
    assert option_line(without) == ".option method=gear"


def test_a_pincap_deck_takes_the_run_s_options_and_the_next_call_none(decks):
    command = ["pincap", "--cells", "nand3_1", "--corners", "tt", "--method", "trap"]
    assert cli.main(["--jobs", "1", "--spice-options", OPTIONS] + command) == 1
    assert "UXMAL_SPICE_OPTIONS" not in os.environ
    assert cli.main(["--jobs", "1"] + command) == 1
    with_options, without = decks
    assert option_line(with_options) == f".option method=trap {OPTIONS}"
    # the line of every cell deck before options were passed down: the template's space stays
    assert option_line(without) == ".option method=trap "


@pytest.mark.parametrize("template", sorted((ROOT / "decks").glob("*.sp")), ids=lambda path: path.name)
def test_every_deck_template_puts_the_run_s_options_on_its_option_line(template):
    (line,) = [line for line in template.read_text().splitlines() if line.startswith(".option")]
    assert re.fullmatch(r"\.option method=\{\{method\}\} ?\{\{options\}\}", line)
