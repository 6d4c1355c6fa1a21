"""Delay and output transition of the combinational arcs, over input transition and load."""

import math
import statistics
from dataclasses import dataclass
from pathlib import Path

from . import DriftError, driver, spice, waveform
from .states import state_name
from .vivo import interpolate

FIELDS = ("cell", "pin", "quantity", "edge", "conditions", "value", "unit")
QUANTITIES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}

START = 100e-12
MAX_STEP = 10e-12

# An output edge must span 40 time steps: 10 ps steps put clkinv_8's rise transition at ff
# (53 ps slew, 0.5 fF) at 19.55 ps against 16.34 ps with 0.5 ps steps. A point whose faster
# transition is shorter runs once more with the step at a 40th of it, no less than 0.1 ps.
STEPS_PER_EDGE = 40
MIN_STEP = 0.1e-12

# The output must settle within 2% of VDD by the end of each edge's window. The first
# window is 2 ns plus 50 kOhm times the load, and a point that has not settled runs again
# with the window doubled, at most three times.
SETTLE_MINIMUM = 2e-9
SETTLE_OHMS = 50e3
SETTLE_DOUBLINGS = 3
SETTLED = 0.02
RESTING = 0.1


class NotSettled(DriftError):
    pass


@dataclass(frozen=True)
class Arc:
    """One timing group: a related pin, the output and the sense, with its sensitizing states."""

    cell: str
    pin: str
    output: str
    sense: str
    states: tuple

    def label(self):
        return f"{self.cell} {self.pin} to {self.output} ({self.sense})"

    def output_edge(self, input_edge):
        if self.sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


@dataclass(frozen=True)
class Point:
    slew: float
    load: float

    def label(self):
        return f"slew {self.slew * 1e9:.6g} ns, load {self.load * 1e12:.6g} pF"


def arc_pins(cell):
    """Inputs with a combinational arc to the output: every data input, not the enable of a
    three-state cell, and none of a flop."""
    if cell.flop is not None:
        return []
    inputs, _, _ = cell.function
    return [pin for pin in inputs if pin not in cell.enables()]


def arcs(cell):
    """Timing groups of a cell, one per related pin and sense. A pin whose output follows it in
    some states and inverts it in others (mux2i_2 S) gets one group of each sense."""
    (output,) = cell.outputs
    groups = {}
    for pin in arc_pins(cell):
        for state in cell.sensitizing(pin):
            sense = "positive_unate" if cell.driven_level(state | {pin: 1}) else "negative_unate"
            groups.setdefault((pin, sense), []).append(tuple(sorted(state.items())))
    return [Arc(cell.cell, pin, output, sense, tuple(states)) for (pin, sense), states in groups.items()]


# Waveforms

def first_crossing(times, values, level, rising, begin, end):
    """Time at which `values` first passes `level` in the given direction within [begin, end]."""
    previous = None
    for index, time in enumerate(times):
        if time < begin:
            continue
        if time > end:
            break
        if previous is not None:
            before, after = values[previous], values[index]
            if (before < level <= after) if rising else (before > level >= after):
                return waveform.crossing(times[previous], before, time, after, level)
        previous = index
    return None


def edge_figures(times, inputs, outputs, vdd, thresholds, input_edge, output_edge, begin, end):
    """Delay and output transition of the input edge that starts at `begin`.

    The output must rest at its starting rail when the edge starts and be within 2% of VDD
    of the other rail at `end`; NotSettled says that a longer window may help.
    """
    rising_in = input_edge == "rise"
    rising_out = output_edge == "rise"
    start_rail, final_rail = (0.0, vdd) if rising_out else (vdd, 0.0)

    resting = waveform.at(times, outputs, begin)
    if abs(resting - start_rail) > RESTING * vdd:
        raise DriftError(f"output at {resting:.4f} V when the input {input_edge} starts, not at {start_rail:.4g} V")
    settled = waveform.at(times, outputs, end)
    if abs(settled - final_rail) > SETTLED * vdd:
        raise NotSettled(f"output at {settled:.4f} V at the end of the window, not within 2% of VDD of "
                         f"{final_rail:.4g} V")

    def crossing(values, percent, rising, what):
        time = first_crossing(times, values, percent / 100.0 * vdd, rising, begin, end)
        if time is None:
            raise DriftError(f"no {what} crossing at {percent:g}% of VDD")
        return time

    input_time = crossing(inputs, thresholds[f"input_{input_edge}"], rising_in, f"input {input_edge}")
    output_time = crossing(outputs, thresholds[f"output_{output_edge}"], rising_out, f"output {output_edge}")
    lower = crossing(outputs, thresholds[f"slew_lower_{output_edge}"], rising_out, "output lower slew")
    upper = crossing(outputs, thresholds[f"slew_upper_{output_edge}"], rising_out, "output upper slew")
    transition = (upper - lower if rising_out else lower - upper) / thresholds["slew_derate"]
    if transition <= 0:
        raise DriftError(f"output transition of {transition:.4g} s")
    return output_time - input_time, transition


