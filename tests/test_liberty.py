"""Liberty reader on the kit's files, and our writer read back by us, OpenSTA and Yosys."""

import copy
import subprocess
from pathlib import Path

import pytest

from uxmal_drift import DriftError
from uxmal_drift.kit import Kit
from uxmal_drift.liberty import parse, read_cell, read_dc_current, read_header, write_library

CASES = Path(__file__).parent / "cases"
NAND3 = "sky130_fd_sc_hd__nand3_1"
GENERATOR = "make lib (uxmal-drift liberty --corner tt)"


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def tt_header(kit):
    return read_header(kit.liberty("tt"))


# Kit headers

def test_tt_header(kit, tt_header):
    header = tt_header
    assert header["library"] == "sky130_fd_sc_hd__tt_025C_1v80"
    assert header["delay_model"] == "table_lookup"
    assert header["time_unit"] == "1ns"
    assert header["voltage_unit"] == "1V"
    assert header["current_unit"] == "1mA"
    assert header["capacitive_load_unit"] == (1.0, "pf")
    for edge in ("rise", "fall"):
        assert header[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert header[f"slew_upper_threshold_pct_{edge}"] == 80.0
        assert header[f"input_threshold_pct_{edge}"] == 50.0
        assert header[f"output_threshold_pct_{edge}"] == 50.0
    assert header["nom_voltage"] == 1.8
    assert header["nom_temperature"] == 25.0
    assert header["default_max_transition"] == 1.5
    assert header["default_operating_conditions"] == "tt_025C_1v80"
    assert header["operating_conditions"] == {"name": "tt_025C_1v80", "process": 1.0, "temperature": 25.0,
                                              "voltage": 1.8, "tree_type": "balanced_tree"}
    assert [name for name, _ in header["voltage_map"]] == [
        "VSS", "KAPWR", "LOWLVPWR", "VGND", "VNB", "VPB", "VPWR", "VPWRIN"]
    assert dict(header["voltage_map"])["VPWR"] == 1.8
    assert dict(header["voltage_map"])["VGND"] == 0.0


@pytest.mark.parametrize("corner, variant, voltage", [
    ("ss", "", 1.6), ("ss", "_ccsnoise", 1.6), ("ff", "", 1.95), ("ff", "_ccsnoise", 1.95)])
def test_cold_corner_headers(kit, corner, variant, voltage):
    header = read_header(kit.liberty(corner, variant))
    assert header["nom_voltage"] == voltage
    assert header["nom_temperature"] == -40.0
    assert header["operating_conditions"]["temperature"] == -40.0
    assert header["operating_conditions"]["voltage"] == voltage
    assert dict(header["voltage_map"])["VPWR"] == voltage
    assert header["slew_upper_threshold_pct_rise"] == 80.0


# Kit cells

def test_nand3_cell(kit):
    cell = read_cell(kit.liberty("tt"), NAND3)
    assert cell["area"] == 5.0048
    assert set(cell["pg_pins"]) == {"VGND", "VNB", "VPB", "VPWR"}
    assert cell["pg_pins"]["VPWR"] == {"pg_type": "primary_power", "voltage_name": "VPWR",
                                       "related_bias_pin": "VPB", "physical_connection": None}
    assert cell["pg_pins"]["VNB"]["physical_connection"] == "device_layer"

    pins = cell["pins"]
    assert list(pins) == ["A", "B", "C", "Y"]
    expected_rise = {"A": 0.00235, "B": 0.00248, "C": 0.002463}
    for name, rise in expected_rise.items():
        assert pins[name]["direction"] == "input"
        assert pins[name]["rise_capacitance"] == rise
        assert pins[name]["clock"] is False
        assert pins[name]["related_power_pin"] == "VPWR"
    assert pins["A"]["fall_capacitance"] == 0.002253
    assert pins["A"]["capacitance"] == 0.002301
    assert pins["Y"]["direction"] == "output"
    assert pins["Y"]["function"] == "(!A) | (!B) | (!C)"
    assert pins["Y"]["rise_capacitance"] is None
    assert cell["ff"] is None

    transition = cell["transition_index"]
    assert len(transition) == 7
    assert transition[0] == 0.01 and transition[-1] == 1.5
    assert transition == sorted(transition)
    load = cell["load_index"]
    assert len(load) == 7
    assert load[0] == 0.0005 and load[-1] == 0.146494
    assert cell["load_indices"] == {"Y": load}


def test_slow_corner_grid_is_its_own(kit):
    cell = read_cell(kit.liberty("ss", "_ccsnoise"), NAND3)
    assert cell["transition_index"][-1] == 5.0
    assert cell["load_index"][-1] == 0.230418
    assert cell["pins"]["A"]["rise_capacitance"] == 0.002212


def test_flop_and_three_state(kit):
    flop = read_cell(kit.liberty("tt"), "sky130_fd_sc_hd__sdfxtp_1")
    assert flop["ff"] == {"names": ("IQ", "IQ_N"), "clocked_on": "CLK", "next_state": "(D&!SCE) | (SCD&SCE)"}
    assert list(flop["pins"]) == ["CLK", "D", "Q", "SCD", "SCE"]
    assert flop["pins"]["CLK"]["clock"] is True
    assert flop["pins"]["D"]["clock"] is False
    assert flop["pins"]["Q"]["function"] == "IQ"

    buffer = read_cell(kit.liberty("tt"), "sky130_fd_sc_hd__ebufn_4")
    assert buffer["pins"]["Z"]["three_state"] == "(TE_B)"
    assert buffer["pins"]["Z"]["function"] == "(A)"
    assert buffer["pins"]["Z"]["capacitance"] == 0.005204


def test_two_outputs_on_different_load_grids(kit):
    cell = read_cell(kit.liberty("tt"), "sky130_fd_sc_hd__dfbbn_1")
    assert cell["load_index"] is None
    assert set(cell["load_indices"]) == {"Q", "Q_N"}
    assert cell["load_indices"]["Q"] != cell["load_indices"]["Q_N"]
    assert len(cell["transition_index"]) == 7


# Syntax on a small library of our own

def test_small_library_syntax():
    library = parse((CASES / "liberty_small.lib").read_text(), CASES / "liberty_small.lib")
    assert library.names == ["small"]
    assert [cell.names for cell in library.children("cell")] == [["inv"], ["two_out"]]
    assert library.text("nom_voltage") == "1.2"
    assert library.complex_values("voltage_map")[1][0] == ["VPWR", "1.2"]

    with pytest.raises(DriftError, match=r"snippet:2: library \(x\) is not closed"):
        parse("\nlibrary (x) {\n  a : b;\n", "snippet")


def test_small_library_header_and_cells():
    path = CASES / "liberty_small.lib"
    header = read_header(path)
    assert header["library"] == "small"
    assert header["slew_lower_threshold_pct_rise"] == 30.0
    assert header["slew_upper_threshold_pct_fall"] == 70.0
    assert header["nom_voltage"] == 1.2
    assert header["voltage_map"] == [("VGND", 0.0), ("VPWR", 1.2)]
    assert header["capacitive_load_unit"] == (1.0, "pf")

    inverter = read_cell(path, "inv")
    assert inverter["load_index"] == [0.001, 0.01]
    assert inverter["pins"]["Y"]["function"] == "!A"
    assert inverter["pins"]["A"]["rise_capacitance"] is None

    both = read_cell(path, "two_out")
    assert both["transition_index"] == [0.01, 0.1]
    assert both["load_index"] is None
    assert both["load_indices"] == {"Y": [0.001, 0.01], "Z": [0.002, 0.02]}


# Missing and garbled input

def test_missing_cell(kit):
    path = kit.liberty("tt")
    with pytest.raises(DriftError, match=rf"cell sky130_fd_sc_hd__nocell_1 not found in .*{path.name}"):
        read_cell(path, "sky130_fd_sc_hd__nocell_1")


def test_missing_file(tmp_path):
    absent = tmp_path / "absent.lib"
    with pytest.raises(DriftError, match="Liberty file not found: .*absent.lib"):
        read_header(absent)
    with pytest.raises(DriftError, match="Liberty file not found: .*absent.lib"):
        read_cell(absent, NAND3)


@pytest.mark.parametrize("case, cell, line, message", [
    ("liberty_garbled.lib", "inv", 34, "expected ';' after area, found 'pg_pin'"),
    ("liberty_bad_number.lib", "two_out", 58, "capacitance of pin (A) is not a number: '0.00x2'"),
    ("liberty_open_comment.lib", None, 19, "comment is not closed"),
    ("liberty_open_string.lib", None, 4, "string is not closed on its line"),
    ("liberty_no_nom_voltage.lib", None, 2, "library (small) has no nom_voltage"),
    ("liberty_unclosed_cell.lib", None, 2, "library (small) is not closed at the end of the file"),
])
def test_garbled_input_names_file_and_line(case, cell, line, message):
    path = CASES / case
    with pytest.raises(DriftError) as caught:
        if cell is None:
            read_header(path)
        else:
            read_cell(path, cell)
    assert f"{case}:{line}: " in str(caught.value)
    assert message in str(caught.value)


def test_cell_on_two_transition_grids():
    with pytest.raises(DriftError, match="liberty_transition_grids.lib: cell two_out has cell_rise tables "
                                         "on different transition grids"):
        read_cell(CASES / "liberty_transition_grids.lib", "two_out")


# dc_current of ccsn_first_stage

def line_of(path, text):
    lines = Path(path).read_text().splitlines()
    return next(number for number, line in enumerate(lines, start=1) if text in line)


def test_dc_current_small_file_in_volts_and_amperes():
    path = CASES / "kitdc_small.lib"
    inner, outer = read_dc_current(path, "inv")
    assert inner["pin"] == "A" and inner["when"] == "B" and inner["stage_output"] is None
    assert inner["dc_current"] is None
    assert (outer["pin"], outer["output"], outer["stage_output"]) == ("A", "Y", "Y")
    table = outer["dc_current"]
    assert table["input_voltage"] == [0.0, 0.6, 1.2]
    assert table["output_voltage"] == [-0.5, 1.5]
    # one row per input voltage, in mA in the file
    expected = [[40e-6, -10e-6], [20e-6, -30e-6], [1e-6, -50e-6]]
    for row, values in zip(table["current"], expected, strict=True):
        assert row == pytest.approx(values)
    assert table["line"] == line_of(path, 'dc_current ("ccsn_dc")')


def test_dc_current_of_the_kit(kit):
    groups = read_dc_current(kit.liberty("ss", "_ccsnoise"), NAND3)
    assert [group["pin"] for group in groups] == ["A", "B", "C"]
    table = groups[0]["dc_current"]
    assert len(table["input_voltage"]) == len(table["output_voltage"]) == 29
    assert table["input_voltage"][0] == -1.6 and table["output_voltage"][-1] == 3.2
    assert table["current"][4][10] == pytest.approx(0.0553505e-3)


GARBLED_DC = CASES / "kitdc_garbled.lib"


@pytest.mark.parametrize("cell, text, message", [
    ("bad_number", '"0.0x2, -0.03");', "row 2 of values of dc_current of bad_number pin A is not a number: '0.0x2'"),
    ("short_row", '"0.02");', "row 2 of values of dc_current of short_row pin A holds 1 numbers for 2 output "
                              "voltages in index_2"),
    ("missing_row", 'values("0.05, -0.01"', "values of dc_current of missing_row pin A holds 2 rows for 3 input "
                                             "voltages in index_1"),
    ("falling_index", 'index_1("1.2, 0.0");', "index_1 of dc_current of falling_index pin A does not rise"),
    ("swapped_template", 'lu_table_template ("ccsn_swapped")', "has variables output_voltage, input_voltage, "
                                                               "expected input_voltage, output_voltage"),
    ("unknown_template", 'dc_current ("ccsn_none")', "uses lu_table_template ccsn_none, which the library "
                                                     "does not define"),
])
def test_garbled_dc_current_names_its_line(cell, text, message):
    line = line_of(GARBLED_DC, text)
    with pytest.raises(DriftError) as caught:
        read_dc_current(GARBLED_DC, cell)
    assert f"kitdc_garbled.lib:{line}: " in str(caught.value)
    assert message in str(caught.value)


# Writer

POWER_PINS = {
    "VGND": {"pg_type": "primary_ground", "voltage_name": "VGND", "related_bias_pin": "VNB",
             "physical_connection": None},
    "VNB": {"pg_type": "pwell", "voltage_name": "VNB", "related_bias_pin": None,
            "physical_connection": "device_layer"},
    "VPB": {"pg_type": "nwell", "voltage_name": "VPB", "related_bias_pin": None,
            "physical_connection": "device_layer"},
    "VPWR": {"pg_type": "primary_power", "voltage_name": "VPWR", "related_bias_pin": "VPB",
             "physical_connection": None},
}


def _pin(direction, capacitance=None, rise=None, fall=None, function=None, clock=None):
    return {"direction": direction, "capacitance": capacitance, "rise_capacitance": rise,
            "fall_capacitance": fall, "function": function, "three_state": None, "clock": clock,
            "related_power_pin": "VPWR", "related_ground_pin": "VGND"}


def _test_cells():
    # Made-up test capacitances in pF, not measurements
    return [
        {"name": "test_nand3_1", "area": 5.0048, "pg_pins": copy.deepcopy(POWER_PINS), "ff": None, "pins": {
            "A": _pin("input", 0.0011, 0.0012, 0.001, clock=False),
            "B": _pin("input", 0.0021, 0.0022, 0.002, clock=False),
            "C": _pin("input", 0.0031, 0.0032, 0.003, clock=False),
            "Y": _pin("output", function="(!A) | (!B) | (!C)"),
        }},
        {"name": "test_clkinv_8", "area": 16.2656, "pg_pins": copy.deepcopy(POWER_PINS), "ff": None, "pins": {
            "A": _pin("input", 0.0201, 0.0212345678, 0.0190000001),
            "Y": _pin("output", function="(!A)"),
        }},
    ]


@pytest.fixture
def written(tmp_path, tt_header):
    return write_library(tmp_path / "uxmal_tt.lib", "uxmal_tt", tt_header, _test_cells(), GENERATOR)


def test_written_library_reads_back(written, tt_header):
    lines = written.read_text().splitlines()
    assert lines[0].startswith("/* Generated by make lib (uxmal-drift liberty --corner tt)")
    assert lines[0].endswith("*/")

    assert read_header(written) == {**tt_header, "library": "uxmal_tt"}
    for cell in _test_cells():
        back = read_cell(written, cell["name"])
        assert back["area"] == cell["area"]
        assert back["pg_pins"] == cell["pg_pins"]
        assert back["pins"] == cell["pins"]
        assert back["ff"] is None
        assert back["transition_index"] is None


def test_written_numbers_keep_ten_digits(tmp_path, tt_header):
    cells = _test_cells()
    cells[1]["pins"]["A"]["rise_capacitance"] = 0.01 / 3
    path = write_library(tmp_path / "digits.lib", "uxmal_tt", tt_header, cells, GENERATOR)
    assert "rise_capacitance : 0.003333333333;" in path.read_text()
    assert read_cell(path, "test_clkinv_8")["pins"]["A"]["rise_capacitance"] == pytest.approx(0.01 / 3, rel=1e-9)


def test_written_library_is_deterministic(tmp_path, tt_header):
    first = write_library(tmp_path / "first.lib", "uxmal_tt", tt_header, _test_cells(), GENERATOR)
    second = write_library(tmp_path / "second.lib", "uxmal_tt", tt_header, _test_cells(), GENERATOR)
    assert first.read_bytes() == second.read_bytes()
    other = write_library(tmp_path / "other.lib", "uxmal_tt", tt_header, _test_cells(), "make other")
    assert first.read_text().splitlines()[1:] == other.read_text().splitlines()[1:]


def test_flop_and_three_state_written(tmp_path, kit, tt_header):
    cells = []
    for name in ("sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__ebufn_4"):
        kit_cell = read_cell(kit.liberty("tt"), name)
        cells.append({key: kit_cell[key] for key in ("name", "area", "pg_pins", "pins", "ff")})
    path = write_library(tmp_path / "seq.lib", "uxmal_tt", tt_header, cells, GENERATOR)
    flop = read_cell(path, "sky130_fd_sc_hd__sdfxtp_1")
    assert flop["ff"] == cells[0]["ff"]
    assert flop["pins"] == cells[0]["pins"]
    assert read_cell(path, "sky130_fd_sc_hd__ebufn_4")["pins"]["Z"]["three_state"] == "(TE_B)"
    assert _sta_read(path, tmp_path)[1] == []


def _set(path, value):
    def change(cells, header):
        target = {"cells": cells, "header": header}
        for key in path[:-1]:
            target = target[key]
        target[path[-1]] = value
    return change


@pytest.mark.parametrize("change, message", [
    (_set(("cells", 0, "pins", "B", "rise_capacitance"), None), "pin B of cell test_nand3_1 has no rise_capacitance"),
    (_set(("cells", 0, "pins", "B", "fall_capacitance"), 0.0), "fall_capacitance of pin B of cell test_nand3_1 is 0 pF"),
    (_set(("cells", 0, "pins", "B", "capacitance"), -1e-9), "capacitance of pin B of cell test_nand3_1 is -1e-09 pF"),
    (_set(("cells", 0, "pins", "C", "capacitance"), float("nan")), "capacitance of pin C of cell test_nand3_1 is not finite"),
    (_set(("cells", 0, "pins", "Y", "function"), None), "pin Y of cell test_nand3_1 has no function"),
    (_set(("cells", 0, "pins", "A", "rise_capacitence"), 0.001), "has fields we do not write: rise_capacitence"),
    (_set(("cells", 0, "pins", "A", "related_power_pin"), "VDD"), "related_power_pin of pin A of cell test_nand3_1 is VDD"),
    (_set(("cells", 1, "pg_pins", "VPB", "voltage_name"), "VNWELL"), "pg_pin VPB of cell test_clkinv_8 uses voltage VNWELL"),
    (_set(("cells", 1, "name"), "test_nand3_1"), "cell test_nand3_1 given twice"),
    (_set(("cells", 1, "area"), None), "cell test_clkinv_8 has no area"),
    (_set(("header", "capacitive_load_unit"), (1.0, "ff")), "capacitive_load_unit of header of uxmal_tt is (1.0, 'ff')"),
    (_set(("header", "nom_voltage"), None), "header of uxmal_tt has no nom_voltage"),
])
def test_writer_refuses(tmp_path, tt_header, change, message):
    cells, header = _test_cells(), copy.deepcopy(tt_header)
    change(cells, header)
    path = tmp_path / "refused.lib"
    with pytest.raises(DriftError) as caught:
        write_library(path, "uxmal_tt", header, cells, GENERATOR)
    assert message in str(caught.value)
    assert not path.exists()


def test_writer_capacitance_just_above_zero(tmp_path, tt_header):
    cells = _test_cells()
    cells[0]["pins"]["B"]["fall_capacitance"] = 1e-9
    path = write_library(tmp_path / "tiny.lib", "uxmal_tt", tt_header, cells, GENERATOR)
    assert read_cell(path, "test_nand3_1")["pins"]["B"]["fall_capacitance"] == 1e-9


@pytest.mark.parametrize("generator, message", [
    ("", "no generator command"),
    ("make lib */ rm", "holds '*/' or a line break"),
    ("make lib\nrm", "holds '*/' or a line break"),
])
def test_writer_refuses_generator(tmp_path, tt_header, generator, message):
    with pytest.raises(DriftError) as caught:
        write_library(tmp_path / "refused.lib", "uxmal_tt", tt_header, _test_cells(), generator)
    assert message in str(caught.value)
    assert "refused.lib" in str(caught.value)


def test_writer_refuses_no_cells(tmp_path, tt_header):
    with pytest.raises(DriftError, match="no cells to write to .*empty.lib"):
        write_library(tmp_path / "empty.lib", "uxmal_tt", tt_header, [], GENERATOR)


# OpenSTA and Yosys

def _sta_read(path, folder):
    script = folder / "read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      "set_cmd_units -capacitance fF\n"
                      "foreach cell [get_lib_cells */*] { report_lib_cell [get_full_name $cell] }\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=60)
    output = run.stdout + run.stderr
    complaints = [line for line in output.splitlines() if "Warning" in line or "Error" in line]
    assert run.returncode == 0, output
    return output, complaints


def test_opensta_reads_written_library(written, tmp_path):
    output, complaints = _sta_read(written, tmp_path)
    assert complaints == []

    # OpenSTA prints each input's fall to rise range in the command unit
    assert " A input 1.00-1.20" in output
    assert " C input 3.00-3.20" in output
    assert " A input 19.00-21.23" in output
    assert "Y output function=(!A+!B)+!C" in output


def test_opensta_check_sees_warnings(tmp_path):
    # liberty_small.lib names a table template it does not define
    _, complaints = _sta_read(CASES / "liberty_small.lib", tmp_path)
    assert any("table template delay not found" in line for line in complaints)


def _yosys_read(path):
    return subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"],
                          capture_output=True, text=True, timeout=60)


