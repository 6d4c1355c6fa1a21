"""Kit ccsn_first_stage reader and the Miller comparison against it."""

import copy
import math
from pathlib import Path

import pytest

from uxmal_drift import DriftError
from uxmal_drift.kit import Kit
from uxmal_drift.kitnoise import miller_comparison, pick_group, print_rst
from uxmal_drift.states import parse_state
from uxmal_drift.liberty import read_first_stage
from uxmal_drift.pincap import read_csv

CASES = Path(__file__).parent / "cases"
GARBLED = CASES / "kitnoise_garbled.lib"
PREFIX = "sky130_fd_sc_hd__"


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def ss_noise(kit):
    return kit.liberty("ss", "_ccsnoise")


@pytest.fixture(scope="module")
def rows():
    return read_csv(CASES / "kitnoise_rows.csv")


@pytest.fixture(scope="module")
def ss_comparison(kit, rows):
    return {(row["cell"], row["pin"]): row for row in miller_comparison(kit, "ss", rows)}


def line_of(path, text):
    lines = Path(path).read_text().splitlines()
    return next(number for number, line in enumerate(lines, start=1) if text in line)


# Reader on the kit

def test_nand3_groups(ss_noise):
    groups = read_first_stage(ss_noise, PREFIX + "nand3_1")
    assert [group["pin"] for group in groups] == ["A", "B", "C"]
    for group in groups:
        assert group["output"] == "Y"
        assert group["when"] is None
        assert group["is_inverting"] is True
        assert group["stage_type"] == "both"
        for name in ("miller_cap_rise", "miller_cap_fall"):
            assert math.isfinite(group[name]) and 0 < group[name] < 0.01
    assert groups[0]["miller_cap_rise"] == 0.000869967
    assert groups[0]["miller_cap_fall"] == 0.000823951


@pytest.mark.parametrize("cell, where", [
    ("clkinv_8", [("A", "Y", None)]),
    ("a221oi_1", [(pin, "Y", None) for pin in ("A1", "A2", "B1", "B2", "C1")]),
    ("mux2i_2", [("S", None, None)] * 3 + [("A0", "Y", None), ("A1", "Y", None)]),
    ("ebufn_4", [("TE_B", None, None)] * 2 + [("A", "Z", None)]),
    ("sdfxtp_1", [("CLK", None, None),
                  ("D", None, "!SCD&!SCE"), ("D", None, None), ("D", None, "!SCD&!SCE"),
                  ("SCD", None, "!D&SCE"), ("SCD", None, None), ("SCD", None, "!D&SCE"),
                  ("SCE", None, None), ("SCE", None, "!D&!SCD")]),
])
def test_group_places(ss_noise, cell, where):
    groups = read_first_stage(ss_noise, PREFIX + cell)
    assert [(group["pin"], group["output"], group["when"]) for group in groups] == where
    lines = [group["line"] for group in groups]
    assert lines == sorted(lines)


def test_missing_cell(ss_noise):
    with pytest.raises(DriftError, match=f"cell {PREFIX}nocell_1 not found in .*ss_n40C_1v60_ccsnoise.lib"):
        read_first_stage(ss_noise, PREFIX + "nocell_1")


def test_missing_file():
    with pytest.raises(DriftError, match="Liberty file not found: .*kitnoise_none.lib"):
        read_first_stage(CASES / "kitnoise_none.lib", "good")


# Reader on small files

def test_garbled_syntax():
    line = line_of(GARBLED, "miller_cap_fall 0.5;")
    with pytest.raises(DriftError, match=f"kitnoise_garbled.lib:{line}: expected ':' or '\\(' after miller_cap_fall"):
        read_first_stage(GARBLED, "missing_colon")


def test_garbled_number():
    line = line_of(GARBLED, "miller_cap_rise : 0.2.5;")
    with pytest.raises(DriftError, match=f"kitnoise_garbled.lib:{line}: miller_cap_rise .* is not a number"):
        read_first_stage(GARBLED, "bad_number")


def test_small_file_in_femtofarads():
    groups = read_first_stage(GARBLED, "good")
    assert groups == [
        {"pin": "A", "output": None, "when": "!B", "miller_cap_rise": 0.25e-3, "miller_cap_fall": 0.5e-3,
         "is_inverting": False, "stage_type": None, "line": line_of(GARBLED, "is_inverting : \"false\"") - 1},
        {"pin": "B", "output": "Y", "when": "A", "miller_cap_rise": 0.75e-3, "miller_cap_fall": None,
         "is_inverting": True, "stage_type": "both", "line": line_of(GARBLED, "miller_cap_rise : 0.75;") - 2},
    ]