def slowest(by_state):
    """(state, delay, transition) of the largest delay over {state: (delay, transition)}; a tie
    goes to the first state in sorted order."""
    if not by_state:
        raise DriftError("no side state to choose from")
    best = None
    for state in sorted(by_state):
        delay, transition = by_state[state]
        if best is None or delay > best[1]:
            best = (state, delay, transition)
    return best


# Deck

class Deck:
    """One DUT copy in one side state; the points run one to a transient, with alter between.

    The input rises first and falls after the output has settled, so each transient gives
    both edges of the arc.
    """

    def __init__(self, cell, arc, state, points, windows, steps=None):
        self.cell = cell
        self.arc = arc
        self.state = state
        self.points = list(points)
        self.windows = windows
        self.steps = steps or {}

    def durations(self, point):
        return tuple(driver.duration(point.slew, self.cell.thresholds, edge, self.cell.shape)
                     for edge in ("rise", "fall"))

    def edges(self, point):
        """(input edge, begin, end) of the two edges of a point's transient."""
        rise, fall = self.durations(point)
        window = self.windows[point]
        fall_start = START + rise + window
        return [("rise", START, fall_start), ("fall", fall_start, fall_start + fall + window)]

    def pwl(self, point):
        fall_start = self.edges(point)[0][2]
        vdd, thresholds = self.cell.vdd, self.cell.thresholds
        shape = self.cell.shape
        points = [(0.0, 0.0)] + driver.edge_points(START, point.slew, vdd, thresholds, "rise", shape)
        points += driver.edge_points(fall_start, point.slew, vdd, thresholds, "fall", shape)
        return " ".join(f"{spice.number(time)} {spice.number(level)}" for time, level in points)

    def stop(self, point):
        return self.edges(point)[-1][2]

    def waveform(self, index):
        return f"delay_{index}.dat"

    def text(self):
        cell = self.cell
        first = self.points[0]
        output_net = cell.net("d", self.arc.output)
        instances = [
            f"* {self.arc.label()}, state {state_name(self.state)}",
            f"vin in 0 pwl({self.pwl(first)})",
            f"xd {' '.join(cell.port_nets('d', self.arc.pin, 'in', dict(self.state)))} {cell.subckt.name}",
            f"cl {output_net} 0 {spice.number(first.load)}",
        ]
        lines = []
        for index, point in enumerate(self.points):
            lines.append(f"* point {index}: {point.label()}")
            lines.append(f"alter @vin[pwl] = [ {self.pwl(point)} ]")
            lines.append(f"alter cl = {spice.number(point.load)}")
            step = spice.number(self.steps.get(point, MAX_STEP))
            lines.append(f"tran {step} {spice.number(self.stop(point))} 0 {step}")
            lines.append(f"wrdata {self.waveform(index)} v(in) v({output_net})")
            lines.append("destroy all")
        title = f"{self.arc.label()}, state {state_name(self.state)}, {len(self.points)} points"
        return cell.deck(template_path(), title, {Path(cell.netlist).resolve()}, instances, "\n".join(lines),
                         first="0 V", start=spice.number(START))


def template_path():
    return spice.repo_root() / "decks" / "delay.sp"


def first_window(point):
    return SETTLE_MINIMUM + SETTLE_OHMS * point.load