def test_yosys_reads_written_library(written):
    run = _yosys_read(written)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Imported 2 cell types from liberty file." in output
    assert "warning" not in output.lower()
    assert "error" not in output.lower()


def test_yosys_check_sees_errors():
    run = _yosys_read(CASES / "liberty_unclosed_cell.lib")
    assert run.returncode != 0
    assert "Unexpected end of file" in run.stdout + run.stderr


# max_capacitance (review L3): the largest load of an output pin's own tables, so that OpenSTA
# reports a load past them and never extrapolates a table without a word

TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _timed_cell(loads_by_group, name="test_inv_1"):
    """A made-up cell with one timing group from each input pin to Y; loads_by_group holds, for
    each group, the index_2 of every one of its four tables in TABLE_NAMES order."""
    pins = {}
    groups = []
    for number, loads_by_table in enumerate(loads_by_group):
        related = "AB"[number]
        pins[related] = _pin("input", 0.002, 0.002, 0.002)
        tables = {table: ([0.01, 0.1, 1.5], list(loads), [[0.02 * (1 + row) + col * 0.1 for col in range(len(loads))]
                                                        for row in range(3)])
                  for table, loads in zip(TABLE_NAMES, loads_by_table)}
        groups.append({"related_pin": related, "timing_sense": "negative_unate", "tables": tables})
    function = "(!A)" if len(groups) == 1 else "(!A) | (!B)"
    pins["Y"] = {**_pin("output", function=function), "timing": groups}
    return {"name": name, "area": 5.0, "pg_pins": copy.deepcopy(POWER_PINS), "ff": None, "pins": pins}


