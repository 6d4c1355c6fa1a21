"""Our VIVO deck at the kit's ccsn_first_stage propagated noise points."""

import argparse
import json
import math
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import DriftError, cells, liberty, vivo
from .kit import CELLS, Kit, corner as kit_corner, full_name, short_name
from .kitnoise import NOISE_CORNERS, when_matches
from .states import state_name

KINDS = ("high", "low")

# Height search: 16 heights evenly over half to 1.3 times the kit's, the top capped at VDD
SPAN = (0.5, 1.3)
SPAN_HEIGHTS = 16

# Width readings: the kit's input_noise_width over our width at half height
READINGS = {"half": 2, "full": 1}
PEAK_TIME_AGREEMENT = 0.1

# Our node's quiet level may sit this far from the kit's rail, in parts of VDD
QUIET_TOLERANCE = 0.1

PEAK_TIME_CASE = ("ss", "sky130_fd_sc_hd__nand3_1", "A", "high")


def noise_path(kit, corner):
    if corner not in NOISE_CORNERS:
        raise DriftError(f"corner {corner!r}: the kit ships ccsnoise Liberty only at {' and '.join(NOISE_CORNERS)}")
    return kit.liberty(corner, "_ccsnoise")


def state_key(state):
    return tuple(sorted(dict(state).items()))


# Kit vectors

def movement(vector, item):
    """Which way the kit's output moves: "down" from a quiet high, "up" from a quiet low.

    The extreme lies between samples nearer the rail, so the data alone tell the direction.
    """
    values = vector["values"]
    if len(values) < 3:
        raise DriftError(f"{item}: {len(values)} output values, too few to show a peak")
    ends = (values[0], values[-1])
    down = min(values) < min(ends)
    up = max(values) > max(ends)
    if down == up:
        raise DriftError(f"{item}: output values {values} do not move one way from their ends")
    return "down" if down else "up"


def kit_deviation(vector, vdd, item):
    """The kit output's quiet rail and its peak deviation from it, checked against the vector's kind.

    propagated_noise_high holds an output quiet high, so its values must dip below VDD;
    propagated_noise_low an output quiet low, with values above ground.
    """
    moves = movement(vector, item)
    implied = "down" if vector["kind"] == "high" else "up"
    if moves != implied:
        raise DriftError(f"{item}: propagated_noise_{vector['kind']} values move {moves}, but the kind implies "
                         f"an output quiet {vector['kind']} that moves {implied}")
    rail = vdd if moves == "down" else 0.0
    extreme = min(vector["values"]) if moves == "down" else max(vector["values"])
    deviation = rail - extreme if moves == "down" else extreme - rail
    if deviation <= 0:
        raise DriftError(f"{item}: output extreme {extreme:.6g} V lies beyond the quiet rail {rail:.6g} V")
    return rail, deviation


def sense(kind, inverting, item):
    """Our input sense for a kit vector: an output quiet high comes from a quiet low input
    through an inverting stage, from a quiet high input through a non-inverting one."""
    if inverting is None:
        raise DriftError(f"{item}: ccsn_first_stage has no is_inverting, so the input's quiet level is unknown")
    return "VL" if (kind == "high") == inverting else "VH"


def kit_peak_time(vector):
    extreme = min if vector["kind"] == "high" else max
    index = vector["values"].index(extreme(vector["values"]))
    return vector["times"][index]


def span_heights(height, vdd):
    """Heights of the crossing search in parts of VDD, with the kit's own height among them."""
    low, high = SPAN[0] * height, min(SPAN[1] * height, vdd)
    step = (high - low) / (SPAN_HEIGHTS - 1)
    heights = {round((low + step * number) / vdd, 9) for number in range(SPAN_HEIGHTS)}
    heights.add(round(height / vdd, 9))
    return sorted(heights)