def run_state(cell, arc, state, points, run_dir, name="delay"):
    """{point: {output edge: (delay, transition)}} of one side state, in seconds.

    A point whose output has not settled runs again with its window doubled, at most
    SETTLE_DOUBLINGS times, and a point whose faster output transition spans fewer than
    STEPS_PER_EDGE time steps runs once more with a finer step. Any other failed measurement
    raises with the arc, state and point.
    """
    windows = {point: first_window(point) for point in points}
    steps = {point: MAX_STEP for point in points}
    doublings = {point: 0 for point in points}
    refined = set()
    figures = {}
    pending = list(points)
    facts = {"points": len(points), "transients": 0, "seconds": 0.0}
    folder = Path(run_dir)
    folder.mkdir(parents=True, exist_ok=True)
    for attempt in range(SETTLE_DOUBLINGS + 2):
        deck = Deck(cell, arc, state, pending, windows, steps)
        for stale in folder.glob("delay_*.dat"):
            stale.unlink()
        output = spice.run(deck.text(), folder, name=f"{name}_{attempt}")
        facts["transients"] += len(pending)
        facts["seconds"] += output.seconds
        again = []
        try:
            for index, point in enumerate(pending):
                where = f"{arc.label()} state {state_name(state)} {point.label()}"
                columns = waveform.read_wrdata(folder / deck.waveform(index))
                output_net = cell.net("d", arc.output).lower()
                if "in" not in columns or output_net not in columns:
                    raise DriftError(f"{where}: waveform of {output_net} not written (log {output.log})")
                try:
                    found = {
                        arc.output_edge(input_edge): edge_figures(
                            columns["time"], columns["in"], columns[output_net], cell.vdd, cell.thresholds,
                            input_edge, arc.output_edge(input_edge), begin, end)
                        for input_edge, begin, end in deck.edges(point)}
                except NotSettled as error:
                    if doublings[point] == SETTLE_DOUBLINGS:
                        raise DriftError(f"{where}: {error} after {SETTLE_DOUBLINGS} doublings of the window") from None
                    doublings[point] += 1
                    windows[point] *= 2
                    again.append(point)
                    continue
                except DriftError as error:
                    raise DriftError(f"{where}: {error}") from None
                wanted = max(min(transition for _, transition in found.values()) / STEPS_PER_EDGE, MIN_STEP)
                if point not in refined and steps[point] > wanted:
                    refined.add(point)
                    steps[point] = wanted
                    again.append(point)
                    continue
                figures[point] = found
        finally:
            for stale in folder.glob("delay_*.dat"):
                stale.unlink()
        if not again:
            return figures, facts
        pending = again
    raise DriftError(f"{arc.label()} state {state_name(state)}: points still pending after "
                     f"{SETTLE_DOUBLINGS + 2} runs")


# Build

@dataclass
class Build:
    cell: str
    rows: list
    failures: dict
    facts: dict


def kit_axes(cell, time_scale, load_scale):
    """The kit's own transition and load index of the cell at this corner, in seconds and farads."""
    kit_cell = cell.kit_cell or {}
    slews, loads = kit_cell.get("transition_index"), kit_cell.get("load_index")
    if not slews or not loads:
        raise DriftError(f"{cell.cell}: the kit's Liberty gives no transition and load index")
    return [slew * time_scale for slew in slews], [load * load_scale for load in loads]


def grid(cell, time_scale, load_scale):
    """Points of the kit's own index of the cell at this corner."""
    slews, loads = kit_axes(cell, time_scale, load_scale)
    return [Point(slew, load) for slew in slews for load in loads]


def _number(value):
    return f"{value:.9g}"


def arc_rows(arc, by_state):
    """Rows of one arc: at every point and output edge the slowest state's delay and transition."""
    rows = []
    points = sorted({point for figures in by_state.values() for point in figures},
                    key=lambda point: (point.slew, point.load))
    for point in points:
        for edge in ("rise", "fall"):
            state, delay, transition = slowest({state: figures[point][edge] for state, figures in by_state.items()})
            where = (f"related_pin={arc.pin};timing_sense={arc.sense};state={state_name(state)};"
                     f"slew_ns={_number(point.slew * 1e9)};load_pf={_number(point.load * 1e12)}")
            delay_name, transition_name = QUANTITIES[edge]
            for quantity, value in ((delay_name, delay), (transition_name, transition)):
                rows.append({"cell": arc.cell, "pin": arc.output, "quantity": quantity, "edge": edge,
                             "conditions": where, "value": _number(value * 1e9), "unit": "ns"})
    return rows