def _max_capacitances(path):
    """{(cell, pin): max_capacitance text or None} of every output pin, with whether it has timing."""
    found = {}
    for cell in parse(Path(path).read_text(), str(path)).children("cell"):
        for pin in cell.children("pin"):
            if pin.text("direction") != "input":
                found[cell.names[0], pin.names[0]] = (pin.text("max_capacitance", required=False),
                                                      bool(pin.children("timing")))
    return found


SAME = (0.001, 0.01, 0.2)


@pytest.mark.parametrize("loads_by_group, limit", [
    ([(SAME,) * 4], "0.2"),
    # the tables of one group disagree, the smaller largest load first and last
    ([((0.001, 0.01, 0.15), SAME, SAME, SAME)], "0.15"),
    ([(SAME, SAME, SAME, (0.001, 0.01, 0.15))], "0.15"),
    # two groups disagree, in both orders
    ([(SAME,) * 4, ((0.001, 0.01, 0.25),) * 4], "0.2"),
    ([((0.001, 0.01, 0.25),) * 4, (SAME,) * 4], "0.2"),
])
def test_max_capacitance_is_the_least_largest_load_of_the_pin(tmp_path, tt_header, loads_by_group, limit):
    cells = _test_cells() + [_timed_cell(loads_by_group)]
    path = write_library(tmp_path / "limit.lib", "uxmal_tt", tt_header, cells, GENERATOR)
    found = _max_capacitances(path)
    assert found["test_inv_1", "Y"] == (limit, True)
    # an output pin without timing tables has no loads to bound, and gets no max_capacitance
    assert found["test_nand3_1", "Y"] == (None, False)
    assert found["test_clkinv_8", "Y"] == (None, False)


