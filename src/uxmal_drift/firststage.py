"""First-stage model of a receiver pin, in the form of the kit's ccsn_first_stage.

For each input pin and sense, in the side state of its VIVO table:
- the quiet level of every first-stage output, with the pin at its quiet rail;
- the pin's static charge curve q_s(v), from a slow ramp of the pin across the span with
  every first-stage output clamped at its quiet level, with the Miller part taken out;
- the Miller capacitance of each first-stage output at each pin point, from the AC current
  of a source clamping the output at its quiet level;
- each output's own capacitance, from the imaginary part of its admittance just below and
  just above its quiet level with the pin held, and the reference load where the output is
  the cell's;
- each output's DC current I(v, vo), from DC sweeps with the output forced.
"""

import math
from dataclasses import dataclass
from pathlib import Path

from . import DriftError, logic, spice, victim, waveform
from . import results as files
from .states import state_name, state_tuple

# Spans in parts of VDD. The pin's span reaches past both rails, because the victim may
# move a little past its quiet rail; the outputs' span reaches further, because the
# Miller coupling lifts an output past its rail before the stage answers.
PIN_SPAN = (-0.1, 1.1)
PIN_POINTS = 25
OUTPUT_SPAN = (-0.25, 1.25)
OUTPUT_POINTS = 31
# The Miller capacitance is the small-signal capacitance from the pin to the clamped
# output, at every point of the pin's span. The clamp's charge over the ramp cannot give it:
# once the pin passes the stage's threshold, the stage's DC current into the clamp outweighs
# the Miller charge. Nor can one mean value: it grows from 0.85 fF at the rail to 4.5 fF at
# 0.5 VDD on a221oi_1 A1 VH at ff, and its mean drags the output along with the pin.

RAMP_START = 1e-9
RAMP_TIME = 10e-9
RAMP_STEP = 10e-12
AC_FREQUENCY = 1e6
# A node's own capacitance is read this far below and above its quiet level
NODE_OFFSET = 0.01


@dataclass(frozen=True)
class Request:
    """One pin and sense in the side state of its VIVO table, and its first-stage outputs."""

    pin: str
    sense: str
    state: tuple
    nodes: tuple

    def label(self):
        return f"{self.pin} {self.sense} state {state_name(self.state)}"


def requests(cell, corner, grids):
    """A Request for every pin and sense of the cell's committed VIVO grids at the corner."""
    found = []
    for (grid_corner, grid_cell, pin, sense), row in sorted(grids.items()):
        if grid_corner != corner or grid_cell != cell.cell:
            continue
        state = state_tuple(row["state"], set(cell.subckt.ports), f"{cell.cell} {pin} {sense}")
        found.append(Request(pin, sense, state, tuple(cell.first_stage(pin))))
    if not found:
        raise DriftError(f"{cell.cell}: no VIVO grid at {corner} names a pin")
    return found


def pin_axis(vdd):
    low, high = PIN_SPAN
    return [round((low + (high - low) * k / (PIN_POINTS - 1)) * vdd, 9) for k in range(PIN_POINTS)]


def output_axis(vdd):
    low, high = OUTPUT_SPAN
    return [round((low + (high - low) * k / (OUTPUT_POINTS - 1)) * vdd, 9) for k in range(OUTPUT_POINTS)]


