"""Our Miller part against the kit's ccsn_first_stage Miller capacitances."""

import math
import re

from . import DriftError, liberty, logic, results
from .kit import short_name
from .states import parse_state

NOISE_CORNERS = ("ss", "ff")
EDGES = ("rise", "fall")
OTHER_EDGE = {"rise": "fall", "fall": "rise"}

_LITERAL = re.compile(r"(!?)\s*([A-Za-z_][A-Za-z0-9_]*)")
_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def conditions(row):
    """The key=value fields of a results row's conditions, with slew_ns as a float."""
    item = f"{row['cell']} {row['pin']} {row['quantity']} {row['edge']}"
    fields = results.conditions(row, item)
    for key in ("state", "slew_ns"):
        if key not in fields:
            raise DriftError(f"{item}: conditions {row['conditions']!r} have no {key}")
    try:
        fields["slew_ns"] = float(fields["slew_ns"])
    except ValueError:
        raise DriftError(f"{item}: slew_ns {fields['slew_ns']!r} is not a number") from None
    if not math.isfinite(fields["slew_ns"]) or fields["slew_ns"] <= 0:
        raise DriftError(f"{item}: slew_ns {fields['slew_ns']!r} is not a positive number")
    return fields


def when_literals(when, item):
    """{pin: level} of a `when` that is a conjunction of pins and negated pins."""
    text = when.replace("(", " ").replace(")", " ")
    literals = {}
    for term in text.split("&"):
        match = _LITERAL.fullmatch(term.strip())
        if match is None:
            raise DriftError(f"{item}: when {when!r} is not a conjunction of pins, so we cannot match it "
                             f"to a state")
        level = 0 if match.group(1) else 1
        if literals.get(match.group(2), level) != level:
            return None
        literals[match.group(2)] = level
    return literals


def when_matches(when, state, item):
    """Whether our state implies the `when`; a pin the state does not hold never matches."""
    literals = when_literals(when, item)
    if literals is None:
        return False
    return all(state.get(pin) == level for pin, level in literals.items())


def kit_attribute(group, edge, item):
    """The kit attribute that pairs with our input edge.

    Within ccsn_first_stage the rise and fall names refer to the stage output, so an
    inverting stage pairs our input rise with miller_cap_fall.
    """
    if group["is_inverting"] is None:
        raise DriftError(f"{item}: ccsn_first_stage at line {group['line']} has no is_inverting, so its "
                         f"rise and fall cannot be paired with the input's edges")
    output_edge = OTHER_EDGE[edge] if group["is_inverting"] else edge
    return f"miller_cap_{output_edge}"


def state_names(groups, pins=()):
    """Pin names a state of the cell may hold: the groups' pins, the names in their `when`s and
    the given pins."""
    names = {entry["pin"] for entry in groups} | set(pins)
    for entry in groups:
        names.update(_NAME.findall(entry["when"] or ""))
    return names


def when_candidates(entries, state, item, group_of=lambda entry: entry):
    """The entries whose group's `when` our state implies, and the candidates: those if there
    are any, else all entries."""
    matching = [entry for entry in entries if group_of(entry)["when"]
                and when_matches(group_of(entry)["when"], state, item)]
    return matching, matching or list(entries)


def pick_group(groups, state, edge, item):
    """The kit group and value to set against our edge in our state.

    The groups whose `when` our state implies are the candidates if there are any, else all
    groups of the pin; of the candidates we take the largest paired value, and the first line
    on a tie. Returns (group, attribute, value in pF, note).
    """
    if not groups:
        raise DriftError(f"{item}: kit has no ccsn_first_stage for the pin")
    values = []
    for group in groups:
        attribute = kit_attribute(group, edge, item)
        value = group[attribute]
        if value is None:
            raise DriftError(f"{item}: ccsn_first_stage at line {group['line']} has no {attribute}")
        values.append((group, attribute, value))

    matching, candidates = when_candidates(values, state, item, lambda entry: entry[0])
    group, attribute, value = min(candidates, key=lambda entry: (-entry[2], entry[0]["line"]))

    where = f"line {group['line']}"
    if len(values) == 1:
        note = f"{attribute}, only group ({where})"
    elif len(matching) == 1:
        note = f"{attribute}, when {group['when']} ({where})"
    elif matching:
        note = f"{attribute}, largest of {len(matching)} groups with a matching when ({where})"
    elif any(entry[0]["when"] for entry in values):
        note = f"{attribute}, largest of {len(values)} groups, no when matches ({where})"
    else:
        note = f"{attribute}, largest of {len(values)} groups ({where})"
    return group, attribute, value, note


def _our_rows(rows):
    """Liberty rows by (cell, pin, edge) and Miller rows by (cell, pin, edge, state)."""
    written = {}
    miller = {}
    for row in rows:
        key = (row["cell"], row["pin"], row["edge"])
        if row["quantity"] == "liberty":
            if key in written:
                raise DriftError(f"{row['cell']} {row['pin']} {row['edge']}: liberty row given twice")
            written[key] = row
        elif row["quantity"] == "miller":
            fields = conditions(row)
            miller.setdefault(key + (fields["state"],), []).append((fields["slew_ns"], row))
    return written, miller


