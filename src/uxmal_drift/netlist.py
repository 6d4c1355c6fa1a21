"""SPICE subcircuits: reading, stage finding, floating nodes and derived netlists."""

import re
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

from . import DriftError

RAILS = ("VPWR", "VGND", "VPB", "VNB")
RAIL_LEVELS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}

# Node counts of the SPICE element letters we read without a model lookup
NODE_COUNTS = {"R": 2, "C": 2, "L": 2, "D": 2, "V": 2, "I": 2, "B": 2, "F": 2, "H": 2, "E": 4, "G": 4}

SCALES = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
          ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*)")


@dataclass
class Device:
    """A transistor; `params` keeps each value as written (150000u, 0.15), see spice_number."""

    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict

    @property
    def is_nmos(self):
        model = self.model.lower()
        return "nfet" in model or "nmos" in model

    @property
    def is_pmos(self):
        model = self.model.lower()
        return "pfet" in model or "pmos" in model

    @property
    def channel(self):
        return (self.drain, self.source)


@dataclass
class Element:
    """A body line that is not a transistor; `conducts` is False only for capacitors and diodes."""

    name: str
    nodes: list
    conducts: bool


@dataclass
class Subckt:
    """A subcircuit; `lines` is its body with continuation lines joined, one element a line."""

    name: str
    ports: list[str]
    devices: list[Device]
    lines: list[str]

    @property
    def elements(self):
        return [item for item in map(_parse_line, self.lines) if isinstance(item, Element)]

    @property
    def nodes(self):
        found = dict.fromkeys(self.ports)
        for device in self.devices:
            found.update(dict.fromkeys((device.drain, device.gate, device.source, device.bulk)))
        for element in self.elements:
            found.update(dict.fromkeys(element.nodes))
        return list(found)


def spice_number(text):
    """Value of a SPICE number such as 150000u, 0.08f or 1e+06u; a unit after the scale is ignored."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise DriftError(f"not a SPICE number: {text!r}")
    value, suffix = float(match.group(1)), match.group(2).lower()
    for prefix, scale in SCALES:
        if suffix.startswith(prefix):
            return value * scale
    return value


# Reading

def _logical_lines(path):
    """Lines of the file with '+' continuations joined, each with its first physical line number."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DriftError(f"{path}: netlist not readable ({error})") from None
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("+"):
            if not joined or joined[-1][1].startswith("*"):
                raise DriftError(f"{path}:{number}: continuation line with nothing to continue")
            joined[-1][1] += " " + line[1:].strip()
        else:
            joined.append([number, line])
    return [(number, line) for number, line in joined]


def _check_params(tokens):
    params = {}
    for token in tokens:
        key, sep, value = token.partition("=")
        if not sep or not key or not value:
            raise DriftError(f"parameter {token!r} is not key=value")
        if not value.startswith(("{", "'")):
            spice_number(value)
        params[key.lower()] = value
    return params


def _split_params(tokens):
    """Positional tokens and key=value tokens; a positional token after a parameter is garbled."""
    positional = []
    for index, token in enumerate(tokens):
        if "=" in token:
            return positional, _check_params(tokens[index:])
        positional.append(token)
    return positional, {}


def _is_fet(model):
    model = model.lower()
    return any(kind in model for kind in ("nfet", "pfet", "nmos", "pmos"))


def _parse_line(line):
    """A Device, an Element, or None for a comment or a dot line; raises DriftError on garbled text."""
    if line.startswith("*") or line.startswith("."):
        return None
    tokens = line.split()
    name, letter = tokens[0], tokens[0][0].upper()
    positional, params = _split_params(tokens[1:])

    if letter in "XM":
        if len(positional) < 2:
            raise DriftError(f"instance {name} has no nodes or model")
        nodes, model = positional[:-1], positional[-1]
        if _is_fet(model) or letter == "M":
            if len(nodes) != 4:
                raise DriftError(f"transistor {name} has {len(nodes)} nodes, expected 4")
            for size in ("w", "l"):
                if size not in params:
                    raise DriftError(f"transistor {name} has no {size}=")
            return Device(name, nodes[0], nodes[1], nodes[2], nodes[3], model, params)
        return Element(name, nodes, conducts="diode" not in model.lower())

    if letter not in NODE_COUNTS:
        raise DriftError(f"unknown element {name!r}")
    count = NODE_COUNTS[letter]
    if len(positional) < count + 1:
        raise DriftError(f"element {name} needs {count} nodes and a value")
    if letter in "EG" and positional[2].lower().startswith("poly"):
        raise DriftError(f"element {name}: POLY sources are not read")
    if letter in "RCL" and not positional[count].startswith(("{", "'")):
        spice_number(positional[count])
    return Element(name, positional[:count], conducts=letter not in "CD")


