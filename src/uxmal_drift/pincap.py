"""Static and Miller pin capacitance by windowed charge integration."""

import dataclasses
import math
from dataclasses import dataclass, field
from pathlib import Path

from . import DriftError, cells, logic, results, spice

SETTLED_GAP_LIMIT = 0.005
CLAMP_CURRENT_LIMIT = 1e-9

TSTART = 0.5e-9
SETTLE = 2.0e-9
HOLD = 1e-6
MAX_STEP = 5e-9
EDGE_POINTS = 20
GUARD_POINTS = 20
END_MARGIN = 1e-12
CLAMP_AVERAGE = 20e-9


@dataclass
class Arc:
    """One input pin in one side state, with the nodes its static run clamps."""

    pin: str
    state: dict
    clamp: list
    precharge: dict = field(default_factory=dict)
    enable: int = None

    @property
    def state_name(self):
        return "".join(f"{port}{level}" for port, level in sorted(self.state.items())) or "-"


@dataclass(kw_only=True)
class Setup(cells.Cell):
    """A cell with the slews, load and run times of the pin-capacitance bench."""

    slews: list
    reference: int
    load: float
    settle: float = SETTLE
    tstart: float = TSTART
    hold: float = HOLD
    max_step: float = MAX_STEP

    def window_fraction(self, edge):
        """Share of the swing from the start of the edge to the far slew threshold."""
        if edge == "rise":
            return self.thresholds["slew_upper_rise"] / 100.0
        return 1.0 - self.thresholds["slew_lower_fall"] / 100.0


def edge_times(tstart, ramp, settle):
    """Start times of the five input edges: fall, rise, fall, measured rise, measured fall."""
    return [tstart + k * (ramp + settle) for k in range(5)]


def settled_gap(charge_rise, charge_fall):
    """Relative difference of settled rise and fall charge, both taken as positive."""
    mean = (abs(charge_rise) + abs(charge_fall)) / 2
    if mean == 0:
        raise DriftError("settled charge is zero on both edges")
    return abs(abs(charge_rise) - abs(charge_fall)) / mean


def check_settled(charge_rise, charge_fall, item):
    gap = settled_gap(charge_rise, charge_fall)
    if gap > SETTLED_GAP_LIMIT:
        raise DriftError(f"{item}: settled rise and fall differ by {gap * 100:.3f}% "
                         f"(limit {SETTLED_GAP_LIMIT * 100:.1f}%)")
    return gap


def check_clamp(current, item):
    if not math.isfinite(current) or abs(current) > CLAMP_CURRENT_LIMIT:
        raise DriftError(f"{item}: clamp carries {current * 1e9:.4g} nA at the end of the run "
                         f"(limit {CLAMP_CURRENT_LIMIT * 1e9:.0f} nA)")
    return current


def worst_state(values):
    """The largest value of a {state: value} mapping; ties go to the first state in sorted order."""
    if not values:
        raise DriftError("no sensitizing state was measured")
    best = None
    for state in sorted(values):
        value = values[state]
        if not math.isfinite(value):
            raise DriftError(f"state {state}: value is not finite")
        if best is None or value > values[best]:
            best = state
    return best, values[best]


# Deck

