import dataclasses

import pytest

from uxmal_drift import logic, netlist, pincap, spice
from uxmal_drift.extract import extract_and_check
from uxmal_drift.kit import Kit

CELL = "sky130_fd_sc_hd__ebufn_4"
Z_STATES = ["A0TE_B1", "A1TE_B1"]
OP_KEYS = ("capbd", "capbs", "cgdo", "cgso", "cdd", "cds", "csd", "css", "gds")
BIAS_POINTS = 9


@pytest.fixture(scope="session")
def ebufn4(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ebufn4")
    return extract_and_check(Kit(), CELL, folder / "extracted", folder / "runs")


def reference_setup(extracted, corner, folder):
    setup, arcs = pincap.cell_setup(Kit(), CELL, corner, "trap", extracted, folder)
    return dataclasses.replace(setup, slews=[setup.slews[setup.reference]], reference=0), arcs


@pytest.fixture(scope="session")
def z_runs(ebufn4, tmp_path_factory):
    """Z records by state, one deck for both Z arcs per corner and preconditioning."""
    runs = {}

    def run(corner, preconditioned=True):
        if (corner, preconditioned) not in runs:
            folder = tmp_path_factory.mktemp(f"z_{corner}_{'primed' if preconditioned else 'bare'}")
            setup, arcs = reference_setup(ebufn4, corner, folder)
            arcs = [arc for arc in arcs if arc.pin == "Z"]
            records, _ = pincap.measure(setup, arcs, folder / "run", preconditioned=preconditioned, check=False)
            runs[corner, preconditioned] = {record["state"]: record for record in records}
        return runs[corner, preconditioned]

    return run


def settled(record):
    return (f"settled rise {record['total_settled_rise'] * 1e15:.4f} fF, "
            f"fall {record['total_settled_fall'] * 1e15:.4f} fF, gap {record['d_settled_gap'] * 100:.4f}%")


# Settled charge with the driver off

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_z_settled_charges_agree(z_runs, corner):
    records = z_runs(corner)
    assert sorted(records) == Z_STATES
    found = "; ".join(f"{state}: {settled(record)}" for state, record in records.items())
    print(found)
    assert all(record["d_settled_gap"] <= pincap.SETTLED_GAP_LIMIT for record in records.values()), found


@pytest.mark.parametrize("state, past_limit", [
    pytest.param("A0TE_B1", False, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "with A low the bare run starts near the periodic state: settled gap 0.0283% without "
        "preconditioning against 0.0304% with it, at tt on the 20-point grid"))),
    ("A1TE_B1", True),
])
def test_z_gap_without_preconditioning(z_runs, state, past_limit):
    # With A low the pull-down channels hold a_393_47# at Z's level while Z is low, so the bare run
    # starts its measured rise from the periodic state. Only A high misses the limit without the first
    # three edges.
    primed, bare = z_runs("tt")[state], z_runs("tt", preconditioned=False)[state]
    found = f"{state} preconditioned: {settled(primed)}; not preconditioned: {settled(bare)}"
    print(found)
    assert bare["d_settled_gap"] > primed["d_settled_gap"], found
    assert (bare["d_settled_gap"] > pincap.SETTLED_GAP_LIMIT) == past_limit, found


# Z capacitance by hand

def capacitors(subckt):
    found = []
    for line in subckt.lines:
        words = line.split()
        if words[0][0].upper() == "C":
            found.append((words[1], words[2], netlist.spice_number(words[3])))
    return found


def group_capacitance(subckt, caps, values, group):
    """Small-signal capacitance of a node group that moves as one, with every other node fixed.

    C = sum of extracted capacitors from the group to other nodes
      + capbd (capbs) of each drain (source) in the group
      + cgdo (cgso) of each drain (source) in the group whose gate is outside it
      + cdd + cds + csd + css of each device with both drain and source in the group.
    ngspice 45 reports BSIM4's intrinsic cdd, cds, csd and css without the overlap part, which it
    gives as cgdo and cgso; the intrinsic part of a device with one side in the group is left out.
    """
    total = sum(farads for first, second, farads in caps if (first in group) != (second in group))
    for device in subckt.devices:
        inside = [terminal for terminal in ("drain", "source") if getattr(device, terminal) in group]
        for terminal in inside:
            junction, overlap = ("capbd", "cgdo") if terminal == "drain" else ("capbs", "cgso")
            total += values[device.name, junction]
            if device.gate not in group:
                total += values[device.name, overlap]
        if len(inside) == 2:
            total += sum(values[device.name, key] for key in ("cdd", "cds", "csd", "css"))
    return total


