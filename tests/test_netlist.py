import os
import re
import subprocess
from pathlib import Path

import pytest

from uxmal_drift import DriftError
from uxmal_drift.kit import Kit, full_name
from uxmal_drift.netlist import (
    first_stage_outputs, floating_nodes, is_multistage, node_devices, pass_devices, read_subckt,
    spice_number, storage_nodes, write_exposed,
)

CASES = Path(__file__).parent / "cases"
PASS_GATE = CASES / "stage_pass_gate.spice"
GARBLED = CASES / "stage_garbled.spice"

STAGES = [
    ("nand3_1", "A", ["Y"]),
    ("nand3_1", "B", ["Y"]),
    ("nand3_1", "C", ["Y"]),
    ("clkinv_8", "A", ["Y"]),
    ("mux2i_2", "S", ["Y", "a_27_47#"]),
    ("ebufn_4", "A", ["a_27_47#"]),
    ("sdfxtp_1", "D", ["a_556_369#"]),
    ("sdfxtp_1", "CLK", ["a_27_47#"]),
    ("a221oi_1", "A1", ["Y"]),
    ("a221oi_1", "A2", ["Y"]),
    ("a221oi_1", "B1", ["Y"]),
    ("a221oi_1", "B2", ["Y"]),
    ("a221oi_1", "C1", ["Y"]),
    ("mux2i_2", "A0", ["Y"]),
    ("mux2i_2", "A1", ["Y"]),
    ("ebufn_4", "TE_B", ["Z", "a_214_47#"]),
    ("sdfxtp_1", "SCD", ["a_556_369#"]),
    ("sdfxtp_1", "SCE", ["a_299_47#", "a_556_369#"]),
]
EXTRACTED = ("nand3_1", "a221oi_1", "mux2i_2", "ebufn_4", "sdfxtp_1")


@pytest.fixture(scope="module")
def kit():
    return Kit()


def kit_cell(kit, cell):
    return read_subckt(kit.cell_netlist, full_name(cell))


@pytest.fixture(scope="module")
def extracted(kit, tmp_path_factory):
    """Magic C-only extractions of the cells with a table row, one Magic process."""
    folder = tmp_path_factory.mktemp("magic")
    cells = " ".join(full_name(cell) for cell in EXTRACTED)
    script = folder / "extract.tcl"
    script.write_text(f"""addpath {kit.mag_dir}
extract path {folder}
foreach cell {{{cells}}} {{
    load $cell
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -p {folder} -o {folder}/$cell.spice $cell
}}
quit -noprompt
""")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(script)],
                         cwd=folder, capture_output=True, text=True, timeout=120,
                         env=os.environ | {"PDK_ROOT": str(kit.pdk_root)})
    assert run.returncode == 0, run.stdout + run.stderr
    return {cell: read_subckt(folder / f"{full_name(cell)}.spice") for cell in EXTRACTED}


# Reader

def test_kit_netlist_reads_devices_and_sizes(kit):
    nand = kit_cell(kit, "nand3_1")
    assert nand.ports == ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert len(nand.devices) == 6 and len(nand.lines) == 6
    pmos_a = [device for device in node_devices(nand, "A", ("gate",)) if device.is_pmos]
    assert [device.name for device in pmos_a] == ["X0"]
    assert spice_number(pmos_a[0].params["l"]) == pytest.approx(0.15)
    assert spice_number(pmos_a[0].params["w"]) == pytest.approx(1.0)


def test_model_names_give_the_type(kit):
    flop = kit_cell(kit, "sdfxtp_1")
    kinds = {device.model: (device.is_nmos, device.is_pmos) for device in flop.devices}
    assert kinds["sky130_fd_pr__special_nfet_01v8"] == (True, False)
    assert kinds["sky130_fd_pr__nfet_01v8"] == (True, False)
    assert kinds["sky130_fd_pr__pfet_01v8_hvt"] == (False, True)


def test_continued_header_is_joined(kit):
    cell = read_subckt(kit.cell_netlist, "sky130_fd_sc_hd__lpflow_isobufsrckapwr_16")
    assert cell.ports[-2:] == ["VPWR", "X"]


def test_magic_extraction_reads_devices_and_caps(extracted):
    nand = extracted["nand3_1"]
    assert len(nand.devices) == 6
    assert sum(line.startswith("C") for line in nand.lines) > 10
    assert {spice_number(device.params["l"]) for device in nand.devices} == {0.15}


@pytest.mark.parametrize("name, message", [
    ("three_nodes", "3 nodes"),
    ("bad_value", "not a SPICE number"),
    ("no_length", "no l="),
    ("bad_param", "not key=value"),
    ("stray_text", "unknown element"),
    ("twice", "defined twice"),
    ("no_ends", "no .ends"),
    ("sky130_fd_sc_hd__nand9_1", "not found"),
])
def test_garbled_or_missing_subckt_fails(name, message):
    with pytest.raises(DriftError, match=re.escape(message)) as caught:
        read_subckt(GARBLED, name)
    assert name in str(caught.value) and str(GARBLED) in str(caught.value)