class Deck:
    """One deck for every arc of a cell.

    Each arc gets three DUTs with their own input source: d (free output) gives the total
    capacitance, s and m (first-stage outputs clamped) give the static part of the rise
    and of the fall. A clamp holds its pre-edge level, so the m DUT runs the mirrored
    sequence (starting low, measured fall then rise) with its clamps at the levels of the
    pin high. Both static DUTs thus end the run in the input state their clamps were set
    for, and a clamp that still carries current there is fighting a driven node.
    """

    def __init__(self, setup, arcs, run_dir, preconditioned=True):
        self.setup = setup
        self.arcs = arcs
        self.run_dir = Path(run_dir)
        self.preconditioned = preconditioned
        self.instances = []
        self.clamps = []
        self.shifts = []
        self.includes = {Path(setup.netlist).resolve()}
        self.expected = []
        self.clamp_average = min(CLAMP_AVERAGE, (setup.hold + setup.settle) / 4)
        self._build()

    def _net(self, dut, port):
        return self.setup.net(dut, port)

    def _source(self, dut, start_high=True, shift=False):
        """Input waveform: five alternating edges, the last two measured.

        Without preconditioning the pin holds its pre-pair level until the measured pair.
        Each edge and the guard time after it carry extra collinear points. They are
        breakpoints, so the time step stays near ramp/EDGE_POINTS where the charge moves
        while the rest of the run goes at the maximum step. A fixed fine step costs minutes,
        and a coarse one integrates fast edges badly, which the settled-charge rule rejects.
        """
        high, low = "vdd", "0"
        edges = []
        level = high if start_high else low
        for k in range(5):
            other = low if level == high else high
            edges.append((k, level, other))
            level = other
        if not self.preconditioned:
            edges = edges[3:]
        points = [f"0 {{{edges[0][1]}}}"]
        for k, begin, end in edges:
            points.append(f"{{t{k}}} {{{begin}}}")
            for step in range(1, EDGE_POINTS):
                points.append(f"{{t{k}+ramp*{step}/{EDGE_POINTS}}} {{{begin}+({end}-{begin})*{step}/{EDGE_POINTS}}}")
            for step in range(GUARD_POINTS + 1):
                points.append(f"{{t{k}+ramp+guard*{step}/{GUARD_POINTS}}} {{{end}}}")

        # The settled charge is read at the end of the last settle time, so it is a time point
        points.append(f"{{t4+ramp+settle}} {{{edges[-1][2]}}}")
        # A static DUT's input passes a DC source that moves it to the pre-pair level for the op
        # that finds its clamp levels, and is set to zero before the transient
        ramp_net = f"pw_{dut}" if shift else f"in_{dut}"
        source = f"vin_{dut} {ramp_net} 0 pwl(\n+ " + "\n+ ".join(points) + ")"
        if shift:
            source += f"\nvsh_{dut} in_{dut} {ramp_net} dc 0"

        # The source's charge is integrated in the circuit, with the run's own method. ngspice's
        # meas integ switches to Simpson's rules where steps happen to be equal, which misreads
        # the sample at the start of an edge by up to 0.5%.
        # The integrator starts at zero whatever DC current the pin carries (an output leaks)
        return "\n".join([source, f"fq_{dut} 0 q_{dut} vin_{dut} 1", f"cq_{dut} q_{dut} 0 1",
                          f"rq_{dut} q_{dut} 0 1e15", f".ic v(q_{dut})=0"])

    def _instance(self, dut, arc, subckt, pin_net, extra_nets=()):
        nets = self.setup.port_nets(dut, arc.pin, pin_net, arc.state, extra_nets)
        lines = [f"x{dut} {' '.join(nets)} {subckt}"]
        for port in self.setup.outputs:
            if port != arc.pin:
                lines.append(f"cl_{dut}_{port.lower()} {self._net(dut, port)} 0 {spice.number(self.setup.load)}")
        return lines

    def _edges(self, start_high):
        """(edge index, level after the edge) of the edges a source makes."""
        edges = [(k, (k % 2 == 1) == start_high) for k in range(5)]
        return edges[3:] if not self.preconditioned else edges

    def _precharge(self, dut, arc, start_high=True):
        """Switches that hold a floating output at its rail before each edge that enables the driver.

        Each switch closes a quarter of the settle time after the edge before and opens a
        quarter of the settle time ahead of the enable edge, so the output starts the enable
        edge at the rail opposite to the one it is driven to, as in an enable arc.
        """
        windows = []
        previous = None
        for k, level in self._edges(start_high):
            if level == bool(arc.enable):
                begin = "0" if previous is None else f"{{t{previous}+ramp+settle/4}}"
                windows.append((begin, f"{{t{k}-settle/4}}" if k else "{t0/2}"))
            previous = k
        if not windows:
            return []
        points = []
        for begin, end in windows:
            if begin == "0":
                points += ["0 1"]
            else:
                points += [f"{begin} 0", f"{begin[:-1]}+1e-12}} 1"]
            points += [f"{end[:-1]}-1e-12}} 1", f"{end} 0"]
        if not points[0].startswith("0 "):
            points.insert(0, "0 0")
        lines = [f"vpc_{dut} pc_{dut} 0 pwl({' '.join(points)})"]
        for k, (node, rail) in enumerate(sorted(arc.precharge.items())):
            if node not in self.setup.subckt.ports:
                raise DriftError(f"{self.setup.cell} {arc.pin}: precharge node {node} is not a port")
            lines += [f"vrail_{dut}_{k} rail_{dut}_{k} 0 {'{vdd}' if rail else '0'}",
                      f"spc_{dut}_{k} {self._net(dut, node)} rail_{dut}_{k} pc_{dut} 0 precharge"]
        return lines

    def _derived(self, arc):
        """Subcircuit name and the clamp nodes that it adds as ports."""
        name, internal, path = self.setup.exposed(f"clamp_{arc.pin}", arc.clamp)
        if path is not None:
            self.includes.add(path.resolve())
        return name, internal

    def _clamped(self, index, arc, dut, start_high, name, internal):
        """A static DUT and its clamps.

        Each clamp is a DC source behind a resistor. For the op that finds the clamp levels the
        resistor is open (1e15 ohm) and the input is shifted to its level before the measured
        pair, so the DUT itself gives the levels. Before the transient the resistor closes to
        1 mohm and the shift goes to zero.
        """
        dut_nets = [f"{dut}_n{k}" for k in range(len(internal))]
        edges = self._edges(start_high)
        start, pre_pair = not edges[0][1], not edges[-2][1]
        self.instances.append(self._source(dut, start_high, shift=True))
        self.instances += self._instance(dut, arc, name, f"in_{dut}", dut_nets)
        self.shifts.append((dut, (int(pre_pair) - int(start)) * self.setup.vdd))
        for k, node in enumerate(arc.clamp):
            dut_net = dut_nets[internal.index(node)] if node in internal else self._net(dut, node)
            level = f"cl_{dut}_{k}"

            # An output that floats before the measured edge holds the rail it is precharged to
            if node in arc.precharge and arc.enable is not None and int(pre_pair) != arc.enable:
                value = self.setup.vdd if arc.precharge[node] else 0.0
            else:
                value = None
            clamp = f"vcl_{dut}_{k}"
            self.instances += [f"{clamp} {level} 0 dc 0", f"rcs_{dut}_{k} {dut_net} {level} 1e15"]

            # Trap rings from step to step on a voltage source's current once the step has grown
            # (about 6 nA either way on sdfxtp_1 CLK at ss), so the current is read as the mean
            # of its in-circuit integral over the end of the run. The integral runs only while
            # clamp_window is high. Integrated from the start, it holds the clamp's edge charge
            # (about 1 pC), and the seven digits that meas prints leave steps of 0.05 nA.
            charge = f"qcl_{dut}_{k}"
            self.instances += [f"bcl_{dut}_{k} 0 {charge} i = v(clamp_window) * i({clamp})",
                               f"ccl_{dut}_{k} {charge} 0 1", f"rcl_{dut}_{k} {charge} 0 1e15",
                               f".ic v({charge})=0"]
            self.clamps.append((index, dut, k, node, clamp, dut_net if value is None else value))

    def _build(self):
        for index, arc in enumerate(self.arcs):
            for node in arc.clamp:
                if node in self.setup.supplies:
                    raise DriftError(f"{self.setup.cell} {arc.pin}: clamp node {node} is a supply")
            self.instances.append(f"* {arc.pin} state {arc.state_name}")
            self.instances.append(self._source(f"d{index}"))
            self.instances += self._instance(f"d{index}", arc, self.setup.subckt.name, f"in_d{index}")
            if arc.precharge:
                self.instances += self._precharge(f"d{index}", arc)
            if arc.clamp:
                name, internal = self._derived(arc)
                self._clamped(index, arc, f"s{index}", True, name, internal)
                self._clamped(index, arc, f"m{index}", False, name, internal)
            self.instances.append("")

        # Gate of the clamp current integrals, high from just before the averaging window
        if self.clamps:
            hold = spice.number(max(self.setup.hold, 2 * END_MARGIN) - END_MARGIN - self.clamp_average)
            start = f"{{t4+ramp+settle+{hold}}}"
            self.instances.append(f"vclamp_window clamp_window 0 pwl(0 0 {start[:-1]}-1p}} 0 {start} 1)")

    def control(self):
        setup = self.setup
        lines = []
        self.expected = []
        for point, slew in enumerate(setup.slews):
            ramp = setup.ramp(slew)
            times = edge_times(setup.tstart, ramp, setup.settle)
            settled = times[4] + ramp + setup.settle
            stop = settled + max(setup.hold, 2 * END_MARGIN)
            step = setup.max_step
            lines += [f"* point {point}: slew {slew:.6g} s, ramp {ramp:.6g} s",
                      f"alterparam ramp={spice.number(ramp)}", "reset"]
            lines += [f"alter vsh_{dut} dc = {spice.number(shift)}" for dut, shift in self.shifts if shift]
            lines.append("op")
            for index, dut, k, node, clamp, level in self.clamps:
                name = f"p{point}_lev_{dut}_{k}"
                source = f"v({level})" if isinstance(level, str) else spice.number(level)
                lines += [f"let {name} = {source}", f"print {name}", f"alter {clamp} dc = $&{name}",
                          f"alter rcs_{dut}_{k} = 1e-3"]
                self.expected.append(name)
            lines += [f"alter vsh_{dut} dc = 0" for dut, shift in self.shifts if shift]
            lines.append(f"tran {spice.number(step)} {spice.number(stop)} 0 {spice.number(step)}")

            # charge at the start of the measured pair, at each window's end, between the edges
            # and at the end of the settle time; d and s rise first, m falls first
            ends = {"r": ramp * setup.window_fraction("rise"), "f": ramp * setup.window_fraction("fall")}
            for index, arc in enumerate(self.arcs):
                duts = ((f"d{index}", "r", "f"), (f"s{index}", "r", "f"), (f"m{index}", "f", "r"))
                for dut, first, second in duts if arc.clamp else duts[:1]:
                    moments = {"a": times[3], f"w{first}": times[3] + ends[first], "b": times[4],
                               f"w{second}": times[4] + ends[second], "c": settled}
                    for tag, moment in moments.items():
                        name = f"p{point}_{dut}_{tag}"
                        lines.append(f"meas tran {name} find v(q_{dut}) at={spice.number(moment)}")
                        self.expected.append(name)
            end = stop - END_MARGIN
            for index, dut, k, node, clamp, level_net in self.clamps:
                for tag, moment in (("a", end - self.clamp_average), ("b", end)):
                    name = f"p{point}_qcl_{dut}_{k}_{tag}"
                    lines.append(f"meas tran {name} find v(qcl_{dut}_{k}) at={spice.number(moment)}")
                    self.expected.append(name)
        return "\n".join(lines)

    def text(self, template, title=None, instances=None, control=None):
        setup = self.setup
        includes = "\n".join(f'.include "{path}"' for path in sorted(self.includes))
        return spice.render(template, {
            "title": title or f"{setup.cell} ({setup.method})",
            "models": setup.models,
            "includes": includes,
            "temp": setup.temp,
            "method": setup.method,
            "options": setup.options,
            "vdd": spice.number(setup.vdd),
            "ramp": spice.number(setup.ramp(setup.slews[setup.reference])),
            "settle": spice.number(setup.settle),
            "tstart": spice.number(setup.tstart),
            "instances": "\n".join(self.instances if instances is None else instances),
            "control": self.control() if control is None else control,
        })