# Pairing and group choice

def test_comparison_pairs_output_edges(ss_comparison):
    row = ss_comparison[PREFIX + "nand3_1", "A"]
    assert row["our_rise"] == 0.5 and row["our_fall"] == 0.25
    assert row["kit_rise"] == pytest.approx(0.823951)
    assert row["kit_fall"] == pytest.approx(0.869967)
    assert row["ratio_rise"] == pytest.approx(0.5 / 0.823951)
    assert row["ratio_fall"] == pytest.approx(0.25 / 0.869967)
    assert row["kit_rise_from"] == "miller_cap_fall, only group (line 317650)"
    assert row["kit_fall_from"] == "miller_cap_rise, only group (line 317650)"


def test_comparison_two_groups_takes_largest(ss_comparison):
    row = ss_comparison[PREFIX + "ebufn_4", "TE_B"]
    assert row["our_rise"] == 0.4 and row["our_fall"] == 0.2
    assert row["kit_rise"] == pytest.approx(0.992394)
    assert row["kit_fall"] == pytest.approx(0.779231)
    assert row["kit_rise_from"] == "miller_cap_fall, largest of 2 groups (line 221963)"


def test_comparison_when_per_edge_state(ss_comparison):
    row = ss_comparison[PREFIX + "sdfxtp_1", "D"]
    assert (row["state_rise"], row["state_fall"]) == ("CLK0SCD0SCE0", "CLK0SCD1SCE0")
    assert row["our_rise"] == 0.3 and row["our_fall"] == 0.6
    assert row["kit_rise"] == pytest.approx(0.55579)
    assert row["kit_rise_from"] == "miller_cap_fall, largest of 2 groups with a matching when (line 556523)"
    assert row["kit_fall"] == pytest.approx(0.452176)
    assert row["kit_fall_from"] == "miller_cap_rise, largest of 3 groups, no when matches (line 556353)"


def test_comparison_order(ss_comparison):
    assert list(ss_comparison) == [(PREFIX + "nand3_1", "A"), (PREFIX + "ebufn_4", "TE_B"),
                                   (PREFIX + "sdfxtp_1", "D")]


@pytest.mark.parametrize("order", [1, -1])
def test_two_kit_groups_both_orders(ss_noise, order):
    groups = [group for group in read_first_stage(ss_noise, PREFIX + "ebufn_4") if group["pin"] == "TE_B"]
    assert groups[0]["miller_cap_fall"] > groups[1]["miller_cap_fall"]
    group, attribute, value, _ = pick_group(groups[::order], {"A": 1}, "rise", "ebufn_4 TE_B")
    assert (group["line"], attribute, value) == (221963, "miller_cap_fall", 0.000992394)
    group, attribute, value, _ = pick_group(groups[::order], {"A": 1}, "fall", "ebufn_4 TE_B")
    assert (group["line"], attribute, value) == (221963, "miller_cap_rise", 0.000779231)


def made_up_group(line, when, rise, fall, inverting=True):
    return {"pin": "A", "output": "Y", "when": when, "miller_cap_rise": rise, "miller_cap_fall": fall,
            "is_inverting": inverting, "stage_type": "both", "line": line}


@pytest.mark.parametrize("order", [1, -1])
def test_matching_when_beats_larger_group(order):
    groups = [made_up_group(10, "!B", 0.1, 0.2), made_up_group(20, None, 0.5, 0.6)]
    group, _, value, note = pick_group(groups[::order], {"B": 0}, "rise", "test")
    assert (group["line"], value, note) == (10, 0.2, "miller_cap_fall, when !B (line 10)")
    group, _, value, _ = pick_group(groups[::order], {"B": 1}, "rise", "test")
    assert (group["line"], value) == (20, 0.6)


@pytest.mark.parametrize("order", [1, -1])
def test_equal_groups_take_first_line(order):
    groups = [made_up_group(30, None, 0.4, 0.4), made_up_group(40, None, 0.4, 0.4)]
    group, _, _, _ = pick_group(groups[::order], {}, "fall", "test")
    assert group["line"] == 30


def test_non_inverting_pairs_like_names():
    group, attribute, value, _ = pick_group([made_up_group(50, None, 0.3, 0.7, inverting=False)], {}, "rise", "test")
    assert (attribute, value) == ("miller_cap_rise", 0.3)