def build_cell(cell, grids, run_dir, pins=None):
    """Every arc of a cell at the points of its grid, {(pin, sense): points}, or those of the
    related pins named in pins. An arc without a grid, or whose measurement fails, writes
    nothing and stands in failures with its reason; the other arcs are written."""
    rows, failures = [], {}
    facts = {"points": 0, "transients": 0, "processes": 0, "seconds": 0.0}
    chosen = [arc for arc in arcs(cell) if pins is None or arc.pin in pins]
    unknown = sorted(set(pins or ()) - {arc.pin for arc in chosen})
    if unknown:
        raise DriftError(f"{cell.cell}: {', '.join(unknown)} has no combinational arc")
    for arc in chosen:
        try:
            points = grids.get((arc.pin, arc.sense))
            if not points:
                raise DriftError(f"{arc.label()}: no committed timing grid")
            by_state = {}
            for index, state in enumerate(arc.states):
                folder = Path(run_dir) / f"{arc.pin}-{arc.sense}-{state_name(state)}"
                by_state[state], run_facts = run_state(cell, arc, state, points, folder)
                facts["points"] += run_facts["points"]
                facts["transients"] += run_facts["transients"]
                facts["seconds"] += run_facts["seconds"]
                facts["processes"] += 1
            rows += arc_rows(arc, by_state)
        except DriftError as error:
            failures[arc.pin, arc.sense] = str(error)
    return Build(cell.cell, rows, failures, facts)


# Against the kit

def kit_errors(rows, kit_groups):
    """Our rows against the kit's table interpolated at the same transition and load, as
    signoff's reference check compares, one (row, kit value, error in %) each. Every row must
    find its group and lie within the kit's index."""
    found = []
    for row in rows:
        where = dict(part.split("=", 1) for part in row["conditions"].split(";"))
        label = (f"{row['cell']} {where['related_pin']} to {row['pin']} ({where['timing_sense']}) {row['quantity']} "
                 f"at {where['slew_ns']} ns, {where['load_pf']} pF")
        groups = [group for group in kit_groups if (group["pin"], group["related_pin"], group["timing_sense"]) ==
                  (row["pin"], where["related_pin"], where["timing_sense"]) and group["when"] is None]
        if len(groups) != 1 or row["quantity"] not in groups[0]["tables"]:
            raise DriftError(f"{label}: the kit has {len(groups)} such timing groups without when")
        slews, loads, values = groups[0]["tables"][row["quantity"]]
        slew, load = float(where["slew_ns"]), float(where["load_pf"])
        try:
            kit = interpolate([slews, loads], lambda grid: values[slews.index(grid[0])][loads.index(grid[1])],
                              (slew, load))
        except DriftError as error:
            raise DriftError(f"{label}: the kit's table does not reach it ({error})") from None
        if kit == 0:
            raise DriftError(f"{label}: the kit's value is zero")
        found.append((row, kit, 100.0 * (float(row["value"]) - kit) / abs(kit)))
    return found


def median_error(errors):
    """Median of the absolute errors in %, with the sign of the median signed error."""
    if not errors:
        raise DriftError("no error to take the median of")
    magnitude = statistics.median(abs(error) for error in errors)
    return math.copysign(magnitude, statistics.median(errors))


# Refinement

QUANTITY_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
HALVINGS = 3
BOUND_RELATIVE = 0.05
BOUND_ABSOLUTE = 2e-12


def bound(reference):
    """5% of the direct value or 2 ps, whichever is larger."""
    return max(BOUND_RELATIVE * abs(reference), BOUND_ABSOLUTE)


def table_values(by_state):
    """{point: {quantity: seconds}} of the slowest state at each point of {state: run_state figures}."""
    points = {point for figures in by_state.values() for point in figures}
    values = {}
    for point in points:
        values[point] = {}
        for edge in ("rise", "fall"):
            _, delay, transition = slowest({state: figures[point][edge] for state, figures in by_state.items()})
            delay_name, transition_name = QUANTITIES[edge]
            values[point][delay_name] = delay
            values[point][transition_name] = transition
    return values


def run_arc(cell, arc, points, run_dir, name="delay"):
    """{point: {quantity: seconds}} of an arc, each side state in a process of its own."""
    by_state = {}
    for state in arc.states:
        folder = Path(run_dir) / f"{arc.pin}-{arc.sense}-{state_name(state)}"
        by_state[state], _ = run_state(cell, arc, state, points, folder, name)
    return table_values(by_state)