def template_path():
    return spice.repo_root() / "decks" / "pincap.sp"


def measure(setup, arcs, run_dir, preconditioned=True, check=True):
    """Run one ngspice process over every arc and slew; returns result records and run facts."""
    deck = Deck(setup, arcs, run_dir, preconditioned)
    text = deck.text(template_path())
    output = spice.run(text, run_dir, name="pincap")
    values = spice.parse_values(output, deck.expected, source=str(output.log))

    records = []
    failures = []
    for point, slew in enumerate(setup.slews):
        for index, arc in enumerate(arcs):
            item = f"{setup.cell} {arc.pin} state {arc.state_name} slew {slew * 1e9:.4g} ns"
            record = {"pin": arc.pin, "state": arc.state_name, "slew": slew, "point": point}
            measured = {}
            for dut in (f"d{index}", f"s{index}", f"m{index}") if arc.clamp else (f"d{index}",):
                charge = {tag: values[f"p{point}_{dut}_{tag}"] for tag in ("a", "wr", "b", "wf", "c")}
                first, second = ("r", "f") if dut[0] in "ds" else ("f", "r")
                window = {first: charge[f"w{first}"] - charge["a"], second: charge[f"w{second}"] - charge["b"]}
                settled = {first: charge["b"] - charge["a"], second: charge["c"] - charge["b"]}
                for edge, tag, sign in (("rise", "r", -1.0), ("fall", "f", 1.0)):
                    swing = setup.vdd * setup.window_fraction(edge)
                    measured[dut, edge] = sign * window[tag] / swing
                    measured[dut, "settled", edge] = sign * settled[tag] / setup.vdd
                gap = settled_gap(measured[dut, "settled", "rise"], measured[dut, "settled", "fall"])
                record[f"{dut[0]}_settled_gap"] = gap
                try:
                    check_settled(measured[dut, "settled", "rise"], measured[dut, "settled", "fall"],
                                  f"{item} {dut[0]}")
                except DriftError as error:
                    failures.append(str(error))

            for edge in ("rise", "fall"):
                record[f"total_{edge}"] = measured[f"d{index}", edge]
                record[f"total_settled_{edge}"] = measured[f"d{index}", "settled", edge]
            # A pin with no first-stage output (a three-state output) has no static run, so it has
            # no static or Miller part
            if arc.clamp:
                record["static_rise"] = measured[f"s{index}", "rise"]
                record["static_fall"] = measured[f"m{index}", "fall"]
                for edge in ("rise", "fall"):
                    record[f"miller_{edge}"] = record[f"total_{edge}"] - record[f"static_{edge}"]

            record["clamp"] = {}
            for clamp_index, dut, k, node, clamp, level_net in deck.clamps:
                if clamp_index != index:
                    continue
                edge = "rise" if dut.startswith("s") else "fall"
                charge = [values[f"p{point}_qcl_{dut}_{k}_{tag}"] for tag in ("a", "b")]
                current = (charge[1] - charge[0]) / deck.clamp_average
                record["clamp"][node, edge] = (values[f"p{point}_lev_{dut}_{k}"], current)
                try:
                    check_clamp(current, f"{item} clamp {node} ({edge})")
                except DriftError as error:
                    failures.append(str(error))
            records.append(record)

    if check and failures:
        raise DriftError("; ".join(failures))
    return records, {"transients": len(setup.slews), "seconds": output.seconds, "log": output.log}


