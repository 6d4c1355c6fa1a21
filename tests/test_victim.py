import math

import pytest

from uxmal_drift import DriftError, victim

VDD = 1.8


def linear_receiver(capacitance, sense="VL", stages=()):
    return victim.Receiver("nokit_cell", "A", sense, VDD, victim.Curve((0.0, VDD), (0.0, capacitance * VDD)),
                           tuple(stages))


# Hand calculation: q_s = C v, no Miller part, no stage

@pytest.mark.parametrize("sense", victim.SENSES)
@pytest.mark.parametrize("resistance, coupling, capacitance, ramp", [
    (10e3, 1e-15, 2e-15, 20e-12),
    (1e3, 10e-15, 2e-15, 400e-12),
    (3e3, 3e-15, 5e-15, 100e-12),
])
def test_linear_victim_matches_the_closed_form(sense, resistance, coupling, capacitance, ramp):
    peak = victim.solve(linear_receiver(capacitance, sense), victim.Attack(resistance, coupling, ramp))
    hand = victim.closed_form_peak(VDD, resistance, coupling, capacitance, ramp)
    assert peak.height == pytest.approx(hand, rel=1e-3)


def test_closed_form_by_hand():
    # R 10 kOhm, Cc 1 fF, C 2 fF, tr 20 ps: tau = 30 ps,
    # 10e3 * 1e-15 * 1.8 / 20e-12 * (1 - exp(-2/3)) = 0.9 * 0.486583 = 0.437925 V
    assert victim.closed_form_peak(VDD, 10e3, 1e-15, 2e-15, 20e-12) == pytest.approx(0.437925, abs=1e-6)


@pytest.mark.parametrize("wrong", ["coupling", "capacitance"])
def test_a_factor_of_two_misses_the_closed_form(wrong):
    resistance, coupling, capacitance, ramp = 10e3, 1e-15, 2e-15, 20e-12
    hand = victim.closed_form_peak(VDD, resistance, coupling, capacitance, ramp)
    if wrong == "coupling":
        coupling *= 2
    else:
        capacitance *= 2
    peak = victim.solve(linear_receiver(capacitance), victim.Attack(resistance, coupling, ramp))
    assert peak.height != pytest.approx(hand, rel=1e-3)


def test_the_victim_moves_with_the_attacker_in_each_sense():
    attack = victim.Attack(10e3, 1e-15, 20e-12)
    low = victim.solve(linear_receiver(2e-15, "VL"), attack)
    high = victim.solve(linear_receiver(2e-15, "VH"), attack)
    assert low.height == pytest.approx(high.height, rel=1e-9)
    # the peak is a deviation from the rail: VL rises from 0, VH falls from VDD
    system = victim._System(linear_receiver(2e-15, "VH"), attack)
    assert system.attacker(0.0) == VDD and system.attacker(attack.ramp) == 0.0
    assert victim.quiet_state(linear_receiver(2e-15, "VH"))[0] == VDD


def test_peak_at_the_end_of_the_ramp():
    peak = victim.solve(linear_receiver(2e-15), victim.Attack(10e3, 1e-15, 20e-12))
    assert peak.time == pytest.approx(20e-12, rel=1e-9)


# Interpolation

def corner_surface():
    # every corner differs
    return victim.Surface((0.0, 1.0, 2.0), (0.0, 0.5, 1.5), ((1.0, 2.0, 4.0), (3.0, 5.0, 8.0), (6.0, 9.0, 15.0)))


@pytest.mark.parametrize("x, y, expected", [
    # off the grid in both axes, first cell: 1 + 0.5*2 ... bilinear by hand
    (0.5, 0.25, 0.25 * 1.0 + 0.25 * 2.0 + 0.25 * 3.0 + 0.25 * 5.0),
    # last interval of both axes
    (1.5, 1.0, 0.25 * 5.0 + 0.25 * 8.0 + 0.25 * 9.0 + 0.25 * 15.0),
    # off the grid in x only, on it in y
    (1.25, 0.5, 0.75 * 5.0 + 0.25 * 9.0),
])
def test_surface_off_the_grid(x, y, expected):
    value, _, _ = corner_surface()(x, y)
    assert value == pytest.approx(expected)


def test_surface_slopes():
    value, slope_x, slope_y = corner_surface()(1.5, 1.0)
    # d/dx at y = 1.0 (w = 0.5): between (5 + 8)/2 = 6.5 and (9 + 15)/2 = 12
    assert slope_x == pytest.approx(5.5)
    # d/dy at x = 1.5 (u = 0.5): between (5 + 9)/2 = 7 and (8 + 15)/2 = 11.5, over 1.0
    assert slope_y == pytest.approx(4.5)