def reference_load(cell):
    """The load of the cell output: the middle of the kit's load index, as in the pin-capacitance bench."""
    loads = cell.kit_cell["load_index"]
    if not loads:
        raise DriftError(f"{cell.cell}: kit load index is empty")
    return loads[(len(loads) - 1) // 2] * 1e-12


def rail(cell, sense):
    return 0.0 if sense == "VL" else cell.vdd


PARTS = ("ac", "charge", "dc")


class Deck:
    """One of the three decks of a cell's first-stage models, each holding only its own DUTs:

    ac      op and AC: the quiet levels (l), the Miller capacitance at each pin point (m) and
            each output's own capacitance (a below its quiet level, b above)
    charge  op and a slow ramp: the pin's clamped charge (q), clamped at the levels of l
    dc      DC sweeps: each output's current (d)

    A DUT sees only the others of its deck, so that no reading depends on which other pins
    share the process.
    """

    def __init__(self, cell, requests, load, part):
        if part not in PARTS:
            raise DriftError(f"first-stage deck {part!r} is not one of {', '.join(PARTS)}")
        self.cell = cell
        self.requests = list(requests)
        self.load = load
        self.part = part
        self.includes = {Path(cell.netlist).resolve()}
        self.instances = []
        self.levels = []      # (request index, node, level net)
        self.clamps = []      # (request index, node, clamp source)
        self.ac = []          # (request index, node, source below, source above)
        self.forced = []      # (request index, node, source)
        self.miller = []      # (request index, node, clamp source of the m DUT)
        self._build()

    def _subckt(self, request):
        name, internal, path = self.cell.exposed(f"stage_{request.pin}", list(request.nodes))
        if path is not None:
            self.includes.add(path.resolve())
        return name, internal

    def _dut(self, dut, request, pin_net):
        """Instance lines and {first-stage node: its net} of one DUT."""
        cell = self.cell
        name, internal = self._subckt(request)
        extra = [f"{dut}_n{k}" for k in range(len(internal))]
        nets = cell.port_nets(dut, request.pin, pin_net, dict(request.state), extra)
        lines = [f"x{dut} {' '.join(nets)} {name}"]
        lines += cell.hold_stored(dut, request.pin, 0 if request.sense == "VL" else 1, request.state,
                                  zip(internal, extra))
        for port in cell.outputs:
            lines.append(f"cl_{dut}_{port.lower()} {cell.net(dut, port)} 0 {spice.number(self.load)}")
        nodes = {node: extra[internal.index(node)] if node in internal else cell.net(dut, node)
                 for node in request.nodes}
        return lines, nodes

    @staticmethod
    def _integrator(name, source):
        """v(q_name) integrates the current of `source` from zero at the start of the run."""
        return [f"fq_{name} 0 q_{name} {source} 1", f"cq_{name} q_{name} 0 1", f"rq_{name} q_{name} 0 1e15",
                f".ic v(q_{name})=0"]

    def _clamped(self, index, dut, request):
        """A DUT with its pin on in_DUT and a source clamping each first-stage output."""
        lines, nodes = self._dut(dut, request, f"in_{dut}")
        self.instances += lines
        clamps = []
        for k, (node, net) in enumerate(nodes.items()):
            self.instances.append(f"vcl_{dut}_{k} {net} 0 dc 0")
            clamps.append((index, node, f"vcl_{dut}_{k}"))
        self.clamps += clamps
        return clamps

    def ramp(self, request):
        low, high = (value * self.cell.vdd for value in PIN_SPAN)
        begin, end = (low, high) if request.sense == "VL" else (high, low)
        times = [0.0, RAMP_START, RAMP_START + RAMP_TIME]
        return begin, end, " ".join(f"{spice.number(time)} {spice.number(level)}"
                                    for time, level in zip(times, [begin, begin, end]))

    def _build(self):
        if self.part == "dc":
            self.instances += ["vsv sv 0 dc 0", "vso so 0 dc 0", ""]
        for index, request in enumerate(self.requests):
            quiet = "vdd" if request.sense == "VH" else "0"
            self.instances.append(f"* {index}: {request.label()}")

            if self.part in ("ac", "charge"):
                lines, nodes = self._dut(f"l{index}", request, quiet)
                self.instances += lines
                self.levels += [(index, node, net) for node, net in nodes.items()]

            if self.part == "charge":
                dut = f"q{index}"
                _, _, pwl = self.ramp(request)
                self.instances.append(f"vin_{dut} in_{dut} 0 pwl({pwl})")
                self.instances += self._integrator(dut, f"vin_{dut}")
                self._clamped(index, dut, request)

            if self.part == "ac":
                dut = f"m{index}"
                self.instances.append(f"vin_{dut} in_{dut} 0 dc 0 ac 1")
                self.miller += self._clamped(index, dut, request)

            for k, node in enumerate(request.nodes):
                if self.part == "ac":
                    sources = []
                    for side in "ab":
                        dut = f"{side}{index}_{k}"
                        lines, nodes = self._dut(dut, request, quiet)
                        self.instances += lines
                        self.instances.append(f"vac_{dut} {nodes[node]} 0 dc 0 ac 1")
                        sources.append(f"vac_{dut}")
                    self.ac.append((index, node, *sources))
                if self.part == "dc":
                    dut = f"d{index}_{k}"
                    lines, nodes = self._dut(dut, request, "sv")
                    self.instances += lines
                    self.instances.append(f"vf_{dut} {nodes[node]} so dc 0")
                    self.forced.append((index, node, f"vf_{dut}"))
            self.instances.append("")

    def level_name(self, index, node):
        return f"lev_{index}_{self.requests[index].nodes.index(node)}"

    def miller_name(self, index, node, point):
        return f"cm_{index}_{self.requests[index].nodes.index(node)}_{point}"

    def capacitance_name(self, index, node, side):
        return f"cap{side}_{index}_{self.requests[index].nodes.index(node)}"

    def _levels(self):
        """op, the quiet levels printed, and every clamp and AC source set at its node's level.
        A node's own capacitance is read NODE_OFFSET below and above its level."""
        lines = ["op"]
        for index, node, net in self.levels:
            name = self.level_name(index, node)
            lines += [f"let {name} = v({net})", f"print {name}"]
        for index, node, source in self.clamps:
            lines.append(f"alter {source} dc = $&{self.level_name(index, node)}")
        offset = spice.number(NODE_OFFSET)
        for index, node, below, above in self.ac:
            name = self.level_name(index, node)
            lines += [f"let {name}_a = {name} - {offset}", f"let {name}_b = {name} + {offset}",
                      f"alter {below} dc = $&{name}_a", f"alter {above} dc = $&{name}_b"]
        return lines

    def control(self):
        if self.part == "dc":
            return "\n".join(self._sweeps())
        lines = self._levels()
        if self.part == "charge":
            step = spice.number(RAMP_STEP)
            lines.append(f"tran {step} {spice.number(RAMP_START + RAMP_TIME)} 0 {step}")
            vectors = []
            for index in range(len(self.requests)):
                vectors += [f"v(in_q{index})", f"v(q_q{index})"]
            return "\n".join(lines + self._wrdata("charge", vectors) + ["destroy all"])

        omega = 2 * math.pi * AC_FREQUENCY
        for point, bias in enumerate(pin_axis(self.cell.vdd)):
            for index in range(len(self.requests)):
                lines.append(f"alter vin_m{index} dc = {spice.number(bias)}")
            lines.append(f"ac lin 1 {spice.number(AC_FREQUENCY)} {spice.number(AC_FREQUENCY)}")
            if point == 0:
                for index, node, *sources in self.ac:
                    for side, source in zip("ab", sources):
                        name = self.capacitance_name(index, node, side)
                        lines += [f"let {name} = -imag(i({source})) / {spice.number(omega)}", f"print {name}"]
            for index, node, source in self.miller:
                name = self.miller_name(index, node, point)
                lines += [f"let {name} = imag(i({source})) / {spice.number(omega)}", f"print {name}"]
            lines.append("destroy all")
        return "\n".join(lines)

    def _sweeps(self):
        lines = []
        pins = pin_axis(self.cell.vdd)
        step = spice.number((pins[-1] - pins[0]) / (PIN_POINTS - 1))
        for column, level in enumerate(output_axis(self.cell.vdd)):
            lines += [f"alter vso dc = {spice.number(level)}",
                      f"dc vsv {spice.number(pins[0])} {spice.number(pins[-1] + 1e-6)} {step}"]
            lines += self._wrdata(f"dc{column}", [f"i({source})" for _, _, source in self.forced])
            lines.append("destroy all")
        return lines

    @staticmethod
    def _wrdata(stem, vectors):
        return [f"wrdata {stem}_{group}.dat {' '.join(group_vectors)}"
                for group, group_vectors in enumerate(waveform.groups(vectors))]

    def text(self):
        cell = self.cell
        title = f"{cell.cell} ({cell.method}), {self.part} deck, {len(self.requests)} pins and senses"
        return cell.deck(template_path(), title, self.includes, self.instances, self.control())


def template_path():
    return spice.repo_root() / "decks" / "firststage.sp"


def _columns(run_dir, stem, count, scale):
    columns = {}
    for group in range(waveform.group_count(count)):
        columns.update(waveform.read_wrdata(run_dir / f"{stem}_{group}.dat", scale))
    return columns


def _sample(times, values, moments):
    return [waveform.at(times, values, moment) for moment in moments]


def run_decks(cell, requests, load, run_dir):
    """The three decks of one cell, each in its own ngspice process in the run folder.

    Returns the printed values of the ac deck, the charge columns and the DC sweeps.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    decks = {part: Deck(cell, requests, load, part) for part in PARTS}
    ac = decks["ac"]
    expected = [ac.level_name(index, node) for index, node, _ in ac.levels]
    expected += [ac.capacitance_name(index, node, side) for index, node, *_ in ac.ac for side in "ab"]
    expected += [ac.miller_name(index, node, point) for index, node, _ in ac.miller for point in range(PIN_POINTS)]
    try:
        output = spice.run(ac.text(), run_dir, name="firststage_ac")
        values = spice.parse_values(output, expected, source=str(output.log))
        spice.run(decks["charge"].text(), run_dir, name="firststage_charge")
        charge = _columns(run_dir, "charge", 2 * len(requests), "time")
        spice.run(decks["dc"].text(), run_dir, name="firststage_dc")
        currents = [_columns(run_dir, f"dc{column}", len(decks["dc"].forced), "v-sweep")
                    for column in range(OUTPUT_POINTS)]
    finally:
        for stale in list(run_dir.glob("charge_*.dat")) + list(run_dir.glob("dc*_*.dat")):
            stale.unlink()
    return decks, values, charge, currents


def measure(cell, requests, load, run_dir):
    """Measure every request in three ngspice processes; returns result rows (see result_rows)."""
    decks, values, charge, currents = run_decks(cell, requests, load, run_dir)
    ac, forced = decks["ac"], decks["dc"].forced
    pins, outputs = pin_axis(cell.vdd), output_axis(cell.vdd)
    rows = []
    for index, request in enumerate(ac.requests):
        item = f"{cell.cell} {request.label()}"
        begin, end, _ = ac.ramp(request)
        # the ramp is linear, so each pin voltage has its time
        moments = [RAMP_START + RAMP_TIME * (v - begin) / (end - begin) for v in pins]
        pin_charge = [-value for value in _sample(charge["time"], charge[f"q_q{index}"], moments)]
        check_clamped(pins, pin_charge, f"{item} clamped charge")
        base = {"cell": cell.cell, "pin": request.pin, "sense": request.sense}

        stored = logic.stored_bit(cell.cell, request.pin, 0 if request.sense == "VL" else 1, request.state)

        def add(quantity, value, unit, **where):
            fields = {"state": state_name(request.state), **({} if stored is None else {"IQ": stored}), **where}
            rows.append(dict(base, quantity=quantity, value=f"{value:.9g}", unit=unit,
                             conditions=";".join(f"{key}={text}" for key, text in fields.items())))

        for v, value in zip(pins, pin_charge):
            add("clamped_charge", value * 1e15, "fC", v=f"{v:.6g}")
        for node in request.nodes:
            add("quiet_level", values[ac.level_name(index, node)], "V", node=node)
            # The AC sources see the node's own capacitance, the reference load where the node
            # is the cell output, and the Miller capacitance to the held pin; the last is taken
            # out when the model is read. At a rail BSIM4 steps by up to 0.4 fF across Vds = 0
            # of the off devices, so the two sides are read and their mean is kept.
            sides = [values[ac.capacitance_name(index, node, side)] for side in "ab"]
            add("node_capacitance", sum(sides) / 2 * 1e15, "fF", node=node)
            for point, v in enumerate(pins):
                add("miller_capacitance", values[ac.miller_name(index, node, point)] * 1e15, "fF", node=node,
                    v=f"{v:.6g}")
            source = next(source for number, name, source in forced if number == index and name == node)
            surface = current_surface(pins, outputs, currents, f"i({source})", f"{item} {node} I(v, vo)")
            for row, v in enumerate(pins):
                for column, vo in enumerate(outputs):
                    add("dc_current", surface.z[row][column] * 1e6, "uA", node=node, v=f"{v:.6g}",
                        vo=f"{vo:.6g}")
    return rows


def receivers(cell, requests, load, run_dir):
    """Measure every request and read the rows back: {(pin, sense): victim.Receiver}."""
    return receivers_from_rows(measure(cell, requests, load, run_dir), cell.vdd, cell.cell, cell.subckt.ports)


def current_surface(pins, outputs, columns, vector, item):
    """I(v, vo) from one DC sweep of the pin per output level; every sweep must hold the pin axis."""
    table = []
    for column, level in zip(columns, outputs):
        sweep = column.get("v-sweep")
        if sweep is None or len(sweep) != len(pins) or any(abs(a - b) > 1e-6 for a, b in zip(sweep, pins)):
            raise DriftError(f"{item}: the DC sweep at vo {level:.4g} V does not hold the {len(pins)} pin points")
        if vector not in column:
            raise DriftError(f"{item}: {vector} was not written at vo {level:.4g} V")
        table.append(column[vector])
    return victim.Surface(tuple(pins), tuple(outputs),
                          tuple(tuple(table[j][i] for j in range(len(outputs))) for i in range(len(pins))), item=item)


def miller_curve(pins, values, quiet_rail, item):
    """Cm(v) at the pin points. Every value must be finite and the one at the quiet rail,
    where the gate overlaps the output, positive. Far past a rail the transcapacitance of a
    transistor in accumulation may be slightly negative (-0.52 fF at -0.1 VDD on a221oi_1
    C1 VH at ff), and that is kept as measured."""
    for v, value in zip(pins, values):
        if not math.isfinite(value):
            raise DriftError(f"{item}: Miller capacitance at {v:.4g} V is not finite")
    curve = victim.Curve(tuple(pins), tuple(values), item=item)
    at_rail, _ = curve(quiet_rail)
    if at_rail <= 0:
        raise DriftError(f"{item}: Miller capacitance {at_rail:.4g} F at the quiet rail is not positive")
    return curve


def charge_of(miller, quiet_rail):
    """The Miller charge, the integral of Cm(v) from the quiet rail, at each point of its curve.
    Cm is linear between points, so the trapezoidal rule is exact."""
    pins, values = miller.x, miller.y
    running = [0.0]
    for low, high, c_low, c_high in zip(pins, pins[1:], values, values[1:]):
        running.append(running[-1] + (high - low) * (c_low + c_high) / 2)
    at_rail = waveform.at(list(pins), running, quiet_rail)
    return [value - at_rail for value in running]


def check_clamped(pins, charge, item):
    """The pin's charge with its outputs clamped must be finite and rise with the pin voltage."""
    if len(pins) != len(charge):
        raise DriftError(f"{item}: {len(charge)} charges for {len(pins)} pin points")
    if not all(math.isfinite(value) for value in charge):
        raise DriftError(f"{item}: a charge is not finite")
    for low, high, v in zip(charge, charge[1:], pins[1:]):
        if high <= low:
            raise DriftError(f"{item}: the clamped charge does not rise with the pin voltage at {v:.4g} V")


def static_curve(pins, charge, miller_charge, quiet_rail, item):
    """q_s(v) from the pin's charge with its outputs clamped, zero at the quiet rail: the Miller
    charge of every stage, integrated from the rail, is taken out, so that the solver counts
    it once."""
    check_clamped(pins, charge, item)
    reference = waveform.at(pins, charge, quiet_rail)
    values = [value - reference - miller for value, miller in zip(charge, miller_charge)]
    return victim.Curve(tuple(pins), tuple(values), item=item)


# Result rows

FIELDS = ("cell", "pin", "quantity", "sense", "conditions", "value", "unit")
QUANTITIES = {"clamped_charge": ("fC", 1e-15), "quiet_level": ("V", 1.0), "node_capacitance": ("fF", 1e-15),
              "miller_capacitance": ("fF", 1e-15), "dc_current": ("uA", 1e-6)}


def write_csv(path, rows):
    return files.write_csv(path, FIELDS, rows)


def read_csv(path):
    return files.read_csv(path, FIELDS)


def receivers_from_rows(rows, vdd, cell=None, ports=None):
    """{(pin, sense): victim.Receiver} from firststage.csv rows of one cell.

    Every pin and sense must hold its clamped charge at each of the PIN_POINTS pin points,
    and each of its nodes a quiet level, a node capacitance, a Miller capacitance at each pin
    point and a DC current at each pin and output point. Anything missing, doubled or
    garbled fails with the item named. With the cell's ports given, the side state is read.
    """
    pins, outputs = pin_axis(vdd), output_axis(vdd)
    pin_keys, output_keys = [f"{v:.6g}" for v in pins], [f"{vo:.6g}" for vo in outputs]
    grouped = {}
    for row in rows:
        if cell is not None and row["cell"] != cell:
            continue
        item = f"{row['cell']} {row['pin']} {row['sense']}"
        quantity = row["quantity"]
        if quantity not in QUANTITIES:
            raise DriftError(f"{item}: unknown quantity {quantity!r}")
        unit, scale = QUANTITIES[quantity]
        if row["unit"] != unit:
            raise DriftError(f"{item} {quantity}: unit {row['unit']!r} is not {unit}")
        where = files.conditions(row, item)
        entry = grouped.setdefault((row["cell"], row["pin"], row["sense"]), {"state": where.get("state"), "values": {}})
        if where.get("state") != entry["state"]:
            raise DriftError(f"{item}: more than one side state")
        key = (quantity, where.get("node"), where.get("v"), where.get("vo"))
        if key in entry["values"]:
            raise DriftError(f"{item} {quantity} {row['conditions']}: given twice")
        value = row["value"]
        if isinstance(value, str):
            try:
                value = files.number(value)
            except ValueError as error:
                raise DriftError(f"{item} {quantity} {row['conditions']}: {error}") from None
        entry["values"][key] = value * scale
    if not grouped:
        raise DriftError(f"no first-stage rows{' for ' + cell if cell else ''}")

    found = {}
    for (cell_name, pin, sense), entry in sorted(grouped.items()):
        item = f"{cell_name} {pin} {sense}"
        values = entry["values"]

        def get(quantity, node=None, v=None, vo=None):
            key = (quantity, node, v, vo)
            if key not in values:
                where = " ".join(f"{name} {text}" for name, text in (("node", node), ("v", v), ("vo", vo)) if text)
                raise DriftError(f"{item}: no {quantity}{' at ' + where if where else ''}")
            return values[key]

        quiet_rail = 0.0 if sense == "VL" else vdd
        nodes = sorted({node for (quantity, node, _, _) in values if node is not None})
        if not nodes:
            raise DriftError(f"{item}: no first-stage output")
        stages, miller_charge = [], [0.0] * len(pins)
        for node in nodes:
            miller = miller_curve(pins, [get("miller_capacitance", node, v) for v in pin_keys], quiet_rail,
                                  f"{item} {node} Cm(v)")
            miller_charge = [total + part for total, part in zip(miller_charge, charge_of(miller, quiet_rail))]
            own = get("node_capacitance", node) - miller(quiet_rail)[0]
            if own <= 0:
                raise DriftError(f"{item} {node}: own capacitance {own:.4g} F is not positive")
            table = tuple(tuple(get("dc_current", node, v, vo) for vo in output_keys) for v in pin_keys)
            surface = victim.Surface(tuple(pins), tuple(outputs), table, item=f"{item} {node} I(v, vo)")
            stages.append(victim.Stage(node, miller, surface, own, get("quiet_level", node)))
        charge = [get("clamped_charge", None, v) for v in pin_keys]
        curve = static_curve(pins, charge, miller_charge, quiet_rail, f"{item} q_s")
        expected = len(pins) * (1 + len(nodes) * (1 + len(outputs))) + 2 * len(nodes)
        if len(values) != expected:
            raise DriftError(f"{item}: {len(values)} rows where the fixed counts give {expected}")
        state = state_tuple(entry["state"], set(ports), item) if ports is not None else ()
        found[pin, sense] = victim.Receiver(cell_name, pin, sense, vdd, curve, tuple(stages), state)
    return found