def test_missing_file_and_ambiguous_name_fail(tmp_path):
    with pytest.raises(DriftError, match="absent.spice"):
        read_subckt(tmp_path / "absent.spice", "sky130_fd_sc_hd__nand3_1")
    with pytest.raises(DriftError, match="name the one"):
        read_subckt(PASS_GATE)


def test_spice_numbers():
    assert spice_number("420000u") == pytest.approx(0.42)
    assert spice_number("0.08f") == pytest.approx(8e-17, rel=1e-9, abs=0)
    assert spice_number("1e+06u") == pytest.approx(1.0)
    assert spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(DriftError, match="u15"):
        spice_number("u15")


# Stages

@pytest.mark.parametrize("cell, pin, outputs", STAGES)
def test_first_stage_outputs_from_kit(kit, cell, pin, outputs):
    assert first_stage_outputs(kit_cell(kit, cell), pin) == outputs


@pytest.mark.parametrize("cell, pin, outputs", [row for row in STAGES if row[0] in EXTRACTED])
def test_first_stage_outputs_from_magic(extracted, cell, pin, outputs):
    assert first_stage_outputs(extracted[cell], pin) == outputs


def test_flop_stops_at_both_transmission_gates(kit):
    flop = kit_cell(kit, "sdfxtp_1")
    gates = {(device.drain, device.source) for device in flop.devices if device.name in pass_devices(flop)}
    assert {frozenset(pair) for pair in gates} == {frozenset({"a_556_369#", "a_933_413#"}),
                                                   frozenset({"a_1092_183#", "a_1349_413#"})}
    assert "a_933_413#" not in first_stage_outputs(flop, "D")


def test_stack_nodes_are_not_outputs(kit):
    nand = kit_cell(kit, "nand3_1")
    for pin in "ABC":
        assert not {"a_109_47#", "a_193_47#"} & set(first_stage_outputs(nand, pin))


def test_multistage(kit):
    assert is_multistage(kit_cell(kit, "mux2i_2"), "S", ["Y"])
    assert not is_multistage(kit_cell(kit, "mux2i_2"), "A0", ["Y"])
    assert is_multistage(kit_cell(kit, "sdfxtp_1"), "D", ["Q"])
    assert not is_multistage(kit_cell(kit, "nand3_1"), "C", "Y")
    assert is_multistage(kit_cell(kit, "ebufn_4"), "A", ["Z"])
    with pytest.raises(DriftError, match="Q is not a port"):
        is_multistage(kit_cell(kit, "nand3_1"), "A", ["Q"])


def test_hand_gate_with_keeper_stops_at_the_gate():
    latch = read_subckt(PASS_GATE, "tg_latch")
    assert sorted(pass_devices(latch)) == ["XNT", "XPT"]
    assert first_stage_outputs(latch, "A") == ["n1"]
    assert first_stage_outputs(latch, "EN") == ["en_b"]


def test_hand_gate_without_drive_is_grown_through():
    assert first_stage_outputs(read_subckt(PASS_GATE, "tg_open"), "A") == ["n2"]


def test_hand_clocked_stack_is_grown_through():
    clocked = read_subckt(PASS_GATE, "clocked_inverter")
    assert pass_devices(clocked) == []
    assert first_stage_outputs(clocked, "A") == ["n1"]


def test_stage_inputs_that_fail(kit):
    nand = kit_cell(kit, "nand3_1")
    for pin in ("VPWR", "D"):
        with pytest.raises(DriftError, match=f"nand3_1: {pin} is not an input port"):
            first_stage_outputs(nand, pin)
    with pytest.raises(DriftError, match="element R0"):
        first_stage_outputs(read_subckt(GARBLED, "resistor"), "A")
    with pytest.raises(DriftError, match="rail VDD"):
        first_stage_outputs(nand, "A", rails=("VDD", "VSS"))


# Floating nodes

@pytest.mark.parametrize("state, floating", [
    ({"A": 0, "B": 1, "C": 1}, []),
    ({"A": 1, "B": 1, "C": 0}, []),
    ({"A": 1, "B": 0, "C": 0}, ["a_109_47#"]),
    ({"A": 0, "B": 1, "C": 0}, ["a_109_47#", "a_193_47#"]),
    ({"A": 0, "B": 0, "C": 0}, ["a_109_47#", "a_193_47#"]),
])
def test_floating_nodes_nand3(kit, state, floating):
    assert floating_nodes(kit_cell(kit, "nand3_1"), state) == floating


@pytest.mark.parametrize("state, floating", [
    ({"A": 0, "TE_B": 1}, ["Z", "a_320_309#", "a_393_47#"]),
    ({"A": 1, "TE_B": 1}, ["Z", "a_320_309#", "a_393_47#"]),
    ({"A": 1, "TE_B": 0}, []),
    ({"A": 0, "TE_B": 0}, []),
])
def test_floating_nodes_ebufn4(kit, extracted, state, floating):
    assert floating_nodes(kit_cell(kit, "ebufn_4"), state) == floating
    assert floating_nodes(extracted["ebufn_4"], state) == floating