def z_group(subckt, caps, values, ramp):
    """Z and the internal nodes that its channels charge within the ramp.

    A node joins when the summed gds of the channels between it and the group, times the ramp,
    exceeds the node's own capacitance, so that it follows Z during the measured edge.
    """
    group = {"Z"}
    grown = True
    while grown:
        grown = False
        for node in sorted(set(subckt.nodes) - set(subckt.ports) - group):
            conductance = sum(values[device.name, "gds"] for device in subckt.devices
                              if node in device.channel and set(device.channel) - {node} <= group)
            if conductance * ramp > group_capacitance(subckt, caps, values, {node}):
                group.add(node)
                grown = True
    return group


def op_values(setup, states, levels, run_dir):
    """ngspice operating-point values of every device, by state, Z level and (device, key)."""
    subckt = setup.subckt
    instances, lines, expected = ["vvdd vdd 0 {vdd}"], [], []
    for index, state in enumerate(states):
        nets = {port: "vdd" if level else "0" for port, level in state.items()} | {"Z": f"z{index}"} | setup.supplies
        instances += [f"vz{index} z{index} 0 dc 0", f"xs{index} {' '.join(nets[port] for port in subckt.ports)} {CELL}"]

    # The kit wraps each transistor in a subcircuit whose BSIM4 instance is named m<model>
    for point, level in enumerate(levels):
        lines += [f"alter vz{index} dc = {spice.number(level)}" for index in range(len(states))] + ["op"]
        for index in range(len(states)):
            for device in subckt.devices:
                instance = f"@m.xs{index}.{device.name.lower()}.m{device.model}"
                for key in OP_KEYS:
                    name = f"p{point}_s{index}_{device.name}_{key}".lower()
                    lines += [f"let {name} = {instance}[{key}]", f"print {name}"]
                    expected.append(name)
    deck = "\n".join([f"* {CELL} Z operating points", setup.models, f'.include "{setup.netlist.resolve()}"',
                      f".temp {setup.temp}", f".param vdd={spice.number(setup.vdd)}", *instances,
                      ".control", "set num_threads=1", *lines, ".endc", ".end", ""])
    output = spice.run(deck, run_dir, name="z_op")
    found = spice.parse_values(output, expected, source=str(output.log))
    return [[{(device.name, key): found[f"p{point}_s{index}_{device.name}_{key}".lower()]
              for device in subckt.devices for key in OP_KEYS}
             for point in range(len(levels))] for index in range(len(states))]


def test_z_capacitance_by_hand(ebufn4, z_runs, tmp_path):
    """Hand Z capacitance against the measured one at tt, in each driver-off state.

    C(v) of Z's group is taken at BIAS_POINTS even steps over each edge's window and averaged by
    the trapezoidal rule; the hand value is the mean of the rise and fall windows.
    """
    setup, arcs = reference_setup(ebufn4, "tt", tmp_path)
    states = [arc.state for arc in arcs if arc.pin == "Z"]
    spans = {"rise": (0.0, setup.vdd * setup.window_fraction("rise")),
             "fall": (setup.vdd * (1.0 - setup.window_fraction("fall")), setup.vdd)}
    windows = {edge: [low + (high - low) * point / (BIAS_POINTS - 1) for point in range(BIAS_POINTS)]
               for edge, (low, high) in spans.items()}
    levels = sorted({round(level, 9) for window in windows.values() for level in window})
    values = op_values(setup, states, levels, tmp_path / "op")

    caps = capacitors(setup.subckt)
    ramp = setup.ramp(setup.slews[0])
    records = z_runs("tt")
    found = []
    for index, state in enumerate(states):
        means = []
        for window in windows.values():
            curve = []
            for level in window:
                point_values = values[index][levels.index(round(level, 9))]
                group = z_group(setup.subckt, caps, point_values, ramp)
                curve.append(group_capacitance(setup.subckt, caps, point_values, group))
            means.append(sum((left + right) / 2 for left, right in zip(curve, curve[1:])) / (len(curve) - 1))
        record = records[pincap.Arc("Z", state, []).state_name]
        hand = sum(means) / 2
        measured = (record["total_rise"] + record["total_fall"]) / 2
        found.append((record["state"], hand, measured))
    text = "; ".join(f"{state}: hand {hand * 1e15:.3f} fF, measured {measured * 1e15:.3f} fF"
                     for state, hand, measured in found)
    print(text)
    assert all(abs(hand / measured - 1) <= 0.35 for _, hand, measured in found), text