def checks(slews, loads):
    """The points a refinement pass runs directly: the midpoint of every interval of each axis
    at every value of the other, and the centre of every grid cell. Each comes with the
    intervals (slew index, load index) that it would split, None for an axis it lies on."""
    found = []
    for i, (low, high) in enumerate(zip(slews, slews[1:])):
        for load in loads:
            found.append((Point((low + high) / 2, load), (i, None)))
    for j, (low, high) in enumerate(zip(loads, loads[1:])):
        for slew in slews:
            found.append((Point(slew, (low + high) / 2), (None, j)))
    for i, (slew_low, slew_high) in enumerate(zip(slews, slews[1:])):
        for j, (load_low, load_high) in enumerate(zip(loads, loads[1:])):
            found.append((Point((slew_low + slew_high) / 2, (load_low + load_high) / 2), (i, j)))
    return found


def worst_misses(slews, loads, values, direct):
    """(worst ratio, intervals to split) of direct runs against the interpolated table.

    A missing edge midpoint splits its interval. A missing cell centre is traced along the two
    lines of three through it, whose ends are edge midpoints: each axis whose line misses at
    the centre is split, and both where neither misses alone.
    """
    worst, split = 0.0, set()

    def ratio(predicted, reference):
        return abs(predicted - reference) / bound(reference)

    for point, (i, j) in checks(slews, loads):
        misses = False
        for quantity in QUANTITY_NAMES:
            predicted = interpolate([slews, loads], lambda grid: values[Point(*grid)][quantity],
                                    (point.slew, point.load))
            found = ratio(predicted, direct[point][quantity])
            worst = max(worst, found)
            misses |= found > 1
        if not misses:
            continue
        if i is None or j is None:
            split.add((i, j))
            continue
        lines = set()
        for quantity in QUANTITY_NAMES:
            centre = direct[point][quantity]
            along_slew = [direct[Point(slew, point.load)][quantity] for slew in (slews[i], slews[i + 1])]
            along_load = [direct[Point(point.slew, load)][quantity] for load in (loads[j], loads[j + 1])]
            if ratio(sum(along_slew) / 2, centre) > 1:
                lines.add((i, None))
            if ratio(sum(along_load) / 2, centre) > 1:
                lines.add((None, j))
        split |= lines or {(i, j)}
    return worst, split


def split_axes(slews, loads, split):
    """Axes with the midpoint of every interval named in `split` added."""
    slew_intervals = {i for i, _ in split if i is not None}
    load_intervals = {j for _, j in split if j is not None}
    slews = sorted(set(slews) | {(slews[i] + slews[i + 1]) / 2 for i in slew_intervals})
    loads = sorted(set(loads) | {(loads[j] + loads[j + 1]) / 2 for j in load_intervals})
    return slews, loads


def refine_arc(run, slews, loads, halvings=HALVINGS):
    """Axes of one arc refined until every direct check fits 5% or 2 ps, or `halvings` passes
    have split intervals. run(points) gives {point: {quantity: seconds}}.

    Returns (slews, loads, worst ratio of the last check pass, points run).
    """
    values = run([Point(slew, load) for slew in slews for load in loads])
    count = len(values)
    for passes in range(halvings + 1):
        points = [point for point, _ in checks(slews, loads)]
        direct = run(points)
        count += len(points)
        worst, split = worst_misses(slews, loads, values, direct)
        if not split or passes == halvings:
            return slews, loads, worst, count
        slews, loads = split_axes(slews, loads, split)
        new = [Point(slew, load) for slew in slews for load in loads if Point(slew, load) not in values]
        known = {point: direct[point] for point in new if point in direct}
        missing = [point for point in new if point not in known]
        values.update(known)
        if missing:
            values.update(run(missing))
            count += len(missing)
    raise DriftError("unreachable")


GRID_FIELDS = ("corner", "cell", "pin", "sense", "slews_ns", "loads_pf", "points_run", "worst_ratio", "status")
GRID_HEADER = ("# Generated by uxmal-drift timing-grids: the kit's index of each arc refined against direct "
               "runs at edge midpoints and cell centres. Do not edit.")


def _axis_text(values, scale):
    return " ".join(f"{value * scale:.9g}" for value in values)