def _with_table(change):
    def edit(cell):
        change(cell["pins"]["Y"]["timing"][0]["tables"])
    return edit


@pytest.mark.parametrize("edit, message", [
    (_with_table(lambda tables: tables.update(cell_fall=([0.01, 0.1, 1.5], None, [[0.1] * 3] * 3))),
     "cell_fall of timing from A of pin Y of cell test_inv_1 has no index_2"),
    (_with_table(lambda tables: tables.update(rise_transition=([0.01, 0.1, 1.5], [[0.1] * 3] * 3))),
     "rise_transition of timing from A of pin Y of cell test_inv_1 is not index_1, index_2 and values"),
    (_with_table(lambda tables: tables.update(fall_transition=([0.01, 0.1, 1.5], [], []))),
     "index_2 of fall_transition of timing from A of pin Y of cell test_inv_1 is not ascending"),
    (_with_table(lambda tables: tables.update(cell_rise=([0.01, 0.1, 1.5], [0.001, "x", 0.2], [[0.1] * 3] * 3))),
     "index_2 of cell_rise of timing from A of pin Y of cell test_inv_1 is not a number"),
    (_with_table(lambda tables: tables.update(cell_rise=([0.01, 0.1, 1.5], [0.001, float("nan"), 0.2],
                                                         [[0.1] * 3] * 3))),
     "index_2 of cell_rise of timing from A of pin Y of cell test_inv_1 is not finite"),
    (_with_table(lambda tables: tables.update(cell_rise=([0.01, 0.1, 1.5], 0.2, [[0.1] * 3] * 3))),
     "index_2 of cell_rise of timing from A of pin Y of cell test_inv_1 is not a list of numbers"),
    (_with_table(lambda tables: tables.pop("cell_fall")),
     "timing from A of pin Y of cell test_inv_1 has no cell_fall"),
])
def test_a_missing_or_garbled_table_fails_the_writer(tmp_path, tt_header, edit, message):
    cell = _timed_cell([(SAME,) * 4])
    edit(cell)
    path = tmp_path / "refused.lib"
    with pytest.raises(DriftError) as caught:
        write_library(path, "uxmal_tt", tt_header, [cell], GENERATOR)
    assert message in str(caught.value)
    assert not path.exists()