# Enable and data arcs

def test_enable_and_data_arcs(ebufn4, tmp_path):
    _, arcs = pincap.cell_setup(Kit(), CELL, "tt", "trap", ebufn4, tmp_path)
    enable = [(arc.state, arc.precharge, arc.enable) for arc in arcs if arc.pin == "TE_B"]
    assert enable == [({"A": 0}, {"Z": 1}, 0), ({"A": 1}, {"Z": 0}, 0)]
    for state, precharge, level in enable:
        driven = logic.evaluate(logic.FUNCTIONS[CELL].function, state | {"TE_B": level})
        assert precharge == {"Z": 1 - driven}
        assert logic.enable_level(CELL, "TE_B", state) == level

    data = [(arc.state, arc.precharge, arc.enable) for arc in arcs if arc.pin == "A"]
    assert data == [({"TE_B": 1}, {}, None)]


# Enable edge with and without the precharge of Z

@pytest.fixture(scope="session")
def te_b_runs(ebufn4, tmp_path_factory):
    """TE_B with A high at tt, as built and with the precharge of Z taken off."""
    folder = tmp_path_factory.mktemp("te_b")
    setup, arcs = reference_setup(ebufn4, "tt", folder)
    (arc,) = [arc for arc in arcs if arc.pin == "TE_B" and arc.state == {"A": 1}]
    bare = dataclasses.replace(arc, precharge={})
    records, _ = pincap.measure(setup, [arc, bare], folder / "run", check=False)
    return records


def te_b_found(primed, bare):
    return (f"total fall with precharge {primed['total_fall'] * 1e15:.4f} fF, without "
            f"{bare['total_fall'] * 1e15:.4f} fF; miller fall with precharge {primed['miller_fall'] * 1e15:.4f} fF, "
            f"without {bare['miller_fall'] * 1e15:.4f} fF; settled gap with precharge "
            f"{primed['d_settled_gap'] * 100:.4f}%")


def test_te_b_enable_depends_on_the_output_state(te_b_runs):
    # Without the precharge Z already sits at VDD when the measured TE_B fall enables the driver,
    # and the static run clamps Z where the op leaves it with the driver off
    primed, bare = te_b_runs
    found = te_b_found(primed, bare)
    print(found)
    assert primed["d_settled_gap"] <= pincap.SETTLED_GAP_LIMIT, found
    assert all(abs(current) <= pincap.CLAMP_CURRENT_LIMIT for _, current in primed["clamp"].values()), found
    assert abs(primed["total_fall"] - bare["total_fall"]) > 0.05e-15, found
    assert abs(primed["miller_fall"] - bare["miller_fall"]) > 0.05e-15, found


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "expected the precharge to add the output's swing to the total; measured at tt, total fall 6.009 fF "
    "with precharge against 6.195 fF without, because the enable PMOS turns on with its Z side low"))
def test_te_b_precharge_adds_output_charge(te_b_runs):
    primed, bare = te_b_runs
    assert primed["total_fall"] - bare["total_fall"] > 0.05e-15, te_b_found(primed, bare)
