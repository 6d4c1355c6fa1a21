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
from pathlib import Path

from . import DriftError, spice, waveform
from .states import state_name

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
    """One first-stage output of the receiver pin: its Miller capacitance to the pin as a
    curve of the pin voltage, the DC current into the node as a table of pin and node
    voltage, its own capacitance with whatever load it carries, and its quiet level."""

    node: str
    miller: Curve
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
    state: tuple = ()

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
    """The victim's largest deviation from its rail, in volts, its time and the victim's
    voltage there."""

    height: float
    time: float
    level: float = None


class _System:
    """The attacker and the victim's rail at one attack, in absolute voltages."""

    def __init__(self, receiver, attack):
        self.receiver, self.attack = receiver, attack
        self.stages = receiver.stages
        vdd = receiver.vdd
        self.start = 0.0 if receiver.sense == "VL" else vdd
        self.swing = vdd if receiver.sense == "VL" else -vdd

    def attacker(self, time):
        return self.start + self.swing * min(max(time / self.attack.ramp, 0.0), 1.0)


def _step(system, state, time, step):
    """One trapezoidal step of charge; Newton on the victim and the stage outputs.

    The Miller capacitance follows the pin voltage, so its charge is taken step by step: it
    moves Cm(v) times the step of (v - vo), with Cm at the mean pin voltage of the step, in
    equal and opposite parts on the pin and the output, so that no charge is lost between
    them. Each stage row couples only to the victim and itself, so the Jacobian is an arrow
    and is solved by elimination.
    """
    receiver, attack = system.receiver, system.attack
    v0, outputs0 = state[0], state[1:]
    va0, va1 = system.attacker(time), system.attacker(time + step)
    q0, _ = receiver.charge(v0)
    g0 = -(v0 - receiver.rail) / attack.resistance
    i0 = [stage.current(v0, vo)[0] for stage, vo in zip(system.stages, outputs0)]
    new = list(state)
    for _ in range(NEWTON_ITERATIONS):
        v1, outputs1 = new[0], new[1:]
        q1, c1 = receiver.charge(v1)
        g1 = -(v1 - receiver.rail) / attack.resistance
        residual = attack.coupling * ((v1 - va1) - (v0 - va0)) + q1 - q0 - step / 2 * (g1 + g0)
        diagonal = attack.coupling + c1 + step / (2 * attack.resistance)
        reduced_residual, reduced_diagonal = residual, diagonal
        rows = []
        for stage, vo0, vo1, current0 in zip(system.stages, outputs0, outputs1, i0):
            miller, miller_slope = stage.miller((v0 + v1) / 2)
            across = (v1 - vo1) - (v0 - vo0)
            residual_pin = miller * across
            reduced_residual += residual_pin
            # d(Cm(mean) * across)/dv1 and /dvo1
            pin_by_v = miller + miller_slope / 2 * across
            pin_by_o = -miller
            current1, current_by_v, current_by_o = stage.current(v1, vo1)
            r = stage.capacitance * (vo1 - vo0) - miller * across - step / 2 * (current1 + current0)
            d_victim = -pin_by_v - step / 2 * current_by_v
            d_own = stage.capacitance + miller - step / 2 * current_by_o
            if d_own <= 0:
                raise DriftError(f"{receiver.cell} {receiver.pin} {stage.node}: the step of {step:.3g} s is "
                                 "too long for the stage's own current")
            reduced_diagonal += pin_by_v
            rows.append((r, d_victim, d_own))
            reduced_residual -= pin_by_o * r / d_own
            reduced_diagonal -= pin_by_o * d_victim / d_own
        delta_v = -reduced_residual / reduced_diagonal
        deltas = [delta_v] + [-(r + d_victim * delta_v) / d_own for r, d_victim, d_own in rows]
        new = [value + delta for value, delta in zip(new, deltas)]
        if max(abs(delta) for delta in deltas) < NEWTON_TOLERANCE:
            return new
    raise DriftError(f"{receiver.cell} {receiver.pin} {receiver.sense} {attack.label()}: Newton did not "
                     f"converge at {time + step:.4g} s")