def read_subckt(path, name=None):
    """Read one subcircuit from a Magic extraction or the kit netlist; `name` may be left out
    when the file holds exactly one."""
    path = Path(path)
    if not path.is_file():
        raise DriftError(f"netlist not found: {path} (subckt {name or 'any'})")
    lines = _logical_lines(path)

    # Locate the header
    headers = [(index, line.split()) for index, (_, line) in enumerate(lines)
               if line.lower().startswith(".subckt")]
    if name is None:
        if len(headers) != 1:
            raise DriftError(f"{path}: {len(headers)} subcircuits, name the one to read")
        name = headers[0][1][1] if len(headers[0][1]) > 1 else ""
    matches = [(index, tokens) for index, tokens in headers if len(tokens) > 1 and tokens[1] == name]
    if not matches:
        raise DriftError(f"subckt {name} not found in {path}")
    if len(matches) > 1:
        raise DriftError(f"subckt {name} is defined {len(matches)} times in {path}")
    start, tokens = matches[0]
    where = f"{path}: subckt {name}"
    ports = tokens[2:]
    if any("=" in token or token.lower() == "params:" for token in ports):
        raise DriftError(f"{where}: subcircuit parameters are not read")
    if not ports:
        raise DriftError(f"{where}: no ports")
    if len(set(ports)) != len(ports):
        raise DriftError(f"{where}: repeated port")

    # Body up to .ends
    body, devices, names = [], [], set()
    for number, line in lines[start + 1:]:
        lowered = line.lower()
        if lowered.startswith(".ends"):
            break
        if lowered.startswith(".subckt"):
            raise DriftError(f"{where}: line {number}: nested .subckt")
        try:
            item = _parse_line(line)
        except DriftError as error:
            raise DriftError(f"{where}: line {number}: {error}") from None
        if item is not None:
            if item.name.upper() in names:
                raise DriftError(f"{where}: line {number}: element {item.name} defined twice")
            names.add(item.name.upper())
            if isinstance(item, Device):
                devices.append(item)
        body.append(line)
    else:
        raise DriftError(f"{where}: no .ends")
    return Subckt(name, ports, devices, body)


# Graph helpers

def _rail_levels(rails):
    if isinstance(rails, Mapping):
        levels = dict(rails)
    else:
        unknown = [rail for rail in rails if rail not in RAIL_LEVELS]
        if unknown:
            raise DriftError(f"rail {unknown[0]} has no known level; pass rails as a name to level map")
        levels = {rail: RAIL_LEVELS[rail] for rail in rails}
    if any(level not in (0, 1) for level in levels.values()):
        raise DriftError(f"rail levels must be 0 or 1: {levels}")
    return levels


def _check_transistors_only(subckt):
    for element in subckt.elements:
        if element.conducts:
            raise DriftError(f"{subckt.name}: element {element.name} is not a transistor, "
                             f"capacitor or diode, so stages cannot be traced")


def _check_node(subckt, node):
    if node not in subckt.nodes:
        raise DriftError(f"{subckt.name}: no node {node}")


def node_devices(subckt, node, terminals=("drain", "gate", "source")):
    """Transistors with `node` on any of the named terminals."""
    _check_node(subckt, node)
    return [device for device in subckt.devices
            if any(getattr(device, terminal) == node for terminal in terminals)]


def _channel_map(devices):
    neighbours = {}
    for device in devices:
        drain, source = device.channel
        neighbours.setdefault(drain, []).append((device, source))
        neighbours.setdefault(source, []).append((device, drain))
    return neighbours


