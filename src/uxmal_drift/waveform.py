"""ngspice waveforms written by wrdata, and the bump that a node shows in them."""

import bisect
import math
from dataclasses import dataclass
from pathlib import Path

from . import DriftError

# Vectors per wrdata file; a longer line of vector names is cut by ngspice
WRDATA_VECTORS = 16

# The bound of a peak against its reference, shared by the VIVO playback and the victim solver
BOUND_RELATIVE = 0.05
BOUND_ABSOLUTE = 0.010


def bound(reference):
    """5% of the reference or 10 mV, whichever is larger."""
    return max(BOUND_RELATIVE * abs(reference), BOUND_ABSOLUTE)


def error_ratio(reference, value):
    return abs(value - reference) / bound(reference)


def groups(vectors):
    """The vectors cut into the groups of one wrdata file each."""
    return [vectors[start:start + WRDATA_VECTORS] for start in range(0, len(vectors), WRDATA_VECTORS)]


def group_count(count):
    return max(1, math.ceil(count / WRDATA_VECTORS))


@dataclass(frozen=True)
class Response:
    """What a bump left on one node: quiet level, ROP, its direction and the output width."""

    node: str
    quiet: float
    rop: float
    direction: int
    peak_time: float
    width: float
    latched: bool


def crossing(t0, v0, t1, v1, level):
    if v1 == v0:
        return t1
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(times, values, moment):
    index = bisect.bisect_left(times, moment)
    if index == 0:
        return values[0]
    if index >= len(times):
        return values[-1]
    return values[index - 1] + (values[index] - values[index - 1]) * \
        (moment - times[index - 1]) / (times[index] - times[index - 1])


def response(node, times, values, start, end):
    """Read one node's bump between the bump start and the end of its return window.

    The quiet level is the node's value at the bump start. The peak is the sample furthest from
    it, refined by a parabola through its neighbours. The width is taken between the crossings
    of half the ROP, and a node that has not crossed back by `end` has latched.
    """
    if len(times) != len(values) or len(times) < 3:
        raise DriftError(f"{node}: waveform has {len(times)} time points and {len(values)} values")
    if not times[0] <= start < end <= times[-1]:
        raise DriftError(f"{node}: waveform from {times[0]:.4g} s to {times[-1]:.4g} s does not cover "
                         f"the window {start:.4g} s to {end:.4g} s")
    quiet = at(times, values, start)
    first = bisect.bisect_right(times, start)
    last = bisect.bisect_right(times, end)
    window = range(first, last)
    if len(window) < 3:
        raise DriftError(f"{node}: fewer than 3 time points in the window")

    peak = max(window, key=lambda index: abs(values[index] - quiet))
    deviation = values[peak] - quiet
    if deviation == 0:
        raise DriftError(f"{node}: the node did not move")
    direction = 1 if deviation > 0 else -1
    rop, peak_time = abs(deviation), times[peak]
    # Only a strict local extreme is refined; a step or a plateau keeps its sample
    neighbours = [abs(values[index] - quiet) for index in (peak - 1, peak + 1)] if first < peak < last - 1 else []
    if neighbours and max(neighbours) < rop:
        (t0, t1, t2), (v0, v1, v2) = times[peak - 1:peak + 2], values[peak - 1:peak + 2]
        slope = (v1 - v0) / (t1 - t0)
        curvature = ((v2 - v1) / (t2 - t1) - slope) / (t2 - t0)
        if curvature != 0:
            vertex = (t0 + t1) / 2 - slope / (2 * curvature)
            if t0 < vertex < t2:
                fitted = v0 + slope * (vertex - t0) + curvature * (vertex - t0) * (vertex - t1)
                # Uneven steps can throw the vertex far above the samples; it may rise above the
                # top sample by no more than the larger drop to a neighbour
                fitted_rop = min(direction * (fitted - quiet), 2 * rop - min(neighbours))
                if fitted_rop > rop:
                    rop, peak_time = fitted_rop, vertex

    half = quiet + direction * rop / 2
    rising = None
    for index in range(first, peak + 1):
        if direction * (values[index] - half) >= 0:
            before = max(index - 1, 0)
            rising = crossing(times[before], values[before], times[index], values[index], half) \
                if index > first else times[index]
            break
    falling = None
    for index in range(peak + 1, last):
        if direction * (values[index] - half) < 0:
            falling = crossing(times[index - 1], values[index - 1], times[index], values[index], half)
            break
    if rising is None:
        raise DriftError(f"{node}: no leading half-height crossing")
    latched = falling is None
    return Response(node, quiet, rop, direction, peak_time, None if latched else falling - rising, latched)


def worst_response(responses):
    """The response with the largest ROP; ties go to the first node in sorted order."""
    if not responses:
        raise DriftError("no judged node")
    best = None
    for item in sorted(responses, key=lambda response: response.node):
        if not math.isfinite(item.rop):
            raise DriftError(f"{item.node}: ROP is not finite")
        if best is None or item.rop > best.rop:
            best = item
    return best


def read_wrdata(path, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, whose
    first column is the scale vector (time for a transient, v-sweep for a DC sweep)."""
    path = Path(path)
    if not path.is_file():
        raise DriftError(f"waveform file not found: {path}")
    with path.open() as handle:
        header = handle.readline().split()
        if not header or header[0] != scale:
            raise DriftError(f"{path}: first line is not a vector name header")
        names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in header]
        columns = [[] for _ in names]
        for line_number, line in enumerate(handle, start=2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(names):
                raise DriftError(f"{path} line {line_number}: {len(words)} values for {len(names)} vectors")
            try:
                numbers = [float(word) for word in words]
            except ValueError:
                raise DriftError(f"{path} line {line_number}: a value is not a number") from None
            for column, number in zip(columns, numbers):
                column.append(number)
    if not columns[0]:
        raise DriftError(f"{path}: no {scale} points")
    for name, column in zip(names, columns):
        if not all(math.isfinite(number) for number in column):
            raise DriftError(f"{path}: vector {name} is not finite")
    return {name.lower(): column for name, column in zip(names, columns)}