def _sta_capacitance(library, cells, load_of, folder):
    """report_check_types -max_capacitance -violators on one instance of each (cell, inputs,
    output), every input on port a and each output on a port of its own with the load that
    load_of gives for its (cell, output); returns the report and the violating pins."""
    from uxmal_drift import tools

    folder.mkdir(parents=True, exist_ok=True)
    ports = [f"y{number}" for number in range(len(cells))]
    lines = [f"module top (a, {', '.join(ports)});", "  input a;", f"  output {', '.join(ports)};"]
    for number, (cell, inputs, output) in enumerate(cells):
        connections = ", ".join([f".{pin}(a)" for pin in inputs] + [f".{output}(y{number})"])
        lines.append(f"  {cell} u{number} ({connections});")
    lines.append("endmodule")
    (folder / "top.v").write_text("\n".join(lines) + "\n")
    loads = "".join(f"set_load {load_of(cell, output)!r} [get_ports y{number}]\n"
                    for number, (cell, _, output) in enumerate(cells))
    (folder / "limits.tcl").write_text(f"read_liberty {library}\nread_verilog top.v\nlink_design top\n{loads}"
                                       "report_check_types -max_capacitance -violators -digits 6\n"
                                       "puts \"uxmal check done\"\n")
    run = tools.run(["sta", "-no_init", "-no_splash", "-exit", "limits.tcl"], folder, folder / "sta.log",
                    "max_capacitance check")
    output = run.stdout + run.stderr
    assert run.returncode == 0 and "uxmal check done" in output, output
    assert not [line for line in output.splitlines() if line.startswith(("Warning", "Error"))], output
    violators = {line.split()[0]: [float(word) for word in line.split()[1:4]]
                 for line in output.splitlines() if line.rstrip().endswith("(VIOLATED)")}
    return output, violators