def _reached_levels(start, neighbours, levels, avoid):
    """Rail levels reached from `start` through channels without entering `avoid`; rails are
    ends, because every node meets every other one through VPWR otherwise."""
    seen, stack, reached = {start}, [start], set()
    while stack:
        node = stack.pop()
        for _, other in neighbours.get(node, ()):
            if other in levels:
                reached.add(levels[other])
            elif other != avoid and other not in seen:
                seen.add(other)
                stack.append(other)
    return reached


def pass_devices(subckt, rails=RAILS):
    """Names of the transistors that a stage stops at (see first_stage_outputs)."""
    levels = _rail_levels(rails)
    neighbours = _channel_map(subckt.devices)
    internal_gates = {device.gate for device in subckt.devices} - set(subckt.ports)
    found = []
    for device in subckt.devices:
        drain, source = device.channel
        if device.gate not in internal_gates or drain in levels or source in levels:
            continue
        sides = ((drain, source), (source, drain))
        if all(node in subckt.ports or _reached_levels(node, neighbours, levels, other) == {0, 1}
               for node, other in sides):
            found.append(device.name)
    return found


def storage_nodes(subckt, output, rails=RAILS):
    """{node: inverted} of the nodes that hold a latch's state, and whether each holds the
    inverse of `output`.

    A storage node is a terminal of a pass device that gates a transistor and meets no rail
    through a single channel: it is driven only through the pass device and the clocked
    feedback (a_933_413# and a_1349_413# of sdfxtp_1). Its sense is the parity of the fewest
    gate-to-channel steps from it to the output; channels between nodes keep the sense.
    """
    levels = _rail_levels(rails)
    _check_node(subckt, output)
    neighbours = _channel_map(subckt.devices)
    passes = set(pass_devices(subckt, levels))
    terminals = {node for device in subckt.devices if device.name in passes for node in device.channel}
    gates = {device.gate for device in subckt.devices}
    found = {}
    for node in sorted(terminals):
        if node not in gates or node in subckt.ports or any(other in levels for _, other in neighbours.get(node, ())):
            continue
        # breadth first in the number of gate steps: channels first, then the gates they drive
        reached, frontier, steps = {node}, {node}, 0
        while frontier:
            grown, stack = set(frontier), list(frontier)
            while stack:
                current = stack.pop()
                for _, other in neighbours.get(current, ()):
                    if other not in levels and other not in grown and other not in reached:
                        grown.add(other)
                        stack.append(other)
            if output in grown:
                found[node] = steps % 2 == 1
                break
            reached |= grown
            frontier = {other for current in grown for device in subckt.devices if device.gate == current
                        for other in device.channel if other not in levels and other not in reached}
            steps += 1
        if node not in found:
            raise DriftError(f"{subckt.name}: storage node {node} does not reach {output}")
    return found


# Stages

def first_stage_outputs(subckt, pin, rails=RAILS):
    """First-stage output nodes of an input pin, sorted.

    The stage is every channel-connected block whose transistor gates the pin drives. A block
    grows from the pin's transistors through drain and source, and stops at a rail and at a
    pass device. A pass device has its gate on an internal node, and each of its two channel
    terminals leads away from the rails. That is, the terminal is a port, or with the other
    terminal taken out of the circuit it still reaches both a high and a low rail through
    channels, so it is driven from its own side (both sides of the transmission gates of
    sdfxtp_1). A stack node reaches one rail only, so a series device gated by an internal
    node (the scan mux of sdfxtp_1) is grown through. The outputs are the block nodes that
    gate a transistor, are a port, or are a terminal of a pass device met by the block.
    """
    levels = _rail_levels(rails)
    _check_transistors_only(subckt)
    if pin not in subckt.ports or pin in levels:
        raise DriftError(f"{subckt.name}: {pin} is not an input port")
    driven = [device for device in subckt.devices if device.gate == pin]
    if not driven:
        raise DriftError(f"{subckt.name}: pin {pin} drives no transistor gate")

    stops = set(pass_devices(subckt, levels))
    neighbours = _channel_map(subckt.devices)
    block = {node for device in driven for node in device.channel if node not in levels}
    stack, at_pass = list(block), set()
    while stack:
        node = stack.pop()
        for device, other in neighbours.get(node, ()):
            if device.name in stops:
                at_pass.add(node)
            elif other not in levels and other not in block:
                block.add(other)
                stack.append(other)
    if not block:
        raise DriftError(f"{subckt.name}: pin {pin} drives only transistors between rails")

    gates = {device.gate for device in subckt.devices}
    return sorted(node for node in block if node in gates or node in subckt.ports or node in at_pass)