def _integrate(system, state, start, stop, steps):
    times, states = [start], [state]
    step = (stop - start) / steps
    for number in range(steps):
        state = _step(system, state, start + number * step, step)
        states.append(state)
        times.append(start + (number + 1) * step)
    return times, states


def quiet_state(receiver):
    """The victim at its rail and each stage output where its own current is zero there."""
    return [receiver.rail] + [dc_level(receiver, stage) for stage in receiver.stages]


def dc_level(receiver, stage):
    """The output level, nearest the measured quiet level, at which the stage's table gives
    no current with the pin at its rail. The table is linear in the output level between its
    points, so the root of the interval that holds it is exact."""
    outputs = stage.current.y
    currents = [stage.current(receiver.rail, level)[0] for level in outputs]
    roots = []
    for low, high, i_low, i_high in zip(outputs, outputs[1:], currents, currents[1:]):
        if i_low == 0:
            roots.append(low)
        elif i_low * i_high < 0:
            roots.append(low + (high - low) * i_low / (i_low - i_high))
    if currents[-1] == 0:
        roots.append(outputs[-1])
    if not roots:
        raise DriftError(f"{receiver.cell} {receiver.pin} {receiver.sense} {stage.node}: the stage's current "
                         "does not cross zero with the pin at its rail")
    return min(roots, key=lambda root: abs(root - stage.quiet))


def tail_time(receiver, attack):
    """How long the solver runs after the ramp: TAIL_TIME_CONSTANTS of R times the coupling
    and the receiver's static capacitance at its rail, and at least the ramp time."""
    _, static = receiver.charge(receiver.rail)
    total = attack.coupling + static + sum(stage.miller(receiver.rail)[0] for stage in receiver.stages)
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
    top = _top(receiver, states)
    if top == len(states) - 1:
        raise DriftError(f"{receiver.cell} {receiver.pin} {receiver.sense} {attack.label()}: the victim "
                         "is still moving at the end of the run")
    for _ in range(PEAK_REFINEMENTS):
        if top == 0:
            break
        # the steps on either side of the peak sample, again in PEAK_STEPS steps each; at
        # the end of a refined stretch only the step before it is there
        before = _integrate(system, states[top - 1], times[top - 1], times[top], PEAK_STEPS)
        if top + 1 < len(states):
            after = _integrate(system, before[1][-1], times[top], times[top + 1], PEAK_STEPS)
            times, states = before[0] + after[0][1:], before[1] + after[1][1:]
        else:
            times, states = before
        top = _top(receiver, states)
    return Peak(abs(states[top][0] - receiver.rail), times[top], states[top][0])


def _top(receiver, states):
    return max(range(len(states)), key=lambda number: abs(states[number][0] - receiver.rail))


def closed_form_peak(vdd, resistance, coupling, capacitance, ramp):
    """Peak of a linear victim (q_s = C v, no Miller part, no stage) under a ramp: it is reached
    at the ramp's end, R Cc VDD / tr (1 - exp(-tr / tau)) with tau = R (Cc + C)."""
    tau = resistance * (coupling + capacitance)
    return resistance * coupling * vdd / ramp * (1 - math.exp(-ramp / tau))


# Comparison with ngspice

RESISTANCES = (1e3, 3e3, 10e3)
COUPLINGS = (1e-15, 3e-15, 10e-15)
RAMPS = (20e-12, 100e-12, 400e-12)
GATE_LIMIT = 0.4
ATTACK_START = 100e-12
SETTLE_TIME_CONSTANTS = 20
SETTLE_LOAD = 10e-15
STEPS_PER_TIME = 10


def attacks():
    return [Attack(resistance, coupling, ramp) for resistance in RESISTANCES for coupling in COUPLINGS
            for ramp in RAMPS]


