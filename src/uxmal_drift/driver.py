"""The driver waveforms: the shapes of the input edges that the timing tables are measured with.

A cell's input is driven by another cell, whose output edge rounds off at its start and approaches
the rail slowly at its end. The tables are measured with that shape, stretched so that its time
between the library's slew thresholds is the table's input transition, and the written library
declares it as its default normalized_driver_waveform. A cell and corner of RAMP_CELLS is measured
with the kit's straight ramp instead, and its input pins name that waveform (driver_waveform_rise
and driver_waveform_fall). signoff reads both from the library, so that each arc is simulated
again with the edge it was measured with.
"""

import math

from . import DriftError, waveform

# Printed by `uxmal-drift driver-waveform` (doc/results.rst, run 74): the mean of the rising and
# the falling edges of stages 5 to 11 of a fanout-of-4 chain of the kit's inv_1 at tt, as (time,
# share of the swing), time in units of the edge's 20% to 80% time from the start of the edge.
SHAPE = ((0.0, 0.0), (0.1833, 0.02), (0.2934, 0.05), (0.4046, 0.1), (0.58, 0.2), (0.738, 0.3), (0.8948, 0.4),
         (1.0576, 0.5), (1.2239, 0.6), (1.3908, 0.7), (1.58, 0.8), (1.7012, 0.85), (1.8758, 0.9), (2.0712, 0.93),
         (2.2639, 0.95), (2.5078, 0.97), (2.6962, 0.98), (3.06, 0.99), (3.8319, 0.995), (6.17, 1.0))

# A straight ramp, the kit's own driver waveform
RAMP = ((0.0, 0.0), (1.0, 1.0))

# The name under which the written library declares RAMP (driver_waveform_name), as the kit does;
# SHAPE is the library's default normalized_driver_waveform and has no name.
RAMP_NAME = "ramp"

# The cells and corners whose input pins declare RAMP (driver_waveform_rise and _fall) and whose
# tables are measured with it; every other cell and corner takes SHAPE. A cell and corner belongs
# here only where it misses the kit median with SHAPE and meets both the kit median and the path
# bound with RAMP (doc/method.rst, Driver waveform). None does: nand3_1 at tt, the one that misses
# the kit median with SHAPE alone, misses the path bound with RAMP on its chain driven on A.
RAMP_CELLS = frozenset()


def shape_of(cell, corner):
    """The input edge that a cell's tables are measured with at a corner, and that its pins declare."""
    return RAMP if (cell, corner) in RAMP_CELLS else SHAPE


def declared_name(cell, corner):
    """The driver_waveform_name that a cell's input pins name at a corner; None for the default."""
    return RAMP_NAME if shape_of(cell, corner) is RAMP else None

# The shares at which `driver-waveform` samples the mean edge
SHARES = (0.0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.93, 0.95, 0.97, 0.98, 0.99,
          0.995, 1.0)


def check(shape):
    """A shape starts at share 0 and time 0, rises strictly in time and share, and ends at share 1."""
    if len(shape) < 2:
        raise DriftError(f"driver waveform has {len(shape)} points, at least 2 needed")
    if shape[0] != (0.0, 0.0) or shape[-1][1] != 1.0:
        raise DriftError("driver waveform does not run from share 0 at time 0 to share 1")
    for (time, share), (next_time, next_share) in zip(shape, shape[1:]):
        if not (math.isfinite(next_time) and next_time > time and next_share > share):
            raise DriftError(f"driver waveform is not strictly rising at ({next_time:g}, {next_share:g})")
    return shape


def time_at(shape, share):
    """Time at which the shape reaches a share, linear between its points."""
    for (time, level), (next_time, next_level) in zip(shape, shape[1:]):
        if level <= share <= next_level:
            return time + (share - level) * (next_time - time) / (next_level - level)
    raise DriftError(f"share {share:g} is outside the driver waveform")


def scale(slew, thresholds, edge, shape=None):
    """Seconds per unit of the shape's time, for an edge whose slew is read between the
    library's thresholds (the table's input transition)."""
    shape = check(shape or SHAPE)
    low = thresholds[f"slew_lower_{edge}"] / 100.0
    high = thresholds[f"slew_upper_{edge}"] / 100.0
    return slew * thresholds["slew_derate"] / (time_at(shape, high) - time_at(shape, low))


def duration(slew, thresholds, edge, shape=None):
    """Time from the start of an input edge to its end at the other rail."""
    shape = check(shape or SHAPE)
    return shape[-1][0] * scale(slew, thresholds, edge, shape)


def edge_points(start, slew, vdd, thresholds, edge, shape=None):
    """(time, volts) of one input edge that starts at `start`; a fall runs from VDD to 0."""
    shape = check(shape or SHAPE)
    factor = scale(slew, thresholds, edge, shape)
    points = []
    for time, share in shape:
        level = share if edge == "rise" else 1.0 - share
        points.append((start + time * factor, level * vdd))
    return points


def mean_shape(edges, shares=SHARES):
    """The shape of the mean of measured edges: each edge is (times, shares) rising from 0 to 1
    over its own 20% to 80% time, taken on a common normalized time, then sampled at `shares`.

    Each edge's time is taken from its 20% crossing in units of its 20-80% time, its share is
    clipped to [0, 1] and made monotonic, so that the Miller kick before an edge and ringing at
    its end do not enter the shape. The shape starts where the mean last lies within 0.1% of the
    swing of its first rail and ends where it first comes within 0.1% of the other.
    """
    if not edges:
        raise DriftError("no edge to take the driver waveform from")
    grid = [-2.0 + 0.01 * step for step in range(1001)]
    normalized = []
    for times, levels in edges:
        first = _crossing(times, levels, 0.2)
        last = _crossing(times, levels, 0.8)
        if first is None or last is None or last <= first:
            raise DriftError("an edge of the driver waveform does not pass 20% and 80% in order")
        width = last - first
        running, curve = 0.0, []
        for unit in grid:
            share = waveform.at(times, levels, first + unit * width)
            running = max(running, min(max(share, 0.0), 1.0))
            curve.append(running)
        normalized.append(curve)
    mean = [sum(curve[index] for curve in normalized) / len(normalized) for index in range(len(grid))]
    points = []
    for share in shares:
        if share == 0.0:
            index = max((index for index, value in enumerate(mean) if value <= 0.001), default=None)
            if index is None:
                raise DriftError("the mean edge has left its rail 2 slews before its 20% point")
        elif share == 1.0:
            index = min((index for index, value in enumerate(mean) if value >= 0.999), default=None)
            if index is None:
                raise DriftError("the mean edge does not reach 99.9% of its swing within 8 slews")
        else:
            index = None
        if index is not None:
            points.append((grid[index], share))
            continue
        points.append((_crossing(grid, mean, share), share))
    origin = points[0][0]
    return tuple((round(time - origin, 4), share) for time, share in points)


def _crossing(times, values, level):
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            return times[index - 1] + (level - before) * (times[index] - times[index - 1]) / (after - before)
    return None