def crossing(heights, rops, target):
    """The lowest height at which our ROP reaches target, by linear interpolation.

    Heights may come in any order. Returns a state where the lowest height reaches the target
    already ("already reached at X V") or no height does ("not reached below X V").
    """
    if len(heights) != len(rops) or len(heights) < 2:
        raise DriftError(f"crossing needs two or more heights with a ROP each, got {len(heights)} and {len(rops)}")
    pairs = sorted(zip(heights, rops))
    if any(low == high for (low, _), (high, _) in zip(pairs, pairs[1:])):
        raise DriftError(f"heights given twice: {sorted(heights)}")
    if not all(math.isfinite(value) for pair in pairs for value in pair):
        raise DriftError("a height or ROP is not finite")
    if pairs[0][1] >= target:
        return f"already reached at {pairs[0][0]:.4g} V"
    for (low, rop_low), (high, rop_high) in zip(pairs, pairs[1:]):
        if rop_high >= target:
            return low + (target - rop_low) * (high - low) / (rop_high - rop_low)
    return f"not reached below {pairs[-1][0]:.4g} V"


# One kit vector

@dataclass
class Plan:
    """One kit vector set up for our deck: sense, width, load, candidate states and heights."""

    corner: str
    cell: str
    group: dict
    vector: dict
    item: str
    vdd: float
    sense: str
    rail: float
    deviation: float
    width: float
    states: list

    def point(self, state, height=None):
        height = self.vector["height"] / self.vdd if height is None else height
        return vivo.point(self.group["pin"], self.sense, state, height, self.width, self.vector["load"])

    def direct(self):
        return [self.point(state) for state in self.states]

    def span(self, state):
        return [self.point(state, height) for height in span_heights(self.vector["height"], self.vdd)]


def candidate_states(view, group, item):
    """Our sensitizing states for a kit group, or None and the reason none fits.

    A group with a `when` takes the first of our states that satisfy it, in sorted order;
    a group without one takes them all, and the largest ROP decides per vector.
    """
    states = sorted(state_key(state) for state in view.sensitizing(group["pin"]))
    if not states:
        return None, f"{group['pin']} has no sensitizing state"
    if not group["when"]:
        return states, None
    matching = [state for state in states if when_matches(group["when"], dict(state), item)]
    if not matching:
        ours = ", ".join(state_name(state) for state in states)
        return None, f"none of our states ({ours}) satisfies when {group['when']}"
    return matching[:1], None


def make_plan(view, corner, group, vector, states, divisor):
    item = (f"{short_name(view.cell)} {group['pin']} at {corner}, propagated_noise_{vector['kind']} vector at "
            f"line {vector['line']}")
    rail, deviation = kit_deviation(vector, view.vdd, item)
    return Plan(corner, view.cell, group, vector, item, view.vdd, sense(vector["kind"], group["is_inverting"], item),
                rail, deviation, vector["width"] / divisor, states)


def missing(items, runner, failure=None):
    """Why the first of the items has no result, or None where all have one."""
    for item in items:
        if item not in runner.cache:
            return runner.errors.get(item, failure or f"{item.label()}: no result")
    return None


def choose(plan, runner, failure=None):
    """The state with the largest ROP at the kit's point, or None and the reason."""
    reason = missing(plan.direct(), runner, failure)
    if reason is not None:
        return None, reason
    rops = {state: runner.cache[item].rop for state, item in zip(plan.states, plan.direct())}
    return vivo.choose_state(rops), None


def row(plan, state, runner, failure=None):
    """The comparison row of one vector in the chosen state, or None and the reason."""
    direct = plan.point(state)
    span = plan.span(state)
    reason = missing([direct] + span, runner, failure)
    if reason is not None:
        return None, reason
    ours = runner.cache[direct]
    expected = -1 if plan.rail else 1
    if abs(ours.quiet - plan.rail) > QUIET_TOLERANCE * plan.vdd or ours.direction != expected:
        return None, (f"our node {ours.node} is quiet at {ours.quiet:.3g} V and moves "
                      f"{'up' if ours.direction > 0 else 'down'}; the kit's output is quiet at {plan.rail:.3g} V")

    vdd, height = plan.vdd, plan.vector["height"]
    found = crossing([item.height * vdd for item in span], [runner.cache[item].rop for item in span],
                     plan.deviation)
    return {
        "corner": plan.corner, "cell": plan.cell, "pin": plan.group["pin"], "line": plan.vector["line"],
        "when": plan.group["when"] or "-", "kind": plan.vector["kind"], "sense": plan.sense,
        "state": state_name(state), "node": ours.node, "latched": ours.latched,
        "kit_height_v": height, "kit_width_ns": plan.vector["width"] * 1e9, "our_width_ps": plan.width * 1e12,
        "load_ff": plan.vector["load"] * 1e15, "kit_deviation_v": plan.deviation, "our_rop_v": ours.rop,
        "error_pct": 100 * (ours.rop - plan.deviation) / plan.deviation,
        "our_height_v": found,
        "height_error_pct": None if isinstance(found, str) else 100 * (found - height) / height,
    }, None