def test_undecided_loop_counts_as_floating():
    latch = read_subckt(PASS_GATE, "tg_latch")
    assert floating_nodes(latch, {"A": 1, "EN": 1}) == []
    assert floating_nodes(latch, {"A": 1, "EN": 0}) == ["Y", "n2"]
    clocked = read_subckt(PASS_GATE, "clocked_inverter")
    assert floating_nodes(clocked, {"A": 0, "EN": 0}) == ["Y", "m2", "n1"]
    assert floating_nodes(clocked, {"A": 1, "EN": 0}) == ["Y", "m1", "n1"]


def test_floating_state_that_fails(kit):
    nand = kit_cell(kit, "nand3_1")
    with pytest.raises(DriftError, match="no level for input C"):
        floating_nodes(nand, {"A": 1, "B": 1})
    with pytest.raises(DriftError, match="B = 2"):
        floating_nodes(nand, {"A": 1, "B": 2, "C": 1})
    with pytest.raises(DriftError, match="Y, which the cell drives"):
        floating_nodes(nand, {"A": 1, "B": 1, "C": 1, "Y": 0})
    with pytest.raises(DriftError, match="VPWR, which is not an input"):
        floating_nodes(nand, {"A": 1, "B": 1, "C": 1, "VPWR": 1})


# Derived netlists

def test_write_exposed_round_trip(extracted, tmp_path):
    nand = extracted["nand3_1"]
    path = tmp_path / "nand3_1_exposed.spice"
    derived = write_exposed(nand, ["a_193_47#", "a_109_47#"], path, "nand3_1_exposed")
    assert path.read_text().startswith("* Derived from sky130_fd_sc_hd__nand3_1 by")
    again = read_subckt(path)
    assert again.name == derived.name == "nand3_1_exposed"
    assert again.ports == nand.ports + ["a_193_47#", "a_109_47#"] == derived.ports
    assert again.lines == nand.lines
    assert again.devices == nand.devices


def test_write_exposed_refuses_bad_nodes(extracted, tmp_path):
    nand = extracted["nand3_1"]
    path = tmp_path / "exposed.spice"
    for nodes, message in ((["a_999_1#"], "unknown node a_999_1#"), (["Y"], "Y is a port"),
                           (["a_109_47#", "a_109_47#"], "listed twice"), ([], "no node")):
        with pytest.raises(DriftError, match=re.escape(message)):
            write_exposed(nand, nodes, path, "exposed")
    assert not path.exists()


def test_exposed_hash_node_takes_a_source_in_ngspice(kit, extracted, tmp_path):
    """With A, B and C high, C's nfet holds a_109_47# at 0 V: a 0 V source on the exposed
    node carries almost nothing and a 1.8 V source fights the nfet."""
    write_exposed(extracted["nand3_1"], ["a_109_47#"], tmp_path / "exposed.spice", "nand3_1_exposed")
    deck = tmp_path / "check.spice"
    deck.write_text(f"""* exposed node check
.lib {kit.models} tt
.include exposed.spice
Vpwr vpwr 0 1.8
Vgnd vgnd 0 0
Xheld vpwr vpwr vpwr vgnd vgnd vpwr vpwr yheld held nand3_1_exposed
Vheld held 0 0
Xfight vpwr vpwr vpwr vgnd vgnd vpwr vpwr yfight fight nand3_1_exposed
Vfight fight 0 1.8
.control
set num_threads=1
op
print i(vheld) i(vfight) v(yheld)
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0 and "error" not in output.lower(), output
    values = dict(re.findall(r"^(\S+) = (\S+)$", output, re.MULTILINE))
    assert abs(float(values["i(vheld)"])) < 1e-9, output
    assert abs(float(values["i(vfight)"])) > 1e-6, output
    assert float(values["v(yheld)"]) < 0.1, output


def test_unreadable_netlist_fails(tmp_path):
    path = tmp_path / "binary.spice"
    path.write_bytes(b".subckt x a b\n\xff\xfe\n.ends\n")
    with pytest.raises(DriftError, match="not readable"):
        read_subckt(path)


def test_storage_nodes_of_the_flop():
    subckt = read_subckt(Kit().cell_netlist, "sky130_fd_sc_hd__sdfxtp_1")
    # the master latch node holds the inverse of Q, the slave node Q itself
    assert storage_nodes(subckt, "Q") == {"a_933_413#": True, "a_1349_413#": False}


@pytest.mark.parametrize("cell, output", [("sky130_fd_sc_hd__nand3_1", "Y"), ("sky130_fd_sc_hd__ebufn_4", "Z"),
                                          ("sky130_fd_sc_hd__mux2i_2", "Y")])
def test_no_storage_node_without_a_latch(cell, output):
    assert storage_nodes(read_subckt(Kit().cell_netlist, cell), output) == {}


@pytest.mark.parametrize("output, message", [("SCE", "storage node a_1349_413# does not reach SCE"),
                                             ("QN", "no node QN")])
def test_storage_nodes_toward_an_input_or_a_missing_node_fail(output, message):
    subckt = read_subckt(Kit().cell_netlist, "sky130_fd_sc_hd__sdfxtp_1")
    with pytest.raises(DriftError, match=message):
        storage_nodes(subckt, output)
