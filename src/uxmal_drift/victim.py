"""Victim-net solver: the bump that a ramping attacker couples onto a quiet net held by a
driver of resistance R, with the receiver pin modelled as its first stage.

    Cc d(v - va)/dt + dq_s(v)/dt + sum_k Cm_k d(v - vo_k)/dt = -(v - rail) / R
    C_o,k dvo_k/dt + Cm_k d(vo_k - v)/dt = I_k(v, vo_k)

v is the victim net (the receiver pin), va the attacker, vo_k the first-stage outputs of the
pin. VL holds the victim at ground with the attacker rising, VH at VDD with the attacker
falling. The equations are integrated in charge form with the trapezoidal rule on a fixed
count of steps, so that the charge on each node is conserved from step to step.
"""

import bisect
import math
from dataclasses import dataclass

from . import DriftError

SENSES = ("VL", "VH")

RAMP_STEPS = 400
TAIL_STEPS = 800
TAIL_TIME_CONSTANTS = 8
PEAK_REFINEMENTS = 4
PEAK_STEPS = 16
NEWTON_ITERATIONS = 50
NEWTON_TOLERANCE = 1e-9


def _ascending(values, name, item):
    if len(values) < 2 or any(low >= high for low, high in zip(values, values[1:])):
        raise DriftError(f"{item}: {name} is not ascending with two or more values")
    if not all(math.isfinite(value) for value in values):
        raise DriftError(f"{item}: {name} holds a value that is not finite")


@dataclass(frozen=True)
class Curve:
    """A piecewise-linear curve y(x) on ascending x; no extrapolation."""

    x: tuple
    y: tuple
    item: str = "curve"

    def __post_init__(self):
        if len(self.x) != len(self.y):
            raise DriftError(f"{self.item}: {len(self.x)} abscissae for {len(self.y)} values")
        _ascending(self.x, "its abscissa", self.item)
        if not all(math.isfinite(value) for value in self.y):
            raise DriftError(f"{self.item}: a value is not finite")

    def _interval(self, x):
        if not self.x[0] <= x <= self.x[-1]:
            raise DriftError(f"{self.item}: {x:.6g} lies outside {self.x[0]:.6g} to {self.x[-1]:.6g}")
        return min(max(bisect.bisect_right(self.x, x), 1), len(self.x) - 1)

    def __call__(self, x):
        """Value and slope at x."""
        upper = self._interval(x)
        x0, x1 = self.x[upper - 1], self.x[upper]
        y0, y1 = self.y[upper - 1], self.y[upper]
        slope = (y1 - y0) / (x1 - x0)
        return y0 + slope * (x - x0), slope


@dataclass(frozen=True)
class Surface:
    """A bilinear table z(x, y) on ascending x and y, z[i][j] at (x[i], y[j]); no extrapolation."""

    x: tuple
    y: tuple
    z: tuple
    item: str = "table"

    def __post_init__(self):
        _ascending(self.x, "its first index", self.item)
        _ascending(self.y, "its second index", self.item)
        if len(self.z) != len(self.x) or any(len(row) != len(self.y) for row in self.z):
            raise DriftError(f"{self.item}: the values are not {len(self.x)} by {len(self.y)}")
        if not all(math.isfinite(value) for row in self.z for value in row):
            raise DriftError(f"{self.item}: a value is not finite")

    def __call__(self, x, y):
        """Value and the two partial slopes at (x, y)."""
        for value, axis, name in ((x, self.x, "first"), (y, self.y, "second")):
            if not axis[0] <= value <= axis[-1]:
                raise DriftError(f"{self.item}: {value:.6g} lies outside the {name} index, "
                                 f"{axis[0]:.6g} to {axis[-1]:.6g}")
        i = min(max(bisect.bisect_right(self.x, x), 1), len(self.x) - 1)
        j = min(max(bisect.bisect_right(self.y, y), 1), len(self.y) - 1)
        x0, x1, y0, y1 = self.x[i - 1], self.x[i], self.y[j - 1], self.y[j]
        u, w = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
        z00, z01, z10, z11 = self.z[i - 1][j - 1], self.z[i - 1][j], self.z[i][j - 1], self.z[i][j]
        value = (1 - u) * (1 - w) * z00 + (1 - u) * w * z01 + u * (1 - w) * z10 + u * w * z11
        slope_x = ((1 - w) * (z10 - z00) + w * (z11 - z01)) / (x1 - x0)
        slope_y = ((1 - u) * (z01 - z00) + u * (z11 - z10)) / (y1 - y0)
        return value, slope_x, slope_y