@dataclass(frozen=True)
class Case:
    """One pin and sense in its side state under one attack."""

    pin: str
    sense: str
    state: tuple
    attack: Attack

    def label(self):
        return f"{self.pin} {self.sense} state {state_name(self.state)} {self.attack.label()}"


class Deck:
    """One DUT slot for each pin, sense and side state, one round for each attack.

    Each slot's pin is the victim net: R to the quiet rail, Cc to its attacker's ramp. The
    cell output carries the reference load. Between rounds alter changes R, Cc and the ramp,
    so the subcircuits are expanded once per process. A round holds one attack, so that its
    time step and stop time are that attack's own.
    """

    def __init__(self, cell, cases, load):
        self.cell = cell
        self.load = load
        self.cases = list(cases)
        families = sorted({(case.pin, case.sense, case.state) for case in self.cases})
        self.slots = [(family, 0) for family in families]
        by_attack = {}
        for case in self.cases:
            by_attack.setdefault(case.attack, {})[families.index((case.pin, case.sense, case.state))] = case
        self.rounds = [by_attack[attack] for attack in sorted(by_attack, key=lambda attack: (
            min(attack.ramp, attack.resistance * attack.coupling), attack.ramp, attack.resistance, attack.coupling))]
        self.includes = {Path(cell.netlist).resolve()}
        self.instances = []
        self._build()

    def _pwl(self, case):
        vdd = self.cell.vdd
        start, end = (0.0, vdd) if case.sense == "VL" else (vdd, 0.0)
        times = [0.0, ATTACK_START, ATTACK_START + case.attack.ramp]
        return " ".join(f"{spice.number(time)} {spice.number(level)}" for time, level in
                        zip(times, (start, start, end)))

    @staticmethod
    def window_end(case):
        """The ramp, then SETTLE_TIME_CONSTANTS of R (Cc + SETTLE_LOAD). The peak comes at the
        ramp's end or soon after, so it lies well inside even on clkinv_8 A, whose pin holds
        about 20 fF, twice SETTLE_LOAD."""
        attack = case.attack
        return ATTACK_START + attack.ramp + SETTLE_TIME_CONSTANTS * attack.resistance * (attack.coupling + SETTLE_LOAD)

    def _build(self):
        cell = self.cell
        first = self.rounds[0]
        for index, ((pin, sense, state), _) in enumerate(self.slots):
            dut, case = f"s{index}", first[index]
            self.instances += [
                f"* slot {index}: {pin} {sense} state {state_name(state)}",
                f"va_{dut} att_{dut} 0 pwl({self._pwl(case)})",
                f"cc_{dut} att_{dut} in_{dut} {spice.number(case.attack.coupling)}",
                f"rv_{dut} in_{dut} {'vdd' if sense == 'VH' else '0'} {spice.number(case.attack.resistance)}",
                f"x{dut} {' '.join(cell.port_nets(dut, pin, f'in_{dut}', dict(state)))} {cell.subckt.name}",
                *cell.hold_stored(dut, pin, 0 if sense == "VL" else 1, state)]
            for port in cell.outputs:
                self.instances.append(f"cl_{dut}_{port.lower()} {cell.net(dut, port)} 0 {spice.number(self.load)}")
            self.instances.append("")

    def waveform(self, round_index, group):
        return f"victim_{round_index}_{group}.dat"

    def control(self):
        lines = []
        current = dict(self.rounds[0])
        for round_index, assignment in enumerate(self.rounds):
            lines.append(f"* round {round_index}")
            for index, case in assignment.items():
                before = current[index]
                if self._pwl(case) != self._pwl(before):
                    lines.append(f"alter @va_s{index}[pwl] = [ {self._pwl(case)} ]")
                if case.attack.coupling != before.attack.coupling:
                    lines.append(f"alter cc_s{index} = {spice.number(case.attack.coupling)}")
                if case.attack.resistance != before.attack.resistance:
                    lines.append(f"alter rv_s{index} = {spice.number(case.attack.resistance)}")
                current[index] = case
            # The step resolves the ramp and the victim's time constant, which is at least R Cc:
            # 20 steps of the ramp alone put the plateau of a slow ramp 4% high at R 10 kOhm
            step = min(min(case.attack.ramp, case.attack.resistance * case.attack.coupling)
                       for case in assignment.values()) / STEPS_PER_TIME
            # a few steps past the last window, so that the run covers it whatever rounding
            stop = max(self.window_end(case) for case in assignment.values()) + 4 * step
            lines.append(f"tran {spice.number(step)} {spice.number(stop)} 0 {spice.number(step)}")
            nets = [f"v(in_s{index})" for index in assignment]
            for group, vectors in enumerate(waveform.groups(nets)):
                lines.append(f"wrdata {self.waveform(round_index, group)} {' '.join(vectors)}")
            lines.append("destroy all")
        return "\n".join(lines)

    def text(self):
        cell = self.cell
        title = (f"{cell.cell} ({cell.method}), {len(self.cases)} cases in {len(self.slots)} slots and "
                 f"{len(self.rounds)} rounds")
        return cell.deck(spice.repo_root() / "decks" / "victim.sp", title, self.includes, self.instances,
                         self.control())