# Width reading

def width_reading(kit, extracted_dir, run_dir, options=""):
    """Which reading of the kit's input_noise_width puts our output peak where the kit's is.

    Runs the first propagated_noise_high vector of nand3_1 A at ss with our width at half height
    set to half the kit's width (the kit's width the full base) and to the kit's width, and sets
    our peak time after the bump start against the time of the kit's extreme, taking the kit's
    bump to start at 0. A reading agrees within PEAK_TIME_AGREEMENT of the kit's time; exactly
    one must.
    """
    corner, cell, pin, kind = PEAK_TIME_CASE
    group = next((entry for entry in liberty.read_propagated_noise(noise_path(kit, corner), cell)
                  if entry["pin"] == pin), None)
    if group is None:
        raise DriftError(f"{short_name(cell)} {pin} at {corner}: the kit has no ccsn_first_stage for the pin")
    vector = next((entry for entry in group["vectors"] if entry["kind"] == kind), None)
    if vector is None:
        raise DriftError(f"{short_name(cell)} {pin} at {corner}: no propagated_noise_{kind} vector")

    view = cells.setup(kit, cell, corner, "trap", Path(extracted_dir) / f"{cell}.spice", run_dir, options)
    states, reason = candidate_states(view, group, f"{short_name(cell)} {pin}")
    if states is None:
        raise DriftError(f"{short_name(cell)} {pin} at {corner}: {reason}")
    plans = {name: make_plan(view, corner, group, vector, states, divisor) for name, divisor in READINGS.items()}
    runner = vivo.Runner(view, run_dir)
    runner([item for plan in plans.values() for item in plan.direct()], "width")

    kit_time = kit_peak_time(vector)
    result = {"cell": cell, "pin": pin, "corner": corner, "line": vector["line"], "kit_width_ns": vector["width"] * 1e9,
              "kit_peak_ns": kit_time * 1e9, "our_peak_ns": {}, "our_width_ps": {}, "reading": None}
    for name, plan in plans.items():
        state, reason = choose(plan, runner)
        if state is None:
            raise DriftError(f"{plan.item}, {name} reading: {reason}")
        response = runner.cache[plan.point(state)]
        result["our_peak_ns"][name] = (response.peak_time - vivo.BUMP_START) * 1e9
        result["our_width_ps"][name] = plan.width * 1e12
    agreeing = [name for name, peak in result["our_peak_ns"].items()
                if abs(peak - result["kit_peak_ns"]) <= PEAK_TIME_AGREEMENT * result["kit_peak_ns"]]
    if len(agreeing) != 1:
        times = ", ".join(f"{name} {peak:.4g} ns" for name, peak in result["our_peak_ns"].items())
        raise DriftError(f"{short_name(cell)} {pin} at {corner}: {len(agreeing)} width readings put our peak "
                         f"near the kit's at {result['kit_peak_ns']:.4g} ns ({times})")
    result["reading"] = agreeing[0]
    result["divisor"] = READINGS[agreeing[0]]
    return result


# Cells