def liberty_values(records, reference):
    """Rise and fall capacitance of each pin: the largest over sensitizing states at the reference slew."""
    pins = {}
    for record in records:
        if record["point"] != reference:
            continue
        for edge in ("rise", "fall"):
            pins.setdefault(record["pin"], {}).setdefault(edge, {})[record["state"]] = record[f"total_{edge}"]
    if not pins:
        raise DriftError(f"no record at the reference point {reference}")
    result = {}
    for pin, edges in pins.items():
        result[pin] = {edge: worst_state(states) for edge, states in edges.items()}
    return result


# Cells of the kit

FIELDS = ("cell", "pin", "quantity", "edge", "conditions", "value", "unit")


def reference_point(index):
    """Middle point of the kit's input-transition index; used for the Liberty value."""
    if not index:
        raise DriftError("kit transition index is empty")
    return (len(index) - 1) // 2


def slew_points(index):
    """Smallest, middle and largest input transition of the kit's index, in seconds."""
    middle = reference_point(index)
    return [index[0] * 1e-9, index[middle] * 1e-9, index[-1] * 1e-9], 1


def cell_setup(kit, cell, corner_name, method, extracted, derived_dir, options=""):
    cell_view = cells.setup(kit, cell, corner_name, method, extracted, derived_dir, options)
    inputs, _, _ = cell_view.function
    output = cell_view.outputs[0]

    slews, reference = slew_points(cell_view.kit_cell["transition_index"])
    loads = cell_view.kit_cell["load_index"]
    if not loads:
        raise DriftError(f"{cell}: kit load index is empty")
    load = loads[(len(loads) - 1) // 2] * 1e-12
    fields = {item.name: getattr(cell_view, item.name) for item in dataclasses.fields(cells.Cell)}
    setup = Setup(**fields, slews=slews, reference=reference, load=load)

    arcs = []
    enables = setup.enables()
    for pin in logic.measured_pins(cell):
        clamp = setup.first_stage(pin) if pin in inputs else []
        for state in setup.states(pin):
            arc = Arc(pin, dict(state), list(clamp))
            if pin in enables:
                arc.enable = setup.enable_level(pin, state)
                arc.precharge = {output: 1 - setup.driven_level(state | {pin: arc.enable})}
            for level in (0, 1) if clamp else ():
                floating = set(setup.floating(state | {pin: level}))
                loose = [node for node in clamp if node in floating and node not in arc.precharge]
                if loose:
                    raise DriftError(f"{cell} {pin} state {arc.state_name}: clamp node {', '.join(loose)} "
                                     f"has no DC path to a rail with {pin}={level}")
            arcs.append(arc)
    return setup, arcs


def conditions(record, setup):
    return f"state={record['state']};slew_ns={record['slew'] * 1e9:.6g};load_pf={setup.load * 1e12:.6g}"


def result_rows(setup, records):
    rows = []

    def add(pin, quantity, edge, where, value, unit):
        rows.append({"cell": setup.cell, "pin": pin, "quantity": quantity, "edge": edge,
                     "conditions": where, "value": f"{value:.6g}", "unit": unit})

    for record in records:
        where = conditions(record, setup)
        static_run = "static_rise" in record
        for quantity in ("total", "static", "miller") if static_run else ("total",):
            for edge in ("rise", "fall"):
                add(record["pin"], quantity, edge, where, record[f"{quantity}_{edge}"] * 1e15, "fF")
        for edge in ("rise", "fall"):
            add(record["pin"], "settled", edge, where, record[f"total_settled_{edge}"] * 1e15, "fF")
        add(record["pin"], "settled_gap", "-", where, record["d_settled_gap"] * 100, "%")
        for dut, edge in (("s", "rise"), ("m", "fall")) if static_run else ():
            add(record["pin"], "static_settled_gap", edge, where, record[f"{dut}_settled_gap"] * 100, "%")
        for (node, edge), (level, current) in sorted(record["clamp"].items()):
            add(record["pin"], "clamp_level", edge, f"{where};node={node}", level, "V")
            add(record["pin"], "clamp_current", edge, f"{where};node={node}", current * 1e9, "nA")

    for pin, edges in sorted(liberty_values(records, setup.reference).items()):
        for edge in ("rise", "fall"):
            state, value = edges[edge]
            slew = setup.slews[setup.reference]
            add(pin, "liberty", edge, f"state={state};slew_ns={slew * 1e9:.6g};load_pf={setup.load * 1e12:.6g}",
                value * 1e15, "fF")
    return rows


def run_cell(kit, cell, corner_name, method, extracted, derived_dir, run_dir, options=""):
    setup, arcs = cell_setup(kit, cell, corner_name, method, extracted, derived_dir, options)
    records, facts = measure(setup, arcs, run_dir)
    return result_rows(setup, records), facts


def write_csv(path, rows):
    return results.write_csv(path, FIELDS, rows)


def read_csv(path):
    return results.read_csv(path, FIELDS)


def static_by_ac(setup, arc, run_dir, points=17):
    """Static part of both edges from small-signal input capacitance at DC bias points.

    The pin is biased at `points` even steps over each window's voltage span, with the
    first-stage outputs clamped at their pin-low levels for the rise and their pin-high
    levels for the fall, as in the transient run. C(v) = -Im(I)/(2 pi f Vac) at 1 MHz is
    averaged over the span by the trapezoidal rule. Returns {"rise": F, "fall": F}.
    """
    if points < 2:
        raise DriftError(f"{setup.cell} {arc.pin}: static_by_ac needs at least 2 bias points, got {points}")
    frequency = 1e6
    deck = Deck(setup, [arc], run_dir)
    name, internal = deck._derived(arc)
    spans = {"rise": (0.0, setup.vdd * setup.window_fraction("rise")),
             "fall": (setup.vdd * (1.0 - setup.window_fraction("fall")), setup.vdd)}

    # DUTs and level finders
    instances, clamps = [], []
    for edge, pin_level in (("rise", "0"), ("fall", "vdd")):
        dut, level = f"ac_{edge}", f"level_{edge}"
        dut_nets = [f"{dut}_n{k}" for k in range(len(internal))]
        level_nets = [f"{level}_n{k}" for k in range(len(internal))]
        instances.append(f"vin_{dut} in_{dut} 0 dc 0 ac 1")
        instances += deck._instance(dut, arc, name, f"in_{dut}", dut_nets)
        instances += deck._instance(level, arc, name, pin_level, level_nets)
        for k, node in enumerate(arc.clamp):
            if node in internal:
                dut_net, level_net = dut_nets[internal.index(node)], level_nets[internal.index(node)]
            else:
                dut_net, level_net = deck._net(dut, node), deck._net(level, node)
            instances.append(f"vcl_{dut}_{k} {dut_net} 0 dc 0")
            clamps.append((dut, k, level_net))

    # Clamp levels, then one AC analysis per bias point
    lines, expected = ["op"], []
    for dut, k, level_net in clamps:
        lines += [f"let lev_{dut}_{k} = v({level_net})", f"print lev_{dut}_{k}",
                  f"alter vcl_{dut}_{k} dc = $&lev_{dut}_{k}"]
        expected.append(f"lev_{dut}_{k}")
    omega = 2 * math.pi * frequency
    for point in range(points):
        for edge, (low, high) in spans.items():
            bias = low + (high - low) * point / (points - 1)
            lines.append(f"alter vin_ac_{edge} dc = {spice.number(bias)}")
        lines.append(f"ac lin 1 {spice.number(frequency)} {spice.number(frequency)}")
        for edge in spans:
            value = f"p{point}_c_{edge}"
            lines += [f"let {value} = -imag(i(vin_ac_{edge})) / {spice.number(omega)}", f"print {value}"]
            expected.append(value)

    text = deck.text(template_path(), f"{setup.cell} {arc.pin} state {arc.state_name} small-signal ({setup.method})",
                     instances, "\n".join(lines))
    output = spice.run(text, run_dir, name="pincap_ac")
    values = spice.parse_values(output, expected, source=str(output.log))

    result = {}
    for edge in spans:
        curve = [values[f"p{point}_c_{edge}"] for point in range(points)]
        for point, value in enumerate(curve):
            if value <= 0:
                raise DriftError(f"{setup.cell} {arc.pin} state {arc.state_name} {edge}: small-signal "
                                 f"capacitance {value:.4g} F at bias point {point} is not positive")
        result[edge] = sum((left + right) / 2 for left, right in zip(curve, curve[1:])) / (points - 1)
    return result