# OpenSTA's checks count a slack within 1e-15 of its own SI units, 1 fF, as none, so the loads
# just past and just inside the limit stand 2 fF from it
STEP_PF = 0.002


def test_opensta_reports_a_load_just_past_max_capacitance_and_not_just_inside(tmp_path, tt_header):
    # the tables disagree, 0.15 pF against 0.2 pF, and the limit is the lesser
    cell = _timed_cell([((0.001, 0.01, 0.15), SAME, SAME, SAME)])
    path = write_library(tmp_path / "limit.lib", "uxmal_tt", tt_header, [cell], GENERATOR)
    cells = [("test_inv_1", ["A"], "Y")]
    _, violators = _sta_capacitance(path, cells, lambda cell, pin: 0.15 + STEP_PF, tmp_path / "past")
    assert violators == {"u0/Y": [pytest.approx(0.15), pytest.approx(0.152), pytest.approx(-0.002)]}
    output, violators = _sta_capacitance(path, cells, lambda cell, pin: 0.15 - STEP_PF, tmp_path / "inside")
    assert violators == {} and "max capacitance" not in output


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_the_committed_library_bounds_each_timed_output_by_its_tables(corner, tmp_path):
    """lib/ as CI writes it: every output pin with timing carries the least largest load of its
    tables, one without none, and OpenSTA reports a load just past it and not one just inside."""
    path = Path(__file__).parents[1] / "lib" / f"uxmal_{corner}.lib"
    library = parse(path.read_text(), str(path))
    limits, cells = {}, []
    for cell in library.children("cell"):
        name = cell.names[0]
        for pin in cell.children("pin"):
            if pin.text("direction") == "input":
                continue
            ends = [float(args[0].split(",")[-1]) for timing in pin.children("timing") for table in TABLE_NAMES
                    for group in timing.children(table) for args, _ in group.complex_values("index_2")]
            if not ends:
                assert pin.text("max_capacitance", required=False) is None, f"{name} {pin.names[0]}"
                continue
            assert len(ends) == 4 * len(pin.children("timing"))
            assert pin.number("max_capacitance") == min(ends), f"{name} {pin.names[0]}"
            limits[name, pin.names[0]] = min(ends)
            inputs = [other.names[0] for other in cell.children("pin") if other.text("direction") == "input"]
            cells.append((name, inputs, pin.names[0]))
    assert cells, f"no cell with timing in {path}"

    _, violators = _sta_capacitance(path, cells, lambda cell, pin: limits[cell, pin] + STEP_PF, tmp_path / "past")
    assert {pin: values[0] for pin, values in violators.items()} == {
        f"u{number}/{output}": pytest.approx(limits[cell, output]) for number, (cell, _, output) in enumerate(cells)}
    _, violators = _sta_capacitance(path, cells, lambda cell, pin: limits[cell, pin] - STEP_PF, tmp_path / "inside")
    assert violators == {}