def run_with_retry(runner, points, name="kitvivo"):
    """Run the points in one process; if it fails, again one process per pin and sense.

    Returns the failure of each pin and sense whose own process failed too, and the failure of
    the shared process, if any.
    """
    failures = {}
    try:
        runner(points, name)
        return failures, None
    except DriftError as error:
        shared = str(error)
    families = {}
    for point in points:
        families.setdefault((point.pin, point.sense), []).append(point)
    for (pin, sense), members in families.items():
        try:
            runner(members, f"{name}_{pin}_{sense}")
        except DriftError as error:
            failures[pin, sense] = f"simulation failed: {error}"
    return failures, shared


def compare_cell(kit, cell, corner, extracted, run_dir, divisor, options=""):
    """Every kit vector of one cell at one corner against our deck.

    Returns rows, the items not compared with their reasons, and the runner's facts. The kit
    points of all states run in one process; the heights of the chosen states in a second,
    which a cell whose every vector has a single state does not need. A failed process is run
    again pin by pin and sense by sense (run_with_retry); the vectors of a pin and sense that fail
    again are not compared, with the failure as the reason.
    """
    path = noise_path(kit, corner)
    view = cells.setup(kit, cell, corner, "trap", extracted, run_dir, options)
    runner = vivo.Runner(view, run_dir)
    plans, skipped = [], []

    def skip(group, reason, kind="-", line=None):
        skipped.append({"corner": corner, "cell": cell, "pin": group["pin"], "when": group["when"] or "-",
                        "kind": kind, "line": line or group["line"], "reason": reason})

    for group in liberty.read_propagated_noise(path, cell):
        item = f"{short_name(cell)} {group['pin']} at {corner}, ccsn_first_stage at line {group['line']}"
        if group["pin"] not in view.function.inputs:
            raise DriftError(f"{item}: {group['pin']} is not an input of {short_name(cell)}")
        kinds = {vector["kind"] for vector in group["vectors"]}
        for kind in KINDS:
            if kind not in kinds:
                skip(group, f"no propagated_noise_{kind} (stage_type {group['stage_type'] or '-'})", kind)
        if not kinds:
            continue
        states, reason = candidate_states(view, group, item)
        if states is None:
            for kind in sorted(kinds):
                skip(group, reason, kind)
            continue
        plans += [make_plan(view, corner, group, vector, states, divisor) for vector in group["vectors"]]

    first = [point for plan in plans for point in plan.direct()]
    first += [point for plan in plans if len(plan.states) == 1 for point in plan.span(plan.states[0])]
    failures, shared = run_with_retry(runner, first)
    retried = [shared] if shared else []
    chosen = []
    for plan in plans:
        state, reason = choose(plan, runner, failures.get((plan.group["pin"], plan.sense)))
        if state is None:
            skip(plan.group, reason, plan.vector["kind"], plan.vector["line"])
        else:
            chosen.append((plan, state))
    failures, shared = run_with_retry(runner, [point for plan, state in chosen for point in plan.span(state)])
    retried += [shared] if shared else []

    rows = []
    for plan, state in chosen:
        found, reason = row(plan, state, runner, failures.get((plan.group["pin"], plan.sense)))
        if found is None:
            skip(plan.group, reason, plan.vector["kind"], plan.vector["line"])
        else:
            rows.append(found)
    return rows, skipped, runner.facts() | {"retried": retried}


def compare(kit, corner, cell_names, extracted_dir, run_root, reading=None, progress=None, options=""):
    """All cells at one corner; the width reading is confirmed first unless given.

    progress, where given, is called with each cell and its facts as the cell finishes.
    """
    noise_path(kit, corner)
    run_root = Path(run_root)
    reading = reading or width_reading(kit, extracted_dir, run_root / "width", options)
    rows, skipped, facts = [], [], {}
    for cell in cell_names:
        cell = full_name(cell)
        start = time.monotonic()
        found, left, cell_facts = compare_cell(kit, cell, corner, Path(extracted_dir) / f"{cell}.spice",
                                               run_root / corner / short_name(cell), reading["divisor"], options)
        rows += found
        skipped += left
        facts[cell] = cell_facts | {"wall_seconds": time.monotonic() - start}
        if progress is not None:
            progress(cell, facts[cell])
    return reading, rows, skipped, facts


# Report

