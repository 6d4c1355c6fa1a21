from pathlib import Path

import pytest

from uxmal_drift import DriftError, cli, liberty, results, timing
from uxmal_drift.kit import Kit

CASES = Path(__file__).parent / "cases"
NAND3 = "sky130_fd_sc_hd__nand3_1"
CLKINV = "sky130_fd_sc_hd__clkinv_8"
POINTS = [(0.01, 0.001), (0.01, 0.01), (0.1, 0.001), (0.1, 0.01)]


class MadeUpKit:
    """The kit's Liberty at every corner is one small file."""

    def __init__(self, path):
        self.path = path

    def liberty(self, corner):
        return self.path


def row(cell, quantity, slew, load, value, pin="A"):
    return {"cell": cell, "pin": "Y", "quantity": quantity, "edge": "rise" if "rise" in quantity else "fall", "unit": "ns",
            "value": repr(value), "conditions": f"related_pin={pin};timing_sense=negative_unate;state=-;"
                                                f"slew_ns={slew};load_pf={load}"}


def write_rows(corner, rows):
    results.write_csv(Path(f"build/results/{corner}-trap/timing.csv"), timing.FIELDS, rows)


def nand3_rows(values):
    """Eight entries of nand3_1 against the kit's 1.0 ns, cell_rise then cell_fall."""
    quantities = ["cell_rise"] * 4 + ["cell_fall"] * 4
    return [row(NAND3, quantity, *point, value) for quantity, point, value in zip(quantities, POINTS * 2, values)]


def table_lines(capsys):
    """The rows of the first table, split into their columns."""
    text = capsys.readouterr().out.split("\n\n")[0]
    return [line.split() for line in text.splitlines()]


# Counts

def test_an_entry_just_past_ten_percent_counts_and_one_just_inside_does_not():
    errors = [-10.001, -9.999, -10.0, 10.0, 9.999, 10.001]
    assert cli.error_spread(errors) == (0.0, 1, 1)
    assert cli.error_spread(errors[::-1]) == (0.0, 1, 1)


def test_the_signed_median_is_not_the_median_magnitude():
    signed, fast, slow = cli.error_spread([-30.0, -20.0, 1.0, 2.0, 3.0])
    assert (signed, fast, slow) == (1.0, 2, 0)
    assert timing.median_error([-30.0, -20.0, 1.0, 2.0, 3.0]) == 3.0


def test_no_entry_has_no_spread():
    with pytest.raises(DriftError, match="no error"):
        cli.error_spread([])


# ours 0.8999 and 1.1001 ns lie just past 10% of the kit's 1.0 ns, 0.9001 and 1.0999 just inside
MORE_FAST = [0.7, 0.8, 0.8999, 0.9001, 0.98, 0.99, 1.0999, 1.1001]
MORE_SLOW = [2.0 - value for value in MORE_FAST]


@pytest.mark.parametrize("values, expected", [
    (MORE_FAST, ["nand3_1", "tt", "8", "-10.0", "-6.0", "3", "(37.5%)", "1", "(12.5%)"]),
    (MORE_SLOW, ["nand3_1", "tt", "8", "+10.0", "+6.0", "1", "(12.5%)", "3", "(37.5%)"]),
    (MORE_FAST[::-1], ["nand3_1", "tt", "8", "-10.0", "-6.0", "3", "(37.5%)", "1", "(12.5%)"]),
    (MORE_SLOW[::-1], ["nand3_1", "tt", "8", "+10.0", "+6.0", "1", "(12.5%)", "3", "(37.5%)"]),
])
def test_the_table_counts_fast_and_slow_entries_apart(tmp_path, monkeypatch, capsys, values, expected):
    monkeypatch.chdir(tmp_path)
    write_rows("tt", nand3_rows(values))
    cli.print_timing_table(MadeUpKit(CASES / "timing_table_kit.lib"), ["tt"], "trap", rst=False)
    lines = table_lines(capsys)
    assert lines[0] == ["Cell", "Corner", "Entries", "Median", "Signed", "median", "Fast", ">10%", "Slow", ">10%"]
    assert lines[1] == expected
    assert lines[2] == ["all"] + expected[1:]


