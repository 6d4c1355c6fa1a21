"""Side states of a cell's inputs and their names in result rows, such as B1C1 ("-" for none)."""

from . import DriftError


def state_name(state):
    """B1C1 for {B: 1, C: 1} or (("B", 1), ("C", 1)), in the order given; "-" for no side input."""
    pairs = state.items() if isinstance(state, dict) else state
    return "".join(f"{port}{level}" for port, level in pairs) or "-"


def parse_state(state, names, item):
    """{pin: level} of a state name such as B1C1, read against the cell's known pin names.

    Pin names may end in digits (A1), so we try every split and accept only a single reading.
    """
    if state == "-":
        return {}

    def readings(position):
        if position == len(state):
            return [{}]
        found = []
        for name in names:
            end = position + len(name)
            if state.startswith(name, position) and end < len(state) and state[end] in "01":
                for rest in readings(end + 1):
                    if name not in rest:
                        found.append({name: int(state[end]), **rest})
        return found

    found = readings(0)
    if len(found) != 1:
        what = "cannot be read" if not found else "reads in more than one way"
        raise DriftError(f"{item}: state {state!r} {what} with pins {', '.join(sorted(names))}")
    return found[0]


def state_tuple(text, names, item):
    """The state as sorted (pin, level) pairs, the form the benches key their points by; an
    empty text reads as no side input."""
    if text in ("", "-"):
        return ()
    return tuple(sorted(parse_state(text, names, item).items()))