def _is_output(cell, pin):
    return cell in logic.FUNCTIONS and pin not in logic.FUNCTIONS[cell].inputs


def _our_value(miller, cell, pin, edge, state, slew):
    matches = [row for row_slew, row in miller.get((cell, pin, edge, state), [])
               if math.isclose(row_slew, slew, rel_tol=1e-6)]
    item = f"{cell} {pin} miller {edge} state {state} slew {slew:.6g} ns"
    if not matches:
        raise DriftError(f"{item}: no result row")
    if len(matches) > 1:
        raise DriftError(f"{item}: {len(matches)} result rows")
    if matches[0]["unit"] != "fF":
        raise DriftError(f"{item}: unit is {matches[0]['unit']!r}, expected fF")
    return matches[0]["value"]


def miller_comparison(kit, corner, rows):
    """Our Miller part of each pin against the kit's ccsn_first_stage miller_cap_rise and _fall.

    Ours is taken at the reference slew in the worst state, both read from the pin's liberty
    row for that edge, in fF. The kit ships ccsnoise Liberty at ss and ff only.

    Edge pairing: the Liberty Reference Manual (Version R-2020.09, ccsn_first_stage group,
    miller_cap_rise and miller_cap_fall simple attributes, as quoted in the liberty-db crate's
    documentation) calls each "the Miller capacitance value for the channel-connecting block" and
    names no edge. Every other rise/fall item of the same group is named by the stage output:
    output_voltage_rise holds the tables "whose output node's voltage values are rising" and
    propagated_noise_high likewise. We read miller_cap_rise the same way, as the value for the
    stage output rising. Our edges are the input's, so an inverting group (is_inverting true)
    pairs our input rise with miller_cap_fall and our input fall with miller_cap_rise, and a
    non-inverting group pairs like names. The pairing is made per group.

    Where the kit gives a pin several groups, we use the one whose `when` our state implies,
    else the largest (see pick_group); kit_rise_from and kit_fall_from name the attribute and
    group. Ratios are ours over the kit's, None where the kit's value is zero.
    """
    if corner not in NOISE_CORNERS:
        raise DriftError(f"corner {corner!r}: the kit ships ccsnoise Liberty only at "
                         f"{' and '.join(NOISE_CORNERS)}")
    path = kit.liberty(corner, "_ccsnoise")
    written, miller = _our_rows(rows)
    if not written:
        raise DriftError("no liberty rows among the results")

    # A three-state output has no first stage of its own, so only input pins are compared
    pins = []
    for cell, pin, edge in written:
        if (cell, pin) not in pins and not _is_output(cell, pin):
            pins.append((cell, pin))
    for cell, pin, edge, _ in miller:
        if (cell, pin) not in pins and not _is_output(cell, pin):
            raise DriftError(f"{cell} {pin}: Miller rows but no liberty row")

    groups = {}
    names = {}
    for cell, pin in pins:
        if cell not in groups:
            groups[cell] = liberty.read_first_stage(path, cell)
            names[cell] = state_names(groups[cell])
        names[cell].add(pin)

    comparison = []
    for cell, pin in pins:
        item = f"{short_name(cell)} {pin} in {path}"
        kit_groups = [entry for entry in groups[cell] if entry["pin"] == pin]
        result = {"cell": cell, "pin": pin}
        for edge in EDGES:
            row = written.get((cell, pin, edge))
            if row is None:
                raise DriftError(f"{cell} {pin}: no liberty row for {edge}")
            fields = conditions(row)
            slew = fields["slew_ns"]
            state = parse_state(fields["state"], names[cell], f"{cell} {pin} {edge}")
            ours = _our_value(miller, cell, pin, edge, fields["state"], slew)
            _, _, value, note = pick_group(kit_groups, state, edge, item)
            kit_value = value * 1e3
            result[f"state_{edge}"] = fields["state"]
            result[f"slew_ns_{edge}"] = slew
            result[f"our_{edge}"] = ours
            result[f"kit_{edge}"] = kit_value
            result[f"kit_{edge}_from"] = note
            result[f"ratio_{edge}"] = ours / kit_value if kit_value != 0 else None
        comparison.append(result)
    return comparison


# Report

def _number(value):
    return "-" if value is None else f"{value:.4g}"


def print_rst(comparison, title):
    """Print the comparison as an RST list-table; rise and fall are our input's edges."""
    header = ["Cell", "Pin", "Our rise (fF)", "Kit rise (fF)", "Our fall (fF)", "Kit fall (fF)",
              "Ratio rise", "Ratio fall", "Kit rise from", "Kit fall from"]
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    body = [header]
    for row in comparison:
        body.append([short_name(row["cell"]), row["pin"],
                     _number(row["our_rise"]), _number(row["kit_rise"]),
                     _number(row["our_fall"]), _number(row["kit_fall"]),
                     _number(row["ratio_rise"]), _number(row["ratio_fall"]),
                     row["kit_rise_from"], row["kit_fall_from"]])
    for cells in body:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    print("\n".join(lines))