def summary(rows, skipped=()):
    """Per corner: counts, and the median and worst absolute error in the peak and height domains."""
    result = {}
    for corner in sorted({row["corner"] for row in rows} | {entry["corner"] for entry in skipped}):
        mine = [row for row in rows if row["corner"] == corner]
        found = [row for row in mine if row["height_error_pct"] is not None]
        entry = {"compared": len(mine), "not_compared": sum(item["corner"] == corner for item in skipped),
                 "height_found": len(found), "height_states": len(mine) - len(found)}
        for domain, key, members in (("peak", "error_pct", mine), ("height", "height_error_pct", found)):
            if not members:
                entry[domain] = None
                continue
            worst = max(members, key=lambda row: abs(row[key]))
            entry[domain] = {"median_abs_pct": statistics.median(abs(row[key]) for row in members),
                             "worst_pct": worst[key],
                             "worst_at": f"{short_name(worst['cell'])} {worst['pin']} line {worst['line']}"}
        result[corner] = entry
    return result


def _number(value):
    if value is None:
        return "-"
    if isinstance(value, str):
        return value
    return f"{value:.4g}"


def print_rst(rows, title):
    """Print the rows as an RST list-table; heights and deviations in V, errors in %."""
    header = ["Cell", "Pin", "When", "Kind", "Sense", "State", "Kit height (V)", "Kit width (ns)",
              "Our width (ps)", "Load (fF)", "Kit deviation (V)", "Our ROP (V)", "Error (%)", "Our height (V)",
              "Height error (%)"]
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    body = [header]
    for row in rows:
        body.append([short_name(row["cell"]), row["pin"], row["when"], row["kind"], row["sense"], row["state"]]
                    + [_number(row[key]) for key in ("kit_height_v", "kit_width_ns", "our_width_ps", "load_ff",
                                                     "kit_deviation_v", "our_rop_v", "error_pct", "our_height_v",
                                                     "height_error_pct")])
    for fields in body:
        lines.append(f"   * - {fields[0]}")
        lines.extend(f"     - {cell}" for cell in fields[1:])
    print("\n".join(lines))


def print_skipped(skipped):
    for entry in skipped:
        print(f"* {short_name(entry['cell'])} {entry['pin']} when {entry['when']} {entry['kind']} "
              f"(line {entry['line']}) at {entry['corner']}: {entry['reason']}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uxmal_drift.kitvivo",
                                     description="our VIVO deck at the kit's propagated noise points (ss, ff)")
    parser.add_argument("--corner", required=True, choices=NOISE_CORNERS)
    parser.add_argument("--cells", nargs="+", default=CELLS)
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--runs", required=True)
    args = parser.parse_args(argv)

    def progress(cell, facts):
        print(f"{short_name(cell)} done: {facts}", file=sys.stderr, flush=True)

    start = time.monotonic()
    try:
        kit = Kit()
        reading, rows, skipped, facts = compare(kit, args.corner, args.cells, args.extracted, args.runs,
                                                progress=progress)
    except DriftError as error:
        raise SystemExit(f"kitvivo: {error}") from None
    saved = Path(args.runs) / f"kitvivo_{args.corner}.json"
    saved.write_text(json.dumps({"reading": reading, "rows": rows, "not_compared": skipped, "facts": facts},
                                indent=1))
    peaks = ", ".join(f"{name} {peak:.4g} ns" for name, peak in reading["our_peak_ns"].items())
    print(f"Width reading: kit peak {reading['kit_peak_ns']:.4g} ns ({short_name(reading['cell'])} {reading['pin']} "
          f"{reading['corner']}, line {reading['line']}); ours {peaks}; using {reading['reading']}\n")
    print_rst(rows, f"VIVO against the kit's propagated noise at {args.corner} ({kit_corner(args.corner).liberty})")
    print("\nNot compared:\n")
    print_skipped(skipped)
    print()
    for corner, entry in summary(rows, skipped).items():
        print(f"{corner}: {entry}")
    for cell, cell_facts in facts.items():
        print(f"{short_name(cell)}: {cell_facts}")
    print(f"wall time {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    main()