@dataclass(frozen=True)
class Stage:
    """One first-stage output of the receiver pin: Miller capacitance to the pin, the DC
    current into the node as a table of pin and node voltage, its own capacitance with
    whatever load it carries, and its quiet level."""

    node: str
    miller: float
    current: Surface
    capacitance: float
    quiet: float


@dataclass(frozen=True)
class Receiver:
    """A receiver pin for one sense: the static charge curve q_s(v) with every first-stage
    output clamped at its quiet level and the Miller part taken out, and its stages."""

    cell: str
    pin: str
    sense: str
    vdd: float
    charge: Curve
    stages: tuple = ()

    def __post_init__(self):
        if self.sense not in SENSES:
            raise DriftError(f"{self.cell} {self.pin}: sense {self.sense!r} is not VL or VH")
        for stage in self.stages:
            if stage.capacitance <= 0:
                raise DriftError(f"{self.cell} {self.pin} {stage.node}: capacitance {stage.capacitance:.6g} F "
                                 "is not positive")

    @property
    def rail(self):
        return 0.0 if self.sense == "VL" else self.vdd


@dataclass(frozen=True)
class Attack:
    """Driver resistance of the victim, coupling capacitance and attacker ramp time."""

    resistance: float
    coupling: float
    ramp: float

    def label(self):
        return (f"R {self.resistance / 1e3:g} kOhm, Cc {self.coupling * 1e15:g} fF, "
                f"tr {self.ramp * 1e12:g} ps")


@dataclass(frozen=True)
class Peak:
    """The victim's largest deviation from its rail, in volts, and its time."""

    height: float
    time: float


class _System:
    """The charges and currents of the equations at one attack, in absolute voltages."""

    def __init__(self, receiver, attack):
        self.receiver, self.attack = receiver, attack
        self.stages = receiver.stages
        vdd = receiver.vdd
        self.start = 0.0 if receiver.sense == "VL" else vdd
        self.swing = vdd if receiver.sense == "VL" else -vdd

    def attacker(self, time):
        return self.start + self.swing * min(max(time / self.attack.ramp, 0.0), 1.0)

    def charges(self, state, time):
        """Node charges and their slopes against the victim and each stage output."""
        v, outputs = state[0], state[1:]
        q_static, c_static = self.receiver.charge(v)
        pin = self.attack.coupling * (v - self.attacker(time)) + q_static
        pin_slope = self.attack.coupling + c_static
        nodes = []
        for stage, vo in zip(self.stages, outputs):
            pin += stage.miller * (v - vo)
            pin_slope += stage.miller
            nodes.append(stage.capacitance * vo + stage.miller * (vo - v))
        return pin, pin_slope, nodes

    def currents(self, state):
        """Currents into each node and their slopes against the victim and its own output."""
        v, outputs = state[0], state[1:]
        pin = -(v - self.receiver.rail) / self.attack.resistance
        nodes = []
        for stage, vo in zip(self.stages, outputs):
            nodes.append(stage.current(v, vo))
        return pin, -1 / self.attack.resistance, nodes