@pytest.mark.parametrize("x, y", [(-0.1, 0.5), (2.1, 0.5), (1.0, 1.6), (1.0, -0.01)])
def test_surface_does_not_extrapolate(x, y):
    with pytest.raises(DriftError, match="lies outside"):
        corner_surface()(x, y)


def test_curve_off_the_grid_and_in_the_last_interval():
    curve = victim.Curve((0.0, 1.0, 3.0), (0.0, 2.0, 3.0))
    assert curve(0.5) == pytest.approx((1.0, 2.0))
    assert curve(2.5) == pytest.approx((2.75, 0.5))
    with pytest.raises(DriftError, match="lies outside"):
        curve(3.01)


@pytest.mark.parametrize("x, y, message", [
    ((0.0, 1.0, 1.0), (0.0, 1.0, 2.0), "not ascending"),
    ((0.0,), (0.0,), "not ascending"),
    ((0.0, 1.0), (0.0, float("nan")), "not finite"),
    ((0.0, 1.0), (0.0,), "2 abscissae for 1 values"),
])
def test_garbled_curve_fails(x, y, message):
    with pytest.raises(DriftError, match=message):
        victim.Curve(x, y, item="nokit_cell A q_s")


def test_garbled_surface_fails():
    with pytest.raises(DriftError, match="not 2 by 2"):
        victim.Surface((0.0, 1.0), (0.0, 1.0), ((1.0, 2.0),), item="nokit_cell A I")


# A stage: Miller capacitance and a linear output current

def linear_stage(miller, conductance, gain, capacitance, quiet=VDD):
    """I = g (quiet - vo) - gain g v: a linear first stage whose output sits at `quiet`."""
    axis = (-0.5, VDD + 0.5)
    values = tuple(tuple(conductance * (quiet - vo) - gain * conductance * v for vo in axis) for v in axis)
    return victim.Stage("y", victim.Curve(axis, (miller, miller)), victim.Surface(axis, axis, values), capacitance,
                        quiet)


def test_a_stage_with_no_miller_part_and_no_gain_changes_nothing():
    attack = victim.Attack(10e3, 1e-15, 20e-12)
    bare = victim.solve(linear_receiver(2e-15), attack)
    staged = victim.solve(linear_receiver(2e-15, stages=[linear_stage(0.0, 1e-4, 0.0, 5e-15)]), attack)
    assert staged.height == pytest.approx(bare.height, rel=1e-9)


def test_an_inverting_stage_with_miller_lowers_the_peak():
    # the output falls as the victim rises, so the Miller capacitance pulls the victim back
    attack = victim.Attack(10e3, 1e-15, 20e-12)
    bare = victim.solve(linear_receiver(2e-15), attack)
    staged = victim.solve(linear_receiver(2e-15, stages=[linear_stage(0.5e-15, 1e-4, 2.0, 5e-15)]), attack)
    assert staged.height < bare.height


def test_a_stage_that_leaves_its_table_fails():
    # a negative output conductance drives the node away for good, past the table's index
    stage = linear_stage(5e-15, -1e-3, 0.0, 1e-15, quiet=0.9)
    with pytest.raises(DriftError, match="lies outside the second index"):
        victim.solve(linear_receiver(2e-15, stages=[stage]), victim.Attack(10e3, 1e-15, 20e-12))


def test_the_victim_moves_toward_the_other_rail():
    attack = victim.Attack(10e3, 1e-15, 20e-12)
    low = victim.solve(linear_receiver(2e-15, "VL"), attack)
    high = victim.solve(linear_receiver(2e-15, "VH"), attack)
    assert low.level == pytest.approx(low.height)
    assert high.level == pytest.approx(VDD - high.height)


def test_an_uneven_charge_curve_tells_the_senses_apart():
    # 1 fF below VDD/2, 4 fF above: VL sees the small capacitance, VH the large one
    charge = victim.Curve((0.0, VDD / 2, VDD), (0.0, 1e-15 * VDD / 2, 1e-15 * VDD / 2 + 4e-15 * VDD / 2))
    attack = victim.Attack(10e3, 1e-15, 20e-12)
    low = victim.solve(victim.Receiver("nokit_cell", "A", "VL", VDD, charge), attack)
    high = victim.solve(victim.Receiver("nokit_cell", "A", "VH", VDD, charge), attack)
    assert low.height == pytest.approx(victim.closed_form_peak(VDD, 10e3, 1e-15, 1e-15, 20e-12), rel=1e-3)
    assert high.height == pytest.approx(victim.closed_form_peak(VDD, 10e3, 1e-15, 4e-15, 20e-12), rel=1e-3)