def simulate(cell, cases, load, run_dir, name="victim"):
    """ngspice peak of each case, in one process: {case: Peak}."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = Deck(cell, cases, load)
    found = {}
    try:
        output = spice.run(deck.text(), run_dir, name=name)
        for round_index, assignment in enumerate(deck.rounds):
            columns = {}
            for group in range(waveform.group_count(len(assignment))):
                columns.update(waveform.read_wrdata(run_dir / deck.waveform(round_index, group)))
            for index, case in assignment.items():
                net = f"in_s{index}"
                if net not in columns:
                    raise DriftError(f"{cell.cell} {case.label()}: {net} was not written (log {output.log})")
                try:
                    seen = waveform.response(case.pin, columns["time"], columns[net], ATTACK_START,
                                         deck.window_end(case))
                except DriftError as error:
                    raise DriftError(f"{cell.cell} {case.label()}: no peak: {error}") from None
                found[case] = Peak(seen.rop, seen.peak_time, seen.quiet + seen.direction * seen.rop)
    finally:
        for stale in run_dir.glob("victim_*.dat"):
            stale.unlink()
    return found, {"cases": len(deck.cases), "transients": len(deck.rounds), "seconds": output.seconds}


# The gate

@dataclass(frozen=True)
class Comparison:
    """The solver's peak against ngspice's at one case."""

    cell: str
    case: Case
    predicted: float
    simulated: float

    def gated(self, vdd):
        """Gated where either peak is at or below GATE_LIMIT of VDD. Either, so that a solver
        that overpredicts cannot empty its own gate."""
        return min(self.predicted, self.simulated) <= GATE_LIMIT * vdd

    @property
    def ratio(self):
        return waveform.error_ratio(self.simulated, self.predicted)


@dataclass
class Verdict:
    gated: list
    ungated: list
    worst: Comparison
    empty: list


def judge(comparisons, vdd):
    """Split the comparisons at the gate and find the worst gated one. Every pin and sense must
    have a gated comparison; those without one are listed in `empty`."""
    if not comparisons:
        raise DriftError("no victim comparison to judge")
    gated = [item for item in comparisons if item.gated(vdd)]
    ungated = [item for item in comparisons if not item.gated(vdd)]
    families = {(item.cell, item.case.pin, item.case.sense) for item in comparisons}
    covered = {(item.cell, item.case.pin, item.case.sense) for item in gated}
    worst = max(gated, key=lambda item: item.ratio) if gated else None
    return Verdict(gated, ungated, worst, sorted(families - covered))