def test_group_without_inverting_fails():
    with pytest.raises(DriftError, match="test: ccsn_first_stage at line 60 has no is_inverting"):
        pick_group([made_up_group(60, None, 0.3, 0.7, inverting=None)], {}, "rise", "test")


def test_group_without_paired_value_fails():
    with pytest.raises(DriftError, match="test: ccsn_first_stage at line 70 has no miller_cap_fall"):
        pick_group([made_up_group(70, None, 0.3, None)], {}, "rise", "test")


def test_state_names():
    names = {"A1", "A2", "B1", "B2", "C1"}
    assert parse_state("A10A21B10B21", names, "test") == {"A1": 0, "A2": 1, "B1": 0, "B2": 1}
    assert parse_state("-", names, "test") == {}
    with pytest.raises(DriftError, match="test: state 'A1X1' cannot be read"):
        parse_state("A1X1", names, "test")
    with pytest.raises(DriftError, match="test: state 'A1B1' reads in more than one way"):
        parse_state("A1B1", {"A", "B", "A1B"}, "test")


# Inputs that must fail

@pytest.mark.parametrize("corner", ["tt", "xx"])
def test_corner_without_noise(kit, rows, corner):
    with pytest.raises(DriftError, match=f"corner '{corner}': the kit ships ccsnoise Liberty only at ss and ff"):
        miller_comparison(kit, corner, rows)


def test_nokit():
    with pytest.raises(DriftError, match="kit 'nokit' not found"):
        Kit("nokit")


def test_missing_miller_row(kit, rows):
    short = [row for row in rows if not (row["quantity"] == "miller" and row["pin"] == "TE_B"
                                         and row["edge"] == "fall")]
    with pytest.raises(DriftError, match=f"{PREFIX}ebufn_4 TE_B miller fall state A1 slew 0.223607 ns: no result row"):
        miller_comparison(kit, "ss", short)


def test_missing_liberty_edge(kit, rows):
    short = [row for row in rows if not (row["quantity"] == "liberty" and row["pin"] == "A"
                                         and row["edge"] == "fall")]
    with pytest.raises(DriftError, match=f"{PREFIX}nand3_1 A: no liberty row for fall"):
        miller_comparison(kit, "ss", short)


def test_miller_without_liberty(kit, rows):
    short = [row for row in rows if not (row["quantity"] == "liberty" and row["pin"] == "TE_B")]
    with pytest.raises(DriftError, match=f"{PREFIX}ebufn_4 TE_B: Miller rows but no liberty row"):
        miller_comparison(kit, "ss", short)


def test_garbled_conditions(kit, rows):
    garbled = copy.deepcopy(rows)
    garbled[3]["conditions"] = "state=B1C1;slew_ns"
    with pytest.raises(DriftError, match="nand3_1 A miller rise: conditions 'state=B1C1;slew_ns' are not key=value"):
        miller_comparison(kit, "ss", garbled)


@pytest.mark.parametrize("slew, message", [("fast", "'fast' is not a number"),
                                            ("nan", "nan is not a positive number"),
                                            ("0", "0.0 is not a positive number")])
def test_garbled_slew(kit, rows, slew, message):
    garbled = copy.deepcopy(rows)
    garbled[5]["conditions"] = f"state=B1C1;slew_ns={slew};load_pf=0.0107335"
    with pytest.raises(DriftError, match=f"nand3_1 A liberty rise: slew_ns {message}"):
        miller_comparison(kit, "ss", garbled)


def test_cell_not_in_kit(kit, rows):
    renamed = copy.deepcopy(rows)
    for row in renamed:
        row["cell"] = row["cell"].replace("nand3_1", "nocell_1")
    with pytest.raises(DriftError, match=f"cell {PREFIX}nocell_1 not found in"):
        miller_comparison(kit, "ss", renamed)


# Report

def test_print_rst(ss_comparison, capsys):
    print_rst(list(ss_comparison.values()), "Miller part at ss")
    text = capsys.readouterr().out.splitlines()
    assert text[:3] == [".. list-table:: Miller part at ss", "   :header-rows: 1", ""]
    assert text[3:7] == ["   * - Cell", "     - Pin", "     - Our rise (fF)", "     - Kit rise (fF)"]
    assert sum(line.startswith("   * - ") for line in text) == 4
    start = text.index("   * - nand3_1")
    assert text[start:start + 8] == ["   * - nand3_1", "     - A", "     - 0.5", "     - 0.824", "     - 0.25",
                                     "     - 0.87", "     - 0.6068", "     - 0.2874"]