# The gate

def comparison(predicted, simulated, pin="A", sense="VL", cell="nokit_cell"):
    case = victim.Case(pin, sense, (), victim.Attack(10e3, 1e-15, 20e-12))
    return victim.Comparison(cell, case, predicted, simulated)


def test_overpredicted_point_with_a_low_ngspice_peak_stays_gated():
    # the solver says 0.8 VDD, ngspice 0.35 VDD: gated by ngspice's peak, and it misses
    item = comparison(0.8 * VDD, 0.35 * VDD)
    verdict = victim.judge([item], VDD)
    assert verdict.gated == [item] and verdict.worst is item and verdict.worst.ratio > 1


def test_underpredicted_point_is_gated_by_the_solver():
    item = comparison(0.35 * VDD, 0.8 * VDD)
    assert victim.judge([item], VDD).gated == [item]


def test_a_pin_with_no_gated_point_is_named():
    verdict = victim.judge([comparison(0.5, 0.5, pin="A"), comparison(0.9 * VDD, 0.95 * VDD, pin="B")], VDD)
    assert verdict.empty == [("nokit_cell", "B", "VL")]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_errors_in_both_orders(order):
    small, large = comparison(0.5, 0.51), comparison(0.5, 0.53)
    verdict = victim.judge([small, large][::order], VDD)
    assert verdict.worst is large


@pytest.mark.parametrize("predicted, simulated, over", [
    (0.5 * 1.0501, 0.5, True), (0.5 * 1.0499, 0.5, False),
    (0.05 + 0.0101, 0.05, True), (0.05 + 0.0099, 0.05, False),
])
def test_bound_just_past_and_inside(predicted, simulated, over):
    assert (comparison(predicted, simulated).ratio > 1) is over


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("smaller, gated", [(0.8, True), (0.801, False)])
def test_gate_at_its_limit(order, smaller, gated):
    # VDD 2 V puts 0.4 VDD at 0.8 V exactly; the other peak lies above the gate
    vdd = 2.0
    peaks = [smaller, 0.9][::order]
    item = comparison(*peaks)
    assert item.gated(vdd) is gated
    verdict = victim.judge([item], vdd)
    assert (verdict.gated, verdict.ungated) == (([item], []) if gated else ([], [item]))


def test_no_comparison_fails():
    with pytest.raises(DriftError, match="no victim comparison"):
        victim.judge([], VDD)


# The stage's own DC level

def two_root_stage(quiet):
    # with the pin at 0 V the current crosses zero at 0.3 V and at 1.5 V
    outputs = (-0.5, 0.3, 0.9, 1.5, 2.3)
    currents = (2e-6, 0.0, -1e-6, 0.0, 3e-6)
    table = victim.Surface((0.0, VDD), outputs, (currents, currents))
    return victim.Stage("y", victim.Curve((0.0, VDD), (0.1e-15, 0.1e-15)), table, 5e-15, quiet)


@pytest.mark.parametrize("quiet, level", [(0.35, 0.3), (1.4, 1.5)])
def test_stage_starts_at_the_root_nearest_its_quiet_level(quiet, level):
    receiver = linear_receiver(2e-15)
    assert victim.dc_level(receiver, two_root_stage(quiet)) == pytest.approx(level)


def test_root_between_table_points():
    table = victim.Surface((0.0, VDD), (0.0, 2.0), ((1e-6, -3e-6), (1e-6, -3e-6)))
    stage = victim.Stage("y", victim.Curve((0.0, VDD), (0.1e-15, 0.1e-15)), table, 5e-15, 0.4)
    assert victim.dc_level(linear_receiver(2e-15), stage) == pytest.approx(0.5)


def test_a_stage_without_a_dc_level_fails():
    table = victim.Surface((0.0, VDD), (0.0, 2.0), ((1e-6, 2e-6), (1e-6, 2e-6)))
    stage = victim.Stage("y", victim.Curve((0.0, VDD), (0.1e-15, 0.1e-15)), table, 5e-15, 0.4)
    with pytest.raises(DriftError, match="nokit_cell A VL y: the stage's current does not cross zero"):
        victim.dc_level(linear_receiver(2e-15), stage)