def _step(system, state, time, step):
    """One trapezoidal step of charge; Newton on the victim and the stage outputs."""
    q_pin, _, q_nodes = system.charges(state, time)
    i_pin, _, i_nodes = system.currents(state)
    after = time + step
    new = list(state)
    for _ in range(NEWTON_ITERATIONS):
        q1_pin, dq_pin, q1_nodes = system.charges(new, after)
        i1_pin, di_pin, i1_nodes = system.currents(new)
        residual = q1_pin - q_pin - step / 2 * (i1_pin + i_pin)
        diagonal = dq_pin - step / 2 * di_pin
        # Arrow-shaped Jacobian: each stage row couples only to the victim and itself
        reduced_residual, reduced_diagonal = residual, diagonal
        rows = []
        for stage, q1, q0, (i1, di_v, di_o), (i0, _, _) in zip(system.stages, q1_nodes, q_nodes, i1_nodes,
                                                                 i_nodes):
            r = q1 - q0 - step / 2 * (i1 + i0)
            d_victim = -stage.miller - step / 2 * di_v
            d_own = stage.capacitance + stage.miller - step / 2 * di_o
            if d_own <= 0:
                raise DriftError(f"{system.receiver.cell} {system.receiver.pin} {stage.node}: the step of "
                                 f"{step:.3g} s is too long for the stage's own current")
            rows.append((r, d_victim, d_own))
            # victim row: d(pin residual)/d(vo) = -Cm
            reduced_residual -= -stage.miller * r / d_own
            reduced_diagonal -= -stage.miller * d_victim / d_own
        delta_v = -reduced_residual / reduced_diagonal
        deltas = [delta_v] + [-(r + d_victim * delta_v) / d_own for r, d_victim, d_own in rows]
        new = [value + delta for value, delta in zip(new, deltas)]
        if max(abs(delta) for delta in deltas) < NEWTON_TOLERANCE:
            return new
    raise DriftError(f"{system.receiver.cell} {system.receiver.pin} {system.receiver.sense} "
                     f"{system.attack.label()}: Newton did not converge at {after:.4g} s")


def _integrate(system, state, start, stop, steps):
    times, states = [start], [state]
    step = (stop - start) / steps
    for number in range(steps):
        state = _step(system, state, start + number * step, step)
        states.append(state)
        times.append(start + (number + 1) * step)
    return times, states


def quiet_state(receiver):
    return [receiver.rail] + [stage.quiet for stage in receiver.stages]


def tail_time(receiver, attack):
    """How long the solver runs after the ramp: TAIL_TIME_CONSTANTS of R times the coupling
    and the receiver's static capacitance at its rail, and at least the ramp time."""
    _, static = receiver.charge(receiver.rail)
    total = attack.coupling + static + sum(stage.miller for stage in receiver.stages)
    return max(TAIL_TIME_CONSTANTS * attack.resistance * total, attack.ramp)


def solve(receiver, attack):
    """The victim's peak deviation from its rail and its time.

    RAMP_STEPS steps cover the ramp, so that its end is a step, and TAIL_STEPS the decay
    after it. The peak sample is then refined PEAK_REFINEMENTS times by integrating the two
    steps around it again in PEAK_STEPS steps each.
    """
    system = _System(receiver, attack)
    state = quiet_state(receiver)
    times, states = _integrate(system, state, 0.0, attack.ramp, RAMP_STEPS)
    tail_times, tail_states = _integrate(system, states[-1], attack.ramp, attack.ramp + tail_time(receiver, attack),
                                         TAIL_STEPS)
    times += tail_times[1:]
    states += tail_states[1:]
    for _ in range(PEAK_REFINEMENTS):
        top = _top(receiver, states)
        if top == len(states) - 1:
            raise DriftError(f"{receiver.cell} {receiver.pin} {receiver.sense} {attack.label()}: the victim "
                             "is still moving at the end of the run")
        if top == 0:
            break
        before = _integrate(system, states[top - 1], times[top - 1], times[top], PEAK_STEPS)
        after = _integrate(system, before[1][-1], times[top], times[top + 1], PEAK_STEPS)
        times = before[0] + after[0][1:]
        states = before[1] + after[1][1:]
    top = _top(receiver, states)
    return Peak(abs(states[top][0] - receiver.rail), times[top])


def _top(receiver, states):
    return max(range(len(states)), key=lambda number: abs(states[number][0] - receiver.rail))


def closed_form_peak(vdd, resistance, coupling, capacitance, ramp):
    """Peak of a linear victim (q_s = C v, no Miller part, no stage) under a ramp: it is reached
    at the ramp's end, R Cc VDD / tr (1 - exp(-tr / tau)) with tau = R (Cc + C)."""
    tau = resistance * (coupling + capacitance)
    return resistance * coupling * vdd / ramp * (1 - math.exp(-ramp / tau))