def grid_row(corner, arc, slews, loads, worst, count):
    return {"corner": corner, "cell": arc.cell, "pin": arc.pin, "sense": arc.sense,
            "slews_ns": _axis_text(slews, 1e9), "loads_pf": _axis_text(loads, 1e12), "points_run": count,
            "worst_ratio": f"{worst:.4f}", "status": "fits" if worst <= 1 else "misses"}


def write_grids(path, rows):
    from . import results

    rows = sorted(rows, key=lambda row: (row["corner"], row["cell"], row["pin"], row["sense"]))
    return results.write_csv(path, GRID_FIELDS, rows, GRID_HEADER)


def read_grids(path):
    """{(corner, cell, pin, sense): row} with the axes in seconds and farads."""
    import csv

    path = Path(path)
    if not path.is_file():
        raise DriftError(f"timing grid file not found: {path}")
    with path.open(newline="") as handle:
        if not handle.readline().startswith("#"):
            raise DriftError(f"{path}: first line is not the generator's comment")
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != GRID_FIELDS:
            raise DriftError(f"{path}: header is not {','.join(GRID_FIELDS)}")
        grids = {}
        for line, row in enumerate(reader, start=3):
            item = f"{path} line {line}"
            if None in row or any(row[name] in (None, "") for name in GRID_FIELDS):
                raise DriftError(f"{item}: missing field")
            try:
                slews = [float(text) * 1e-9 for text in row["slews_ns"].split()]
                loads = [float(text) * 1e-12 for text in row["loads_pf"].split()]
                ratio = float(row["worst_ratio"])
            except ValueError:
                raise DriftError(f"{item}: an axis or the worst ratio is not a number") from None
            for name, axis in (("slews_ns", slews), ("loads_pf", loads)):
                if len(axis) < 2 or any(low >= high for low, high in zip(axis, axis[1:])):
                    raise DriftError(f"{item}: {name} is not ascending with two or more values")
            if row["status"] not in ("fits", "misses") or (row["status"] == "fits") != (ratio <= 1):
                raise DriftError(f"{item}: status {row['status']!r} does not follow worst_ratio {ratio:.4g}")
            key = (row["corner"], row["cell"], row["pin"], row["sense"])
            if key in grids:
                raise DriftError(f"{item}: {' '.join(key)} listed twice")
            grids[key] = {"slews": slews, "loads": loads, "worst_ratio": ratio, "status": row["status"]}
    return grids


# rows and grids are written to nine significant digits, so they differ by rounding only
GRID_TOLERANCE = 1e-8


def on_axis(axis, value):
    """Index of the axis entry that value stands for, None where it lies off the axis."""
    nearest = min(range(len(axis)), key=lambda index: abs(axis[index] - value))
    return nearest if math.isclose(axis[nearest], value, rel_tol=GRID_TOLERANCE) else None


def table_on_grid(grid, points, where):
    """(slews, loads, values) in ns and pF of one table of rows [((slew_ns, load_pf), value)],
    read against its committed grid: every grid point needs one row, and every row a grid point."""
    slews = [float(_number(slew * 1e9)) for slew in grid["slews"]]
    loads = [float(_number(load * 1e12)) for load in grid["loads"]]
    values = {}
    for (slew, load), value in points:
        place = f"slew {slew:.9g} ns, load {load:.9g} pF"
        index = (on_axis(slews, slew), on_axis(loads, load))
        if None in index:
            raise DriftError(f"{where}: a row at {place}, off the committed grid")
        if index in values:
            raise DriftError(f"{where}: given twice at {place}")
        values[index] = value
    missing = [(slew, load) for i, slew in enumerate(slews) for j, load in enumerate(loads) if (i, j) not in values]
    if missing:
        slew, load = missing[0]
        raise DriftError(f"{where}: no row at slew {slew:.9g} ns, load {load:.9g} pF of the committed grid "
                         f"({len(missing)} of {len(slews) * len(loads)} points missing)")
    return slews, loads, [[values[i, j] for j in range(len(loads))] for i in range(len(slews))]


# The write rule

REFERENCE_LIMIT = 10.0
WRITE_FIELDS = ("cell", "corner", "median_pct", "grids", "written")
WRITE_HEADER = ("# Generated by make timing-write (uxmal-drift timing-write) from signoff's reference run on the "
                "full timing library of every corner. Do not edit.")


