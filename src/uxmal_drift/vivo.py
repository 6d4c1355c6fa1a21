"""VIVO tables: the receiver output peak (ROP) that a triangle bump on a quiet input leaves."""

import bisect
import itertools
import math
from dataclasses import dataclass
from pathlib import Path

from . import DriftError, spice, waveform
from . import results as files
from .states import state_name, state_tuple
from .waveform import Response, error_ratio

SENSES = ("VL", "VH")

# Base grid: heights in parts of VDD, widths at half height, output loads
HEIGHTS = tuple(round(0.1 * step, 9) for step in range(1, 11))
WIDTHS = (100e-12, 200e-12, 400e-12)
LOADS = (2e-15, 8e-15, 25e-15)

RIP_LIMIT = 0.4
ROP_LIMIT = 0.3
CLOCK_ROP_LIMIT = 0.2
STATE_POINT = (RIP_LIMIT, 200e-12, 8e-15)

HALVINGS = 4

BUMP_START = 100e-12
PRECHARGE_LEAD = 50e-12
MAX_STEP = 10e-12
RETURN_WINDOW = 1e-9
SLOTS = 1

ABOVE = "above 1.0 VDD"
LATCHED = "latched"


def rop_limit(cell, pin):
    """ROP limit in parts of VDD: stricter on a flop's clock pin."""
    from . import logic

    flop = logic.SEQUENTIAL.get(cell)
    return CLOCK_ROP_LIMIT if flop is not None and pin == flop.clock else ROP_LIMIT


@dataclass(frozen=True)
class Point:
    """One bump: pin, sense and side state, height in parts of VDD, width at half height, load."""

    pin: str
    sense: str
    state: tuple
    height: float
    width: float
    load: float

    @property
    def state_name(self):
        return state_name(self.state)

    def label(self):
        return (f"{self.pin} {self.sense} state {self.state_name} h {self.height:.6g} VDD "
                f"w {self.width * 1e12:.6g} ps C {self.load * 1e15:.6g} fF")


def point(pin, sense, state, height, width, load):
    if sense not in SENSES:
        raise DriftError(f"{pin}: sense {sense!r} is not VL or VH")
    return Point(pin, sense, tuple(sorted(dict(state).items())), round(float(height), 9),
                 float(f"{width:.9g}"), float(f"{load:.9g}"))


# Deck

def judged_nodes(cell, pin, judged=None):
    """The nodes a pin's table is judged on: its first-stage outputs (the cell output alone
    for a single-stage pin), unless the caller names them (a circuit with no transistors)."""
    if judged is not None:
        if not judged.get(pin):
            raise DriftError(f"{cell.cell} {pin}: no judged node named")
        return list(judged[pin])
    return cell.first_stage(pin)


def precharge_rail(cell, item):
    """Rail that the output is held at before the bump, where the quiet pin keeps the driver off
    and the bump can turn it on; None where the driver is on or the cell has none."""
    if item.pin not in cell.enables():
        return None
    state = dict(item.state)
    quiet = 0 if item.sense == "VL" else 1
    enable = cell.enable_level(item.pin, state)
    if enable == quiet:
        return None
    return 1 - cell.driven_level(state | {item.pin: enable})