def is_multistage(subckt, pin, outputs):
    """True when a first-stage output of `pin` is not one of the cell's output ports `outputs`."""
    outputs = [outputs] if isinstance(outputs, str) else list(outputs)
    for port in outputs:
        if port not in subckt.ports:
            raise DriftError(f"{subckt.name}: output {port} is not a port")
    return any(node not in outputs for node in first_stage_outputs(subckt, pin))


def _device_on(device, levels):
    gate = levels.get(device.gate)
    if gate is None:
        return None
    if device.is_nmos:
        return gate == 1
    if device.is_pmos:
        return gate == 0
    raise DriftError(f"transistor {device.name} model {device.model} is neither nfet nor pfet")


def floating_nodes(subckt, state, rails=RAILS):
    """Internal and output nodes with no DC path to a rail in the input `state`, sorted.

    Levels are settled from the inputs outwards, and only transistors whose gate level is
    known count as on or off. A node whose level stays undecided (a path to both rails, or a
    path only through gates on undecided nodes, as in a latch loop) counts as floating too.
    """
    rail_levels = _rail_levels(rails)
    _check_transistors_only(subckt)
    channel_nodes = {node for device in subckt.devices for node in device.channel}
    gate_nodes = {device.gate for device in subckt.devices}

    # Check the state
    inputs = [port for port in subckt.ports
              if port not in rail_levels and port in gate_nodes and port not in channel_nodes]
    for port, level in state.items():
        if port not in subckt.ports or port in rail_levels:
            raise DriftError(f"{subckt.name}: state names {port}, which is not an input port")
        if port in channel_nodes:
            raise DriftError(f"{subckt.name}: state names {port}, which the cell drives")
        if level not in (0, 1):
            raise DriftError(f"{subckt.name}: input {port} = {level!r}, expected 0 or 1")
    missing = [port for port in inputs if port not in state]
    if missing:
        raise DriftError(f"{subckt.name}: state has no level for input {', '.join(missing)}")

    # Settle levels
    fixed = dict(rail_levels) | {port: int(level) for port, level in state.items()}
    levels = dict(fixed)
    free = [node for node in subckt.nodes if node not in fixed]
    for _ in range(2 * len(free) + 2):
        conducting = _channel_map(device for device in subckt.devices if _device_on(device, levels))
        settled = {}
        for node in free:
            reached = _reached_levels(node, conducting, fixed, None)
            settled[node] = reached.pop() if len(reached) == 1 else None
        if all(levels.get(node) == settled[node] for node in free):
            return sorted(node for node in free if settled[node] is None)
        levels.update(settled)
    raise DriftError(f"{subckt.name}: node levels do not settle in state {state}")


# Derived netlists

def write_exposed(subckt, nodes, path, name):
    """Write `subckt` as `name` with `nodes` appended to its ports, body unchanged."""
    nodes = list(nodes)
    if not name or any(character.isspace() for character in name):
        raise DriftError(f"{subckt.name}: bad name {name!r} for the derived subckt")
    if not nodes:
        raise DriftError(f"{subckt.name}: no node to expose")
    if len(set(nodes)) != len(nodes):
        raise DriftError(f"{subckt.name}: node listed twice in {nodes}")
    known = subckt.nodes
    for node in nodes:
        if node not in known:
            raise DriftError(f"{subckt.name}: cannot expose unknown node {node}")
        if node in subckt.ports:
            raise DriftError(f"{subckt.name}: {node} is a port already")

    derived = Subckt(name, subckt.ports + nodes, list(subckt.devices), list(subckt.lines))
    text = [f"* Derived from {subckt.name} by uxmal_drift.netlist.write_exposed, "
            f"exposing {' '.join(nodes)}",
            f".subckt {name} {' '.join(derived.ports)}",
            *derived.lines,
            f".ends {name}"]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")
    return derived