def reference_medians(path):
    """{cell: median |own - kit| / |kit| in %} of signoff's models/reference.CORNER.csv."""
    import csv

    path = Path(path)
    if not path.is_file():
        raise DriftError(f"signoff's reference table not found: {path}")
    errors = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        needed = ("cell", "own_ps", "kit_ps")
        if reader.fieldnames is None or any(name not in reader.fieldnames for name in needed):
            raise DriftError(f"{path}: header lacks {', '.join(needed)}")
        for line, row in enumerate(reader, start=2):
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise DriftError(f"{path} line {line}: own_ps or kit_ps is not a number") from None
            if kit == 0 or not (math.isfinite(own) and math.isfinite(kit)):
                raise DriftError(f"{path} line {line}: kit_ps of {kit} gives no relative error")
            errors.setdefault(row["cell"], []).append(100.0 * abs(own - kit) / abs(kit))
    if not errors:
        raise DriftError(f"{path}: no entry")
    return {cell: statistics.median(values) for cell, values in errors.items()}


def _side(value):
    """-1, 0 or 1 as value lies below, at or above the limit."""
    return (value > REFERENCE_LIMIT) - (value < REFERENCE_LIMIT)


def median_text(median, what="median"):
    """The median in % as the decision prints it: two decimals, or as many more as it takes for the
    printed value to lie on the same side of the 10% limit as the median itself, so that 10.004 is
    printed 10.004 and not 10.00, and 9.996 as 9.996."""
    if isinstance(median, bool) or not isinstance(median, (int, float)) or not math.isfinite(median) \
            or median < 0:
        raise DriftError(f"{what} is not a percentage at or above zero: {median!r}")
    for digits in range(2, 18):
        text = f"{median:.{digits}f}"
        if _side(float(text)) == _side(median):
            return text
    return repr(float(median))


def decide(corner, medians, missing_grids=()):
    """Rows of the write rule: a cell whose own median is at most 10%, and whose arcs' grids all
    fit, is written with its timing. The median is compared unrounded, and printed with the
    digits that show on which side of 10% it lies."""
    rows = []
    for cell, median in sorted(medians.items()):
        text = median_text(median, f"median of {cell} at {corner}")
        grids = "misses" if cell in missing_grids else "fits"
        written = median <= REFERENCE_LIMIT and grids == "fits"
        rows.append({"cell": cell, "corner": corner, "median_pct": text, "grids": grids,
                     "written": "yes" if written else "no"})
    return rows


def write_decision(path, rows):
    from . import results

    return results.write_csv(path, WRITE_FIELDS, sorted(rows, key=lambda row: (row["corner"], row["cell"])),
                             WRITE_HEADER)


def decision_rows(path):
    """The rows of grids/timing_write.csv as written, after the file is read in full."""
    import csv

    read_decision(path)
    with Path(path).open(newline="") as handle:
        handle.readline()
        return list(csv.DictReader(handle))


def read_decision(path):
    """{(cell, corner): (median %, written)} of grids/timing_write.csv."""
    import csv

    path = Path(path)
    if not path.is_file():
        raise DriftError(f"timing write decision not found: {path}")
    with path.open(newline="") as handle:
        if not handle.readline().startswith("#"):
            raise DriftError(f"{path}: first line is not the generator's comment")
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != WRITE_FIELDS:
            raise DriftError(f"{path}: header is not {','.join(WRITE_FIELDS)}")
        found = {}
        for line, row in enumerate(reader, start=3):
            item = f"{path} line {line}"
            try:
                median = float(row["median_pct"])
            except (TypeError, ValueError):
                raise DriftError(f"{item}: median_pct is not a number: {row['median_pct']!r}") from None
            if not math.isfinite(median) or median < 0:
                raise DriftError(f"{item}: median_pct is not a percentage at or above zero: {row['median_pct']!r}")
            if row["grids"] not in ("fits", "misses"):
                raise DriftError(f"{item}: grids {row['grids']!r} is not fits or misses")
            follows = median <= REFERENCE_LIMIT and row["grids"] == "fits"
            if row["written"] not in ("yes", "no") or (row["written"] == "yes") != follows:
                raise DriftError(f"{item}: written {row['written']!r} does not follow the median of "
                                 f"{row['median_pct']}% and grids that {row['grids'].rstrip('s')}")
            key = (row["cell"], row["corner"])
            if key in found:
                raise DriftError(f"{item}: {' '.join(key)} listed twice")
            found[key] = (median, row["written"] == "yes")
    return found