def share_slots(families, slots):
    """Slots of each family in proportion to its points, at least one each, so that the
    families run out of points in about the same round and few slots idle. With more
    families than slots, each family gets one."""
    if slots <= len(families):
        return {family: 1 for family in families}
    total = sum(len(items) for items in families.values())
    shares = {family: min(len(items), max(1, slots * len(items) // total)) for family, items in families.items()}
    while sum(shares.values()) > slots:
        largest = max(shares, key=lambda family: shares[family])
        shares[largest] -= 1
    while sum(shares.values()) < slots:
        rounds = {family: -(-len(families[family]) // shares[family]) for family in families
                  if shares[family] < len(families[family])}
        if not rounds:
            break
        shares[max(rounds, key=lambda family: rounds[family])] += 1
    return shares


class Deck:
    """DUT slots that each bump in turn, one transient per round.

    A slot is one DUT copy wired for a pin, sense and side state. Between rounds the bump
    source and the load are changed with alter, so that the subcircuits are expanded once per
    process. A table's points share one slot (SLOTS), so that each point has a transient and a
    time grid of its own and no other point moves it: the expansion costs about 0.75 s a copy
    of sdfxtp_1 and the analysis of a copy grows with the copies beside it, so that one slot
    is also the fastest (run 37). Rounds hold points of similar width, so that each transient
    stops soon after its widest bump has returned. A deck of several families (the state
    choice) has one slot a family.
    """

    def __init__(self, cell, points, slots=SLOTS, judged=None):
        self.cell = cell
        self.judged = judged
        self.points = list(points)
        self.instances = []
        self.includes = {Path(cell.netlist).resolve()}
        self.slot_nets = []
        self.rounds = []
        self._plan(slots)
        self._build()

    @staticmethod
    def family(item):
        return item.pin, item.sense, item.state

    def _plan(self, slots):
        families = {}
        for item in sorted(self.points, key=lambda item: (item.width, item.height, item.load)):
            families.setdefault(self.family(item), []).append(item)
        self.slots = [(family, replica) for family, count in share_slots(families, slots).items()
                      for replica in range(count)]
        queues = {family: list(items) for family, items in families.items()}
        while any(queues.values()):
            assignment = {}
            for index, (family, replica) in enumerate(self.slots):
                if queues[family]:
                    assignment[index] = queues[family].pop(0)
            self.rounds.append(assignment)

    def window_end(self, item):
        return BUMP_START + 2 * item.width + RETURN_WINDOW

    def stop(self, assignment):
        return max(self.window_end(item) for item in assignment.values()) + 4 * MAX_STEP

    def _pwl(self, item):
        vdd = self.cell.vdd
        quiet, peak = (0.0, item.height * vdd) if item.sense == "VL" else (vdd, vdd - item.height * vdd)
        times = [0.0, BUMP_START, BUMP_START + item.width, BUMP_START + 2 * item.width]
        levels = [quiet, quiet, peak, quiet]
        return " ".join(f"{spice.number(time)} {spice.number(level)}" for time, level in zip(times, levels))

    def _build(self):
        cell = self.cell
        subckts = {}
        first = self.rounds[0]
        for index, ((pin, sense, state), replica) in enumerate(self.slots):
            dut = f"s{index}"
            item = first[index]
            nodes = judged_nodes(cell, pin, self.judged)
            if pin not in subckts:
                name, internal, path = cell.exposed(f"vivo_{pin}", nodes)
                if path is not None:
                    self.includes.add(path.resolve())
                subckts[pin] = (name, internal)
            name, internal = subckts[pin]
            extra = [f"{dut}_n{k}" for k in range(len(internal))]

            label = "".join(f"{port}{level}" for port, level in state) or "-"
            self.instances.append(f"* slot {index}: {pin} {sense} state {label}")
            self.instances.append(f"vin_{dut} in_{dut} 0 pwl({self._pwl(item)})")
            nets = cell.port_nets(dut, pin, f"in_{dut}", dict(state), extra)
            self.instances.append(f"x{dut} {' '.join(nets)} {name}")
            self.instances += cell.hold_stored(dut, pin, 0 if sense == "VL" else 1, state, zip(internal, extra))
            for port in cell.outputs:
                self.instances.append(f"cl_{dut}_{port.lower()} {cell.net(dut, port)} 0 "
                                      f"{spice.number(item.load)}")

            rail = precharge_rail(cell, item)
            if rail is not None:
                (output,) = cell.outputs
                release = BUMP_START - PRECHARGE_LEAD
                self.instances += [
                    f"vpc_{dut} pc_{dut} 0 pwl(0 1 {spice.number(release - 1e-12)} 1 {spice.number(release)} 0)",
                    f"vrail_{dut} rail_{dut} 0 {'{vdd}' if rail else '0'}",
                    f"spc_{dut} {cell.net(dut, output)} rail_{dut} pc_{dut} 0 precharge"]

            self.slot_nets.append({node: extra[internal.index(node)] if node in internal else cell.net(dut, node)
                                   for node in nodes})
            self.instances.append("")

    def waveform(self, round_index, group):
        return f"vivo_{round_index}_{group}.dat"

    def control(self):
        step = spice.number(MAX_STEP)
        lines = []
        current = dict(self.rounds[0])
        for round_index, assignment in enumerate(self.rounds):
            lines.append(f"* round {round_index}")
            for index, item in assignment.items():
                if self._pwl(item) != self._pwl(current[index]):
                    lines.append(f"alter @vin_s{index}[pwl] = [ {self._pwl(item)} ]")
                if item.load != current[index].load:
                    for port in self.cell.outputs:
                        lines.append(f"alter cl_s{index}_{port.lower()} = {spice.number(item.load)}")
                current[index] = item
            lines.append(f"tran {step} {spice.number(self.stop(assignment))} 0 {step}")
            nets = [net for index in assignment for net in self.slot_nets[index].values()]
            for group, vectors in enumerate(waveform.groups([f"v({net})" for net in nets])):
                lines.append(f"wrdata {self.waveform(round_index, group)} {' '.join(vectors)}")
            lines.append("destroy all")
        return "\n".join(lines)

    def text(self, template=None, title=None):
        cell = self.cell
        title = title or (f"{cell.cell} ({cell.method}), {len(self.points)} points in {len(self.slots)} slots and "
                          f"{len(self.rounds)} rounds")
        return cell.deck(template or template_path(), title, self.includes, self.instances, self.control(),
                         start=spice.number(BUMP_START))


def template_path():
    return spice.repo_root() / "decks" / "vivo.sp"


def run_points(cell, points, run_dir, name="vivo", slots=None, judged=None):
    """Simulate every point in one ngspice process.

    Returns {point: Response}, {point: error text} for points whose waveform could not be
    read, and the run facts. A failed simulation raises. Each waveform file is read and then
    removed, so that a run folder keeps its deck and log.
    """
    points = list(dict.fromkeys(points))
    if not points:
        raise DriftError(f"{cell.cell}: no VIVO point to run")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for stale in run_dir.glob("vivo_*.dat"):
        stale.unlink()
    deck = Deck(cell, points, slots or SLOTS, judged)
    results, errors = {}, {}
    try:
        output = spice.run(deck.text(), run_dir, name=name)
        for round_index, assignment in enumerate(deck.rounds):
            nets = [net for index in assignment for net in deck.slot_nets[index].values()]
            columns = {}
            for group in range(waveform.group_count(len(nets))):
                columns.update(waveform.read_wrdata(run_dir / deck.waveform(round_index, group)))
            times = columns["time"]
            for index, item in assignment.items():
                try:
                    responses = []
                    for node, net in deck.slot_nets[index].items():
                        if net.lower() not in columns:
                            raise DriftError(f"node {node} ({net}) was not written (log {output.log})")
                        responses.append(waveform.response(node, times, columns[net.lower()], BUMP_START,
                                                  deck.window_end(item)))
                    results[item] = waveform.worst_response(responses)
                except DriftError as error:
                    errors[item] = f"{cell.cell} {item.label()}: {error}"
    finally:
        for stale in run_dir.glob("vivo_*.dat"):
            stale.unlink()
    return results, errors, {"points": len(points), "transients": len(deck.rounds), "seconds": output.seconds,
                             "log": output.log}


# Tables

def interpolate(axes, value, target):
    """Multilinear interpolation on a tensor grid.

    axes holds the ascending grid values of each axis, value(grid point) gives the table
    entry, and target the point. A target outside an axis is an error, never extrapolated.
    """
    if len(axes) != len(target):
        raise DriftError(f"{len(target)} coordinates for a table of {len(axes)} axes")
    brackets = []
    for number, (axis, coordinate) in enumerate(zip(axes, target)):
        if len(axis) < 2 or any(low >= high for low, high in zip(axis, axis[1:])):
            raise DriftError(f"axis {number} is not ascending with two or more values: {axis}")
        if not axis[0] <= coordinate <= axis[-1]:
            raise DriftError(f"axis {number}: {coordinate:.6g} lies outside {axis[0]:.6g} to {axis[-1]:.6g}")
        upper = min(max(bisect.bisect_right(axis, coordinate), 1), len(axis) - 1)
        low, high = axis[upper - 1], axis[upper]
        brackets.append(((low, 1 - (coordinate - low) / (high - low)), (high, (coordinate - low) / (high - low))))

    total = 0.0
    for corner in _corners(brackets):
        weight = math.prod(share for _, share in corner)
        if weight:
            total += weight * value(tuple(grid for grid, _ in corner))
    return total


def _corners(brackets):
    if not brackets:
        yield ()
        return
    for rest in _corners(brackets[1:]):
        for end in brackets[0]:
            yield (end,) + rest


@dataclass
class Table:
    """One pin and sense at one corner: ROP over height (parts of VDD), width and load."""

    cell: str
    pin: str
    sense: str
    state: tuple
    heights: list
    widths: list
    loads: list
    results: dict

    @property
    def axes(self):
        return [self.heights, self.widths, self.loads]

    @property
    def label(self):
        return f"{self.cell} {self.pin} {self.sense}"

    def points(self):
        return [point(self.pin, self.sense, self.state, height, width, load)
                for height in self.heights for width in self.widths for load in self.loads]

    def at(self, grid):
        item = point(self.pin, self.sense, self.state, *grid)
        if item not in self.results:
            raise DriftError(f"{self.label}: no result at {item.label()}")
        return self.results[item]

    def rop(self, height, width, load):
        return interpolate(self.axes, lambda grid: self.at(grid).rop, (height, width, load))


def choose_state(rops):
    """The state with the largest ROP from {state: ROP}; ties go to the first state in sorted order."""
    if not rops:
        raise DriftError("no sensitizing state was run")
    best = None
    for state in sorted(rops):
        if not math.isfinite(rops[state]):
            raise DriftError(f"state {state}: ROP is not finite")
        if best is None or rops[state] > rops[best]:
            best = state
    return best


# Judgement

def noise_immunity(heights, rops, limit):
    """The greatest height whose ROP stays at or below `limit`, with heights and limit alike in
    parts of VDD or volts.

    Returns ABOVE where the column never exceeds the limit, and the state "below H" where the
    lowest height does already. The crossing is found by linear interpolation inside the first
    interval that crosses, never extrapolated.
    """
    if len(heights) != len(rops) or len(heights) < 2:
        raise DriftError(f"noise immunity needs two or more heights with a ROP each, got {len(heights)} "
                         f"and {len(rops)}")
    if any(low >= high for low, high in zip(heights, heights[1:])):
        raise DriftError(f"heights are not ascending: {heights}")
    if rops[0] > limit:
        return f"below {heights[0]:.6g}"
    for (low, high), (rop_low, rop_high) in zip(zip(heights, heights[1:]), zip(rops, rops[1:])):
        if rop_high > limit:
            return low + (limit - rop_low) * (high - low) / (rop_high - rop_low)
    return ABOVE


@dataclass
class Verdict:
    limit: float
    rop_at_rip_limit: dict
    immunity: dict
    latched: list

    @property
    def over(self):
        return {key: value for key, value in self.rop_at_rip_limit.items() if value > self.limit}

    @property
    def passed(self):
        return not self.over and not self.latched


def judge(table, vdd):
    """rop_at_rip_limit and noise immunity of each width and load column, in volts."""
    limit = rop_limit(table.cell, table.pin) * vdd
    if RIP_LIMIT not in table.heights:
        raise DriftError(f"{table.label}: the height axis has no point at {RIP_LIMIT} VDD")
    at_limit, immunity = {}, {}
    for width in table.widths:
        for load in table.loads:
            column = [table.at((height, width, load)).rop for height in table.heights]
            at_limit[width, load] = table.at((RIP_LIMIT, width, load)).rop
            found = noise_immunity([height * vdd for height in table.heights], column, limit)
            if isinstance(found, str) and found.startswith("below"):
                found = f"below {table.heights[0]:.6g} VDD"
            immunity[width, load] = found
    latched = [item for item, result in table.results.items() if result.latched]
    return Verdict(limit, at_limit, immunity, sorted(latched, key=lambda item: (item.height, item.width, item.load)))


# State choice and tables of a cell

def state_points(cell):
    """The state-choice point of every input pin, sense and sensitizing state."""
    inputs = cell.function.inputs
    return [point(pin, sense, state, *STATE_POINT)
            for pin in inputs for sense in SENSES for state in cell.sensitizing(pin)]


def choose_states(cell, results):
    """{(pin, sense): state} with the largest ROP at the state point, and the ROP of every state."""
    rops = {}
    for item, result in results.items():
        rops.setdefault((item.pin, item.sense), {})[item.state] = result.rop
    return {key: choose_state(states) for key, states in rops.items()}, rops


class Runner:
    """Runs points of one cell in its run folder, numbering the processes, and keeps the results."""

    def __init__(self, cell, run_dir, judged=None):
        self.cell = cell
        self.judged = judged
        self.run_dir = Path(run_dir)
        self.cache = {}
        self.errors = {}
        self.transients = 0
        self.points = 0
        self.seconds = 0.0
        self.processes = 0

    def __call__(self, points, name="vivo"):
        missing = [item for item in dict.fromkeys(points) if item not in self.cache and item not in self.errors]
        if missing:
            results, errors, facts = run_points(self.cell, missing, self.run_dir, f"{name}_{self.processes}",
                                                judged=self.judged)
            self.processes += 1
            self.cache.update(results)
            self.errors.update(errors)
            self.transients += facts["transients"]
            self.points += facts["points"]
            self.seconds += facts["seconds"]
        return {item: self.cache[item] for item in points if item in self.cache}

    def facts(self):
        return {"points": self.points, "transients": self.transients, "processes": self.processes,
                "seconds": self.seconds}


class TableRunner(Runner):
    """A Runner for the points of one table, whose processes are named after it."""

    def __init__(self, cell, run_dir, key, judged=None):
        super().__init__(cell, run_dir, judged)
        self.name = f"vivo_{key[0]}_{key[1]}"

    def __call__(self, points, name=None):
        return super().__call__(points, self.name)


def total_facts(runners):
    facts = [runner.facts() for runner in runners]
    return {name: sum(item[name] for item in facts) for name in ("points", "transients", "processes", "seconds")}


def grid_key(value):
    """A grid coordinate rounded to 9 significant figures, so that a midpoint, or a value read back
    from text, finds the same entry as the coordinate it stands for."""
    return float(f"{value:.9g}")


def refine(runner, tables, halvings=HALVINGS):
    """Refine each table's axes by midpoints until a direct run at every interval's midpoint
    and at the centre of every grid cell agrees with interpolation, or the interval has been
    halved `halvings` times.

    tables maps (pin, sense) to a Table with base axes and no results. The midpoint of an
    interval is checked at every grid value of the other two axes, and the centres as in
    centre_misses. Returns, for each table, the worst ratio of the last pass.
    """
    depth = {key: [{(low, high): 0 for low, high in zip(axis, axis[1:])} for axis in table.axes]
             for key, table in tables.items()}
    while True:
        checks, needed = [], []
        for key, table in tables.items():
            # the centres run with the grid, so that only the face centres of a miss take a process of their own
            needed += table.points() + [point(table.pin, table.sense, table.state, *[grid_key((low + high) / 2)
                                                                                       for low, high in cell])
                                        for cell in _cells(table)]
            for number, axis in enumerate(table.axes):
                others = [other for position, other in enumerate(table.axes) if position != number]
                for low, high in zip(axis, axis[1:]):
                    middle = grid_key((low + high) / 2)
                    for first in others[0]:
                        for second in others[1]:
                            coordinates = [first, second]
                            coordinates.insert(number, middle)
                            ends = []
                            for end in (low, high):
                                grid = [first, second]
                                grid.insert(number, end)
                                ends.append(point(table.pin, table.sense, table.state, *grid))
                            check = point(table.pin, table.sense, table.state, *coordinates)
                            checks.append((key, number, (low, high), check, ends))
                            needed.append(check)
        found = runner(needed)
        failed = [item for item in needed if item not in found]
        if failed:
            raise DriftError(runner.errors.get(failed[0], f"{failed[0].label()}: no result"))

        worst = {key: 0.0 for key in tables}
        misses = {}
        for key, number, interval, check, ends in checks:
            ratio = error_ratio(found[check].rop, (found[ends[0]].rop + found[ends[1]].rop) / 2)
            worst[key] = max(worst[key], ratio)
            if ratio > 1:
                misses.setdefault((key, number), set()).add(interval)
        for key, table in tables.items():
            ratio, split = centre_misses(runner, table, found)
            worst[key] = max(worst[key], ratio)
            for number, interval in split:
                misses.setdefault((key, number), set()).add(interval)

        inserted = False
        for (key, number), intervals in misses.items():
            table = tables[key]
            axis = list(table.axes[number])
            for low, high in sorted(intervals):
                level = depth[key][number][low, high]
                if level >= halvings:
                    continue
                middle = grid_key((low + high) / 2)
                axis.append(middle)
                del depth[key][number][low, high]
                depth[key][number][low, middle] = depth[key][number][middle, high] = level + 1
                inserted = True
            axis.sort()
            if number == 0:
                table.heights = axis
            elif number == 1:
                table.widths = axis
            else:
                table.loads = axis
        if not inserted:
            for key, table in tables.items():
                table.results = {item: found[item] for item in table.points()}
            return worst


def refine_table(runner, key, table, halvings=HALVINGS):
    """refine() of one table; a table that still misses after `halvings` is refined again
    from its base axes with one halving more, on its own, before it is left out. The runner
    keeps the points of the first try."""
    base = [list(axis) for axis in table.axes]
    worst = refine(runner, {key: table}, halvings)[key]
    if worst > 1:
        table.heights, table.widths, table.loads = base
        worst = refine(runner, {key: table}, halvings + 1)[key]
    return worst


def _cells(table):
    """The grid cells of a table as ((low, high) of each axis)."""
    intervals = [list(zip(axis, axis[1:])) for axis in table.axes]
    return [(first, second, third) for first in intervals[0] for second in intervals[1] for third in intervals[2]]


def centre_misses(runner, table, found):
    """The worst centre ratio of a table and the (axis, interval) pairs to split.

    The centre of every grid cell, where all three coordinates lie between grid values, is run
    against the mean of the cell's eight corners (found holds them). Where a centre misses, the
    cell's six face centres are run, and each axis along which the line of three, face centre,
    centre and face centre, misses at the centre is split. Where no line misses alone, the
    miss comes from the axes together and all three are split.
    """
    def at(coordinates):
        return point(table.pin, table.sense, table.state, *coordinates)

    centres = {}
    for cell in _cells(table):
        centres[cell] = at([grid_key((low + high) / 2) for low, high in cell])
    ran = runner(list(centres.values()))
    worst, missed = 0.0, []
    for cell, centre in centres.items():
        if centre not in ran:
            raise DriftError(runner.errors.get(centre, f"{centre.label()}: no result"))
        corners = [found[at(corner)].rop for corner in itertools.product(*cell)]
        ratio = error_ratio(ran[centre].rop, sum(corners) / 8)
        worst = max(worst, ratio)
        if ratio > 1:
            missed.append(cell)
    if not missed:
        return worst, []

    faces = {}
    for cell in missed:
        middle = [grid_key((low + high) / 2) for low, high in cell]
        for number, interval in enumerate(cell):
            for end in interval:
                faces[cell, number, end] = at(middle[:number] + [end] + middle[number + 1:])
    ran_faces = runner(list(faces.values()))
    split = set()
    for cell in missed:
        lines = []
        for number, (low, high) in enumerate(cell):
            ends = [faces[cell, number, end] for end in (low, high)]
            for item in ends:
                if item not in ran_faces:
                    raise DriftError(runner.errors.get(item, f"{item.label()}: no result"))
            mean = (ran_faces[ends[0]].rop + ran_faces[ends[1]].rop) / 2
            if error_ratio(ran[centres[cell]].rop, mean) > 1:
                lines.append(number)
        for number in lines or range(3):
            split.add((number, cell[number]))
    return worst, sorted(split)


# Committed grids

GRID_FIELDS = ("corner", "cell", "pin", "sense", "state", "heights_vdd", "widths_ps", "loads_ff",
               "points_run", "worst_ratio", "status")
GRID_HEADER = ("# Generated by make grids (uxmal-drift grids): VIVO axes refined at edge midpoints and cell centres against "
               "direct runs. Do not edit.")


def _axis_text(values, scale):
    return " ".join(f"{value * scale:.9g}" for value in values)


def _axis_values(text, scale, item, name, base):
    try:
        values = [grid_key(float(word) / scale) for word in text.split()]
    except ValueError:
        raise DriftError(f"{item}: {name} {text!r} is not a list of numbers") from None
    if len(values) < 2 or any(low >= high for low, high in zip(values, values[1:])):
        raise DriftError(f"{item}: {name} {text!r} is not ascending with two or more values")
    missing = [value for value in base if grid_key(value) not in values]
    if missing:
        raise DriftError(f"{item}: {name} lacks the base grid value {missing[0] * scale:.6g}")
    return values


def write_grids(path, rows):
    rows = sorted(rows, key=lambda row: (row["corner"], row["cell"], row["pin"], row["sense"]))
    return files.write_csv(path, GRID_FIELDS, rows, GRID_HEADER)


def read_grids(path):
    """{(corner, cell, pin, sense): grid row} with axes in parts of VDD, seconds and farads."""
    import csv

    path = Path(path)
    if not path.is_file():
        raise DriftError(f"grid file not found: {path}")
    with path.open(newline="") as handle:
        first = handle.readline()
        if not first.startswith("#"):
            raise DriftError(f"{path}: first line is not the generator's comment")
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != GRID_FIELDS:
            raise DriftError(f"{path}: header is not {','.join(GRID_FIELDS)}")
        grids = {}
        for line, row in enumerate(reader, start=3):
            item = f"{path} line {line}"
            if None in row or any(row[name] in (None, "") for name in GRID_FIELDS):
                raise DriftError(f"{item}: missing field")
            if row["sense"] not in SENSES:
                raise DriftError(f"{item}: sense {row['sense']!r} is not VL or VH")
            if row["status"] not in ("fits", "misses"):
                raise DriftError(f"{item}: status {row['status']!r} is not fits or misses")
            try:
                ratio = float(row["worst_ratio"])
                count = int(row["points_run"])
            except ValueError:
                raise DriftError(f"{item}: worst_ratio or points_run is not a number") from None
            if not math.isfinite(ratio) or (row["status"] == "fits") != (ratio <= 1):
                raise DriftError(f"{item}: status {row['status']} does not follow worst_ratio {ratio:.4g}")
            key = (row["corner"], row["cell"], row["pin"], row["sense"])
            if key in grids:
                raise DriftError(f"{item}: {' '.join(key)} listed twice")
            grids[key] = {
                "state": row["state"], "status": row["status"], "worst_ratio": ratio, "points_run": count,
                "heights": _axis_values(row["heights_vdd"], 1, item, "heights_vdd", HEIGHTS),
                "widths": _axis_values(row["widths_ps"], 1e12, item, "widths_ps", WIDTHS),
                "loads": _axis_values(row["loads_ff"], 1e15, item, "loads_ff", LOADS),
            }
    return grids


def grid_row(corner, table, worst, points_run):
    return {"corner": corner, "cell": table.cell, "pin": table.pin, "sense": table.sense,
            "state": state_name(table.state), "heights_vdd": _axis_text(table.heights, 1),
            "widths_ps": _axis_text(table.widths, 1e12), "loads_ff": _axis_text(table.loads, 1e15),
            "points_run": points_run, "worst_ratio": f"{worst:.4f}", "status": "fits" if worst <= 1 else "misses"}


def grid_states(cell, run_dir):
    """The state choice of make grids: {(pin, sense): state} from one deck of the cell's state
    points, with the run facts."""
    runner = Runner(cell, run_dir)
    chosen, _ = choose_states(cell, runner(state_points(cell), "vivo_state"))
    return chosen, runner.facts()


def grid_table(cell, corner, key, state, run_dir, halvings=HALVINGS):
    """make grids for one table in its chosen state: its grid row and the run facts."""
    table = Table(cell.cell, key[0], key[1], state, list(HEIGHTS), list(WIDTHS), list(LOADS), {})
    runner = TableRunner(cell, run_dir, key)
    worst = refine_table(runner, key, table, halvings)
    return grid_row(corner, table, worst, len(runner.cache)), runner.facts()


# Build

@dataclass
class Build:
    """One cell at one corner: the chosen states, the finished tables and what was left out."""

    cell: str
    corner: str
    chosen: dict
    state_rops: dict
    state_nodes: dict
    tables: dict
    failures: dict
    left_out: dict
    facts: dict


def build_cell(cell, corner, grids, run_dir):
    """State choice, then every table on its committed grid.

    Each table runs in processes of its own, because a DUT's time steps follow every other
    DUT of its transient: so a table's numbers never depend on which other tables are built,
    and a failed simulation costs only its own table. A table whose committed grid still
    misses is left out with its ratio, and one whose state choice differs from the state its
    grid was refined in fails.
    """
    runner = Runner(cell, run_dir)
    choice_points = state_points(cell)
    found = runner(choice_points, "vivo_state")
    failures, left_out = {}, {}
    complete = {}
    for item in choice_points:
        key = (item.pin, item.sense)
        if item not in found:
            failures.setdefault(key, runner.errors.get(item, f"{item.label()}: no result"))
        else:
            complete.setdefault(key, {})[item] = found[item]
    chosen, rops = choose_states(cell, {item: result for key, results in complete.items()
                                        if key not in failures for item, result in results.items()})
    nodes = {(item.pin, item.sense, item.state): found[item].node for item in choice_points if item in found}

    tables = {}
    for key, state in chosen.items():
        grid = grids.get((corner, cell.cell, *key))
        if grid is None:
            failures[key] = f"{cell.cell} {' '.join(key)} at {corner}: no committed grid"
            continue
        if grid["state"] != state_name(state):
            failures[key] = (f"{cell.cell} {' '.join(key)} at {corner}: the state choice gives {state_name(state)}, "
                             f"but the committed grid was refined in {grid['state']}")
            continue
        if grid["status"] != "fits":
            left_out[key] = grid["worst_ratio"]
            continue
        tables[key] = Table(cell.cell, key[0], key[1], state, grid["heights"], grid["widths"], grid["loads"], {})

    finished, runners = {}, [runner]
    for key, table in tables.items():
        runners.append(TableRunner(cell, run_dir, key))
        try:
            found = runners[-1](table.points())
        except DriftError as error:
            failures[key] = str(error)
            continue
        missing = [item for item in table.points() if item not in found]
        if missing:
            failures[key] = runners[-1].errors.get(missing[0], f"{missing[0].label()}: no result")
            continue
        table.results = found
        finished[key] = table
    return Build(cell.cell, corner, chosen, rops, nodes, finished, failures, left_out, total_facts(runners))


# Results

FIELDS = ("cell", "pin", "quantity", "sense", "conditions", "value", "unit")
STATES = ("latched", ABOVE, "pass", "fail")


def _where(state, height=None, width=None, load=None, stored=None, **more):
    parts = [f"state={state_name(state)}"] + ([] if stored is None else [f"IQ={stored}"])
    if height is not None:
        parts.append(f"height_vdd={height:.9g}")
    if width is not None:
        parts.append(f"width_ps={width * 1e12:.9g}")
    if load is not None:
        parts.append(f"load_ff={load * 1e15:.9g}")
    parts += [f"{key}={value}" for key, value in more.items()]
    return ";".join(parts)


def result_rows(build, vdd):
    """The rows of a cell's build; a flop's rows give the bit its latches held (IQ) after the state."""
    from . import logic

    rows = []

    def add(pin, quantity, sense, where, value, unit):
        text = value if isinstance(value, str) else f"{value:.6g}"
        rows.append({"cell": build.cell, "pin": pin, "quantity": quantity, "sense": sense,
                     "conditions": where, "value": text, "unit": unit})

    def held(pin, sense, state):
        return logic.stored_bit(build.cell, pin, 0 if sense == "VL" else 1, state)

    for (pin, sense), states in sorted(build.state_rops.items()):
        for state, rop in sorted(states.items()):
            add(pin, "state_rop", sense, _where(state, *STATE_POINT, held(pin, sense, state),
                                                node=build.state_nodes[pin, sense, state]), rop, "V")

    for (pin, sense), table in sorted(build.tables.items()):
        stored = held(pin, sense, table.state)
        for item in table.points():
            result = table.results[item]
            where = _where(table.state, item.height, item.width, item.load, stored, node=result.node)
            add(pin, "rop", sense, where, result.rop, "V")
            add(pin, "output_width", sense, where, LATCHED if result.latched else result.width * 1e12, "ps")
        verdict = judge(table, vdd)
        limit = f"{verdict.limit:.6g}"
        for (width, load), value in sorted(verdict.rop_at_rip_limit.items()):
            add(pin, "rop_at_rip_limit", sense, _where(table.state, RIP_LIMIT, width, load, stored, limit_v=limit),
                value, "V")
        for (width, load), value in sorted(verdict.immunity.items()):
            add(pin, "noise_immunity", sense, _where(table.state, None, width, load, stored, limit_v=limit),
                value, "V")
        add(pin, "noise_check", sense, _where(table.state, stored=stored, limit_v=limit,
                                              latched_points=len(verdict.latched), columns_over=len(verdict.over)),
            "pass" if verdict.passed else "fail", "-")
    return rows


def write_csv(path, rows):
    return files.write_csv(path, FIELDS, rows)


def read_csv(path):
    """Rows of a vivo.csv; value is a float, or one of the recorded states."""
    return files.read_csv(path, FIELDS, STATES + ("below ",))


def tables_from_rows(rows):
    """Tables rebuilt from the rop rows of a vivo.csv, with ROP only, keyed by (cell, pin, sense)."""
    from . import logic

    grouped = {}
    for row in rows:
        if row["quantity"] != "rop":
            continue
        item = f"{row['cell']} {row['pin']} {row['sense']}"
        fields = files.conditions(row, item)
        try:
            height = float(fields["height_vdd"])
            width = float(fields["width_ps"]) * 1e-12
            load = float(fields["load_ff"]) * 1e-15
        except (KeyError, ValueError):
            raise DriftError(f"{item}: rop row without numeric height_vdd, width_ps and load_ff") from None
        if isinstance(row["value"], str):
            raise DriftError(f"{item}: rop value {row['value']!r} is not a number")
        names = logic.FUNCTIONS[row["cell"]].inputs if row["cell"] in logic.FUNCTIONS else []
        state = state_tuple(fields.get("state", ""), names, item)
        key = (row["cell"], row["pin"], row["sense"])
        entry = grouped.setdefault(key, {"state": state, "values": {}})
        if entry["state"] != state:
            raise DriftError(f"{item}: rop rows in two states")
        entry["values"][grid_key(height), grid_key(width), grid_key(load)] = (row["value"], fields.get("node", "-"))

    tables = {}
    for (cell, pin, sense), entry in grouped.items():
        heights = sorted({grid[0] for grid in entry["values"]})
        widths = sorted({grid[1] for grid in entry["values"]})
        loads = sorted({grid[2] for grid in entry["values"]})
        table = Table(cell, pin, sense, entry["state"], heights, widths, loads, {})
        for item in table.points():
            grid = (item.height, item.width, item.load)
            if grid not in entry["values"]:
                raise DriftError(f"{cell} {pin} {sense}: no rop row at {item.label()}")
            rop, node = entry["values"][grid]
            table.results[item] = Response(node, math.nan, rop, 0, math.nan, math.nan, False)
        tables[cell, pin, sense] = table
    return tables


# Playback

# Off every refined grid: heights are not multiples of VDD/320, widths of 6.25 ps, loads of the
# load axis' halvings. The first point lies in the last interval of all three axes.
PLAYBACK_OFFSETS = (
    (0.955, 317e-12, 17.3e-15),
    (0.43, 137e-12, 4.1e-15),
    (0.67, 263e-12, 5.3e-15),
    (0.27, 355e-12, 11.7e-15),
    (0.52, 171e-12, 21.2e-15),
)
PLAYBACK_FIELDS = ("cell", "pin", "sense", "height_vdd", "width_ps", "load_ff")
PLAYBACK_HEADER = "# Generated by make grids (uxmal-drift grids): VIVO playback points, off the grid. Do not edit."


def playback_rows(cell_names):
    from . import logic

    rows = []
    for cell in cell_names:
        for pin in logic.FUNCTIONS[cell].inputs:
            for sense in SENSES:
                for height, width, load in PLAYBACK_OFFSETS:
                    rows.append({"cell": cell, "pin": pin, "sense": sense, "height_vdd": f"{height:.9g}",
                                 "width_ps": f"{width * 1e12:.9g}", "load_ff": f"{load * 1e15:.9g}"})
    return rows


def write_playback(path, rows):
    return files.write_csv(path, PLAYBACK_FIELDS, rows, PLAYBACK_HEADER)


def read_playback(path):
    """{(cell, pin, sense): [(height in parts of VDD, width s, load F)]}"""
    import csv

    path = Path(path)
    if not path.is_file():
        raise DriftError(f"playback list not found: {path}")
    found = {}
    with path.open(newline="") as handle:
        if not handle.readline().startswith("#"):
            raise DriftError(f"{path}: first line is not the generator's comment")
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != PLAYBACK_FIELDS:
            raise DriftError(f"{path}: header is not {','.join(PLAYBACK_FIELDS)}")
        for line, row in enumerate(reader, start=3):
            if None in row or any(row[name] in (None, "") for name in PLAYBACK_FIELDS):
                raise DriftError(f"{path} line {line}: missing field")
            if row["sense"] not in SENSES:
                raise DriftError(f"{path} line {line}: sense {row['sense']!r} is not VL or VH")
            try:
                values = (float(row["height_vdd"]), float(row["width_ps"]) * 1e-12, float(row["load_ff"]) * 1e-15)
            except ValueError:
                raise DriftError(f"{path} line {line}: a coordinate is not a number") from None
            found.setdefault((row["cell"], row["pin"], row["sense"]), []).append(values)
    return found


def off_grid(table, coordinates):
    """Names of the axes on which a playback point coincides with a grid value."""
    names = ("height", "width", "load")
    return [name for name, axis, value in zip(names, table.axes, coordinates)
            if any(math.isclose(value, grid, rel_tol=1e-9) for grid in axis)]


def playback(runner, table, coordinates):
    """Direct runs at the playback points of one table against its interpolation.

    Returns one record per point with the direct and interpolated ROP and their error ratio.
    """
    records = []
    points = []
    for coordinates_item in coordinates:
        on = off_grid(table, coordinates_item)
        if on:
            raise DriftError(f"{table.label}: playback point {coordinates_item} lies on the grid in {', '.join(on)}")
        points.append(point(table.pin, table.sense, table.state, *coordinates_item))
    found = runner(points, "playback")
    for item in points:
        if item not in found:
            raise DriftError(runner.errors.get(item, f"{table.label} {item.label()}: no result"))
        direct = found[item].rop
        interpolated = table.rop(item.height, item.width, item.load)
        records.append({"point": item, "direct": direct, "table": interpolated,
                        "ratio": error_ratio(direct, interpolated), "node": found[item].node})
    return records