def test_every_cell_and_corner_and_the_pool_of_a_corner(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    # clkinv_8 against the kit's 2.0 ns: -20, -20, -20 and +25%
    clkinv = [row(CLKINV, "cell_rise", *point, value) for point, value in zip(POINTS, [1.6, 1.6, 1.6, 2.5])]
    write_rows("tt", nand3_rows(MORE_FAST) + clkinv)
    write_rows("ss", clkinv)
    cli.print_timing_table(MadeUpKit(CASES / "timing_table_kit.lib"), ["tt", "ss"], "trap", rst=True)
    out = capsys.readouterr().out
    lines = [line.split() for line in out.split("\n\n")[0].splitlines()]
    assert set(lines[0][0]) == {"="} and lines[0] == lines[2] == lines[-1]
    assert lines[3:-1] == [
        ["nand3_1", "tt", "8", "-10.0", "-6.0", "3", "(37.5%)", "1", "(12.5%)"],
        ["nand3_1", "ss", "0", "-", "-", "-", "-"],
        ["clkinv_8", "tt", "4", "-20.0", "-20.0", "3", "(75.0%)", "1", "(25.0%)"],
        ["clkinv_8", "ss", "4", "-20.0", "-20.0", "3", "(75.0%)", "1", "(25.0%)"],
        ["all", "tt", "12", "-15.0", "-10.0", "6", "(50.0%)", "2", "(16.7%)"],
        ["all", "ss", "4", "-20.0", "-20.0", "3", "(75.0%)", "1", "(25.0%)"],
    ]


def test_a_hand_count_on_nand3_at_ss(tmp_path, monkeypatch, capsys):
    """Our A to Y entries at ss given the kit's own C to Y values at the same index, counted
    again straight from the two tables."""
    groups = {group["related_pin"]: group for group in liberty.read_timing(Kit().liberty("ss"), NAND3)}
    rows, fast, slow = [], 0, 0
    for quantity, (slews, loads, kit_values) in groups["A"]["tables"].items():
        ours = groups["C"]["tables"][quantity][2]
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                rows.append(row(NAND3, quantity, slew, load, ours[i][j]))
                fast += ours[i][j] < kit_values[i][j] - 0.1 * abs(kit_values[i][j])
                slow += ours[i][j] > kit_values[i][j] + 0.1 * abs(kit_values[i][j])
    # by hand: cell_rise 0 and 19, cell_fall 0 and 17, rise_transition 1 and 12, fall_transition 16 and 0
    assert (len(rows), fast, slow) == (196, 17, 48)

    monkeypatch.chdir(tmp_path)
    write_rows("ss", rows)
    cli.print_timing_table(Kit(), ["ss"], "trap", rst=False)
    line = table_lines(capsys)[1]
    assert line[:3] == ["nand3_1", "ss", "196"]
    assert line[5:] == ["17", "(8.7%)", "48", "(24.5%)"]


# Inputs that must fail

def test_a_missing_results_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(DriftError, match="results file not found"):
        cli.print_timing_table(MadeUpKit(CASES / "timing_table_kit.lib"), ["tt"], "trap", rst=False)
    assert cli.main(["timing-table", "--corners", "tt"]) == 1
    assert "results file not found: build/results/tt-trap/timing.csv" in capsys.readouterr().err


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("0.8999", "fast"), "line 4: value 'fast' is not a number"),
    (lambda text: text.replace("slew_ns=0.1;", "slew_ns=;", 1), "line 4: conditions .* do not give"),
    (lambda text: text.replace("load_pf=", "load=", 1), "line 2: conditions .* do not give"),
    (lambda text: text.replace("related_pin=A;", "", 1), "line 2: conditions .* do not give"),
    (lambda text: text.replace(";state=-", ";state", 1), "line 2: conditions .* are not key=value"),
    (lambda text: text.replace("quantity", "what", 1), "header is not"),
    (lambda text: text.replace("related_pin=A", "related_pin=B", 1), "the kit has 0 such timing groups"),
])
def test_a_garbled_results_file_fails(tmp_path, monkeypatch, garble, message):
    monkeypatch.chdir(tmp_path)
    write_rows("tt", nand3_rows(MORE_FAST))
    path = Path("build/results/tt-trap/timing.csv")
    path.write_text(garble(path.read_text()))
    with pytest.raises(DriftError, match=message):
        cli.print_timing_table(MadeUpKit(CASES / "timing_table_kit.lib"), ["tt"], "trap", rst=False)


@pytest.mark.parametrize("name, message", [
    ("timing_table_absent.lib", "Liberty file not found"),
    ("timing_table_kit_garbled.lib", "is not 2 by 2"),
])
def test_a_missing_or_garbled_kit_fails(tmp_path, monkeypatch, name, message):
    monkeypatch.chdir(tmp_path)
    write_rows("tt", nand3_rows(MORE_FAST))
    with pytest.raises(DriftError, match=message):
        cli.print_timing_table(MadeUpKit(CASES / name), ["tt"], "trap", rst=False)
