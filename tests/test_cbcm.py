import math
from pathlib import Path

import numpy as np
import pytest

from fimra import cbcm, corners, fit, window


# error bound

@pytest.mark.parametrize("c_ref", [100.0, 3.0])
@pytest.mark.parametrize("sense", [1, -1])
def test_bound_two_percent(c_ref, sense):
    assert cbcm.bound_ratio(c_ref * (1 + sense * 0.0201), c_ref) > 1
    assert cbcm.bound_ratio(c_ref * (1 + sense * 0.0199), c_ref) < 1


@pytest.mark.parametrize("c_ref", [1.0, 2.4])
@pytest.mark.parametrize("sense", [1, -1])
def test_bound_floor(c_ref, sense):
    assert cbcm.bound_ratio(c_ref + sense * 0.0501, c_ref) > 1
    assert cbcm.bound_ratio(c_ref + sense * 0.0499, c_ref) < 1


def test_bound_floor_takes_over_below_2p5_ff():
    assert cbcm.bound_ratio(2.0 + 0.045, 2.0) == pytest.approx(0.9)
    assert cbcm.bound_ratio(3.0 + 0.054, 3.0) == pytest.approx(0.9)


@pytest.mark.parametrize("c, c_ref", [(math.nan, 10.0), (10.0, math.inf), (1.0, 0.0), (1.0, -2.0)])
def test_bound_refuses_garbage(c, c_ref):
    with pytest.raises(ValueError):
        cbcm.bound_ratio(c, c_ref)


# replica hand calculation

def test_replica_hand_default_pair():
    # 0.95 * 0.15 * 0.34 + 0.85 * 0.3 * 0.34 + 2 * (0.36 * 0.15 + 0.35 * 0.3)
    assert cbcm.replica_hand_ff(cbcm.SwitchPair()) == pytest.approx(0.45315, abs=1e-9)


def test_replica_hand_other_size():
    pair = cbcm.SwitchPair(nmos_width=2.0, pmos_width=3.0)
    # 0.95 * 0.68 + 0.85 * 1.02 + 2 * (0.72 + 1.05)
    assert cbcm.replica_hand_ff(pair) == pytest.approx(5.053, abs=1e-9)


# clock

def sampled(vector, stop):
    """Corner points of an ngspice PULSE, which are the simulator's own breakpoints."""
    low, high, delay, rise, fall, width, period = vector
    times, values = [min(delay, 0.0) - period], [low]
    start = delay
    while start < stop:
        for time, value in ((start, low), (start + rise, high), (start + rise + width, high),
                            (start + rise + width + fall, low)):
            times.append(time)
            values.append(value)
        start += period
    times.append(stop)
    values.append(low)
    return np.array(times), np.array(values)


def clock_overlap(clock, vdd=1.2):
    start, stop = clock.window()
    time1, phi1 = sampled(clock.phi1(vdd), stop + clock.period)
    time2, phi2 = sampled(clock.phi2(vdd), stop + clock.period)
    time = np.union1d(time1, time2)
    return cbcm.overlap_time(time, np.interp(time, time1, phi1), np.interp(time, time2, phi2), vdd, start, stop)


def test_clock_phases_do_not_overlap():
    assert clock_overlap(cbcm.Clock(10e6)) == 0.0


def test_clock_overlap_against_hand_calculation():
    # a dead time of -2 ns with 1 ns edges: phi1 starts to rise at h - d - e and passes 90%
    # of the supply at h - d - 0.1 e, phi2 passes 10% at h + d + 0.1 e, so each half period
    # has -2 d - 0.2 e = 3.8 ns of overlap
    clock = cbcm.Clock(10e6, edge=1e-9, dead=-2e-9)
    assert clock_overlap(clock) / cbcm.MEASURED_PERIODS == pytest.approx(2 * 3.8e-9, rel=1e-9, abs=0)


def test_clock_without_on_time_raises():
    with pytest.raises(ValueError):
        cbcm.Clock(100e6, edge=4e-9, dead=1e-9).on_time


@pytest.mark.parametrize("frequency", [1e6, 1.5e6, 10e6])
def test_steps_follow_the_edge_at_low_frequency(frequency):
    # the on time over 40 is 1 ns or more here, so the edge count of 0.4 ns holds the step
    clock = cbcm.Clock(frequency)
    assert clock.steps() == pytest.approx((0.4e-9, 0.4e-9), rel=1e-6, abs=0)
    assert clock.steps(cbcm.CAPPED_STEP) == pytest.approx((0.4e-9, cbcm.CAPPED_STEP), rel=1e-6, abs=0)


def test_steps_follow_the_on_time_at_high_frequency():
    # 25 MHz leaves 20 - 2 - 8 = 10 ns of on time, and 10 ns over 40 is below the edge count
    clock = cbcm.Clock(25e6)
    assert clock.on_time == pytest.approx(10e-9, rel=1e-6, abs=0)
    assert clock.steps() == pytest.approx((0.4e-9, 0.25e-9), rel=1e-6, abs=0)
    assert clock.steps(1e-9) == pytest.approx((0.4e-9, 0.25e-9), rel=1e-6, abs=0)


def test_run_stops_a_dead_time_past_the_window():
    clock = cbcm.Clock(1e6)
    assert clock.stop == pytest.approx(7e-6 + 1e-9)
    assert clock.stop > clock.window()[1]


# overlap between on intervals

@pytest.mark.parametrize("pmos_first", [True, False])
def test_overlap_either_order(pmos_first):
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    early = np.array([1.2, 0.0, 0.0, 0.0, 1.2, 1.2, 1.2])  # phi1 low from about 0.1 to 3.9
    late = np.array([0.0, 0.0, 0.0, 1.2, 1.2, 1.2, 0.0])  # phi2 high from about 2.1 to 5.9
    if pmos_first:
        phi1, phi2 = early, late
        expected = (4.0 - 0.1 * 1.0) - (2.0 + 0.1 * 1.0)
    else:
        phi1 = 1.2 - late
        phi2 = 1.2 - early
        expected = (3.0 + 0.9) - (2.0 + 0.1)
    overlap = cbcm.overlap_time(time, phi1, phi2, 1.2, 0.0, 6.0)
    assert overlap == pytest.approx(expected)


def test_overlap_clipped_to_window():
    time = np.array([0.0, 10.0])
    assert cbcm.overlap_time(time, np.zeros(2), np.full(2, 1.2), 1.2, 2.0, 5.0) == pytest.approx(3.0)


@pytest.mark.parametrize("time, wave", [
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 1.0]),
    ([0.0], [0.0]),
    ([0.0, 1.0], [0.0, 1.0, 2.0]),
])
def test_on_intervals_refuse_garbage(time, wave):
    with pytest.raises(ValueError):
        cbcm.on_intervals(time, wave, 0.5, above=True)


# reduction of one run

def test_reduce_against_hand_calculation():
    clock = cbcm.Clock(10e6)
    time = np.linspace(0, clock.stop, 2001)
    point = cbcm.reduce_cbcm(integrator_vectors(clock, time, 27e-15), clock, 1.2)
    assert point.c == pytest.approx(27.0, rel=1e-9, abs=0)
    assert point.c_replica == pytest.approx(1.5, rel=1e-9, abs=0)
    assert point.current_meas == pytest.approx(28.5e-15 * 1.2 * 10e6, rel=1e-9, abs=0)
    assert point.current == pytest.approx(27e-15 * 1.2 * 10e6, rel=1e-9, abs=0)
    assert point.overlap_ps == 0.0
    assert point.residual == pytest.approx(2e-3)
    assert point.charge_margin == pytest.approx(-math.log(2e-3 / 1.2) / 5)


def far_end(clock, time, high=1.2 - 1e-3, low=2e-3):
    """Far end at high through each PMOS half period and at low through each NMOS half."""
    return np.where(np.mod(time, clock.period) < clock.half, high, low)


def integrator_vectors(clock, time, line, replica=1.5e-15, vdd=1.2):
    """Integrators that climb by C V a period, reading 1 V per pC."""
    return {
        "time": time,
        "q_meas": (line + replica) * vdd * time / clock.period * 1e12,
        "q_rep": replica * vdd * time / clock.period * 1e12,
        "phi1": np.full_like(time, vdd),
        "phi2": np.zeros_like(time),
        "a_far": far_end(clock, time),
    }


@pytest.mark.parametrize("pmos, nmos", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_far_residual_takes_the_worse_window(pmos, nmos):
    clock = cbcm.Clock(10e6)
    time = np.linspace(0.0, clock.stop, 2001)
    residual = cbcm.far_residual(time, far_end(clock, time, 1.2 - pmos, nmos), clock, 1.2)
    assert residual == pytest.approx(3e-3)


def test_far_residual_of_an_overshoot_is_its_distance():
    clock = cbcm.Clock(10e6)
    time = np.linspace(0.0, clock.stop, 2001)
    assert cbcm.far_residual(time, far_end(clock, time, 1.2 + 4e-3, -1e-3), clock, 1.2) == pytest.approx(4e-3)


def test_window_ends_at_the_end_of_each_on_time():
    # 10 MHz: dead 1 ns, edge 4 ns, on time 40 ns; PMOS windows end 45 ns into a period, NMOS 95 ns
    ends = cbcm.window_ends(cbcm.Clock(10e6), 1.2)
    assert len(ends) == 2 * cbcm.MEASURED_PERIODS
    assert ends[0] == (pytest.approx(245e-9, rel=1e-6, abs=0), 1.2)
    assert ends[1] == (pytest.approx(295e-9, rel=1e-6, abs=0), 0.0)
    assert ends[-1] == (pytest.approx(695e-9, rel=1e-6, abs=0), 0.0)


def test_far_residual_refuses_a_short_run():
    clock = cbcm.Clock(10e6)
    time = np.linspace(0.0, 600e-9, 501)
    with pytest.raises(ValueError, match="no sample spans"):
        cbcm.far_residual(time, far_end(clock, time), clock, 1.2)


def test_reduce_refuses_short_run():
    clock = cbcm.Clock(10e6)
    _, stop = clock.window()
    time = np.linspace(0, stop * 0.9, 11)
    vectors = {name: np.zeros_like(time) for name in ("q_meas", "q_rep", "phi1", "phi2", "a_far")}
    vectors["time"] = time
    with pytest.raises(ValueError):
        cbcm.reduce_cbcm(vectors, clock, 1.2)


def test_reduce_at_1_mhz_on_a_run_that_ends_one_rounding_step_short():
    # at 1 MHz the window ends at 6.999999999999999e-06 s, and a run stopped there ended one
    # rounding step earlier; a run to the clock's stop holds the window whatever its last step
    clock = cbcm.Clock(1e6)
    _, window_end = clock.window()
    short = np.nextafter(window_end, 0.0)
    with pytest.raises(ValueError, match="no sample spans"):
        cbcm.reduce_cbcm(integrator_vectors(clock, np.linspace(0.0, short, 1401), 27e-15), clock, 1.2)

    time = np.linspace(0.0, np.nextafter(clock.stop, 0.0), 1401)
    point = cbcm.reduce_cbcm(integrator_vectors(clock, time, 27e-15), clock, 1.2)
    assert point.c == pytest.approx(27.0, rel=1e-9, abs=0)


def test_reduce_ideal_against_hand_calculation():
    clock = cbcm.Clock(10e6)
    time = np.linspace(0.0, clock.stop, 2001)
    vectors = integrator_vectors(clock, time, 26e-15, replica=0.0)
    c, residual = cbcm.reduce_ideal(vectors, clock, 1.2)
    assert c == pytest.approx(26.0, rel=1e-9, abs=0)
    assert residual == pytest.approx(2e-3)


def test_reduce_refuses_missing_vector():
    clock = cbcm.Clock(10e6)
    with pytest.raises(KeyError):
        cbcm.reduce_cbcm({"time": np.linspace(0, 1e-6, 5)}, clock, 1.2)


# free step against the capped run

def step(c, c_capped):
    return cbcm.StepResult("case", 100, 1e6, c, c_capped, 0.45)


@pytest.mark.parametrize("sense", [1, -1])
def test_step_ratio_limit(sense):
    # a tenth of 2% of 100 fF is 0.2 fF, with either run the higher
    assert step(100.0 + sense * 0.201, 100.0).step_ratio > 1
    assert step(100.0 + sense * 0.199, 100.0).step_ratio < 1
    assert step(100.0, 100.0 + sense * 0.201).step_ratio > 1
    assert step(100.0, 100.0 + sense * 0.199).step_ratio < 1


def test_step_ratio_floor():
    # a tenth of the 0.05 fF floor is 0.005 fF
    assert step(1.0051, 1.0).step_ratio > 1
    assert step(1.0049, 1.0).step_ratio < 1


# charge reference against the netlist's own total

@pytest.mark.parametrize("sense", [1, -1])
def test_reference_limit(sense):
    assert cbcm.check_reference(100.0 * (1 + sense * 0.99e-4), 100.0) == pytest.approx(sense * 0.99e-4)
    with pytest.raises(ValueError, match="off the netlist"):
        cbcm.check_reference(100.0 * (1 + sense * 1.01e-4), 100.0)


@pytest.mark.parametrize("c_ref, c_netlist", [(math.nan, 10.0), (10.0, 0.0), (-1.0, 10.0), (10.0, math.inf)])
def test_reference_refuses_garbage(c_ref, c_netlist):
    with pytest.raises(ValueError, match="not a positive number"):
        cbcm.check_reference(c_ref, c_netlist)


def sweep(currents, c_ref=26.95, c_ideal=26.9, frequencies=(1e6, 2e6, 4e6), leak=None, vdd=1.2):
    points = tuple(cbcm.CbcmPoint(f, vdd, i, 0.0, i, i / (vdd * f) * 1e15, 0.45, 0.0, 1e-3)
                   for f, i in zip(frequencies, currents))
    plan = window.Plan("case", tuple(frequencies), 1e-9, 1e4, 50.0, 27e-15)
    fitted = fit.fit_frequency(frequencies, currents, vdd)
    return cbcm.SweepResult("case", "parallel_lines", 100, plan, points, fitted, 26.9, 0.45, c_ref, c_ideal, leak)


def test_sweep_figures_against_hand_calculation():
    # 27.1 fF at 1.2 V: 32.52 nA a MHz, with 0.1 nA of leakage
    result = sweep([0.1e-9 + 32.52e-9 * m for m in (1, 2, 4)])
    assert result.c == pytest.approx(27.1, rel=1e-9, abs=0)
    assert result.fit.leakage == pytest.approx(0.1e-9, rel=1e-6, abs=0)
    assert result.point.frequency == 2e6
    assert result.switch_charge == pytest.approx(result.point.c - 26.9)
    assert result.reference_deviation == pytest.approx(0.05 / 26.9)
    assert result.error_pct == pytest.approx(0.15 / 26.95 * 100)
    assert result.bound_ratio == pytest.approx(0.15 / (0.02 * 26.95))
    assert result.point_bound_ratios[0] == pytest.approx(abs(27.1 + 0.1e-9 / 1.2e-9 - 26.95) / (0.02 * 26.95))


def test_leaky_intercept_against_v_over_2r():
    result = sweep([6e-9 + 32.52e-9 * m for m in (1, 2, 4)], leak=100e6)
    assert result.intercept_hand == pytest.approx(6e-9, rel=1e-6, abs=0)
    assert result.intercept_ratio == pytest.approx(1.0, rel=1e-6, abs=0)


def test_leak_resistance_against_hand_calculation():
    # 10 MHz centre: half 50 ns less 2 ns dead and one 4 ns edge conducts 44 ns; 2% of 27 fF
    plan = window.Plan("case", (1e6, 10e6, 100e6), 1e-9, 1e4, 50.0, 27e-15)
    assert cbcm.leak_resistance(plan) == pytest.approx(44e-9 / (0.02 * 27e-15))
    assert cbcm.leak_slope_bias(81.48e6) == pytest.approx(-6e-9 / 81.48e6 * 1e15)


# integrator readings between samples

def test_charge_between_unequal_samples():
    time = [0.0, 1.0, 3.0, 7.0]
    charge = [0.0, 2.0, 3.0, 11.0]
    assert cbcm.charge_at(time, charge, 2.0) == pytest.approx(2.5)
    assert cbcm.charge_at(time, charge, 6.0) == pytest.approx(9.0)
    assert cbcm.charge_at(time, charge, 7.0) == pytest.approx(11.0)


@pytest.mark.parametrize("when", [-0.1, 7.1])
def test_charge_outside_the_run_raises(when):
    with pytest.raises(ValueError):
        cbcm.charge_at([0.0, 1.0, 3.0, 7.0], [0.0, 2.0, 3.0, 11.0], when)


def test_charge_reference_measures_at_the_end_of_its_run():
    # with this time constant the stop printed at 9 digits lay 0.4 as past the end of the run
    time_constant = (1.3090070261094297e-10 - cbcm.RAMP_TIME) / cbcm.TIME_CONSTANTS
    stop = cbcm.charge_stop(time_constant)
    assert f"{stop:.9g}" == "1.30900703e-10"
    assert float(f"{stop:.9g}") == stop
    assert stop == pytest.approx(cbcm.RAMP_TIME + cbcm.TIME_CONSTANTS * time_constant, rel=1e-8, abs=0)


def test_run_spans_every_on_time_it_reads():
    # the last NMOS on time ends an edge and a dead time before the window end, so the run stops a dead time past
    # the window end; an on time two edges longer would end past it, and the run then goes on past that
    clock = cbcm.Clock(10e6)
    assert clock.on_ends()[-1] == ("phi2", pytest.approx(695e-9, rel=1e-6, abs=0))
    assert clock.stop == pytest.approx(701e-9, rel=1e-6, abs=0)

    class Longer(cbcm.Clock):
        @property
        def on_time(self):
            return self.half - 2 * self.dead

    longer = Longer(10e6)
    assert longer.on_ends()[-1][1] == pytest.approx(703e-9, rel=1e-6, abs=0)
    assert longer.stop == pytest.approx(704e-9, rel=1e-6, abs=0)


# the leaky variant's deck

CONDITION = corners.Condition("typ", 1.2, 25, Path("header.spice"))


def test_leak_resistor_on_the_far_end():
    deck = cbcm.cbcm_deck("lines.spice", "lines", CONDITION, cbcm.Clock(10e6), cbcm.SwitchPair(), leak=13.15e6)
    assert "rleak a_far 0 13150000\n" in deck
    free = cbcm.cbcm_deck("lines.spice", "lines", CONDITION, cbcm.Clock(10e6), cbcm.SwitchPair())
    assert "rleak" not in free


@pytest.mark.parametrize("leak", [0.0, -1e6, math.nan, math.inf])
def test_bad_leak_resistor_raises(leak):
    with pytest.raises(ValueError, match="leak resistance"):
        cbcm.cbcm_deck("lines.spice", "lines", CONDITION, cbcm.Clock(10e6), cbcm.SwitchPair(), leak=leak)


# 10 MHz with 4 ns edges: the run stops a dead time after the fifth measured period, at 701 ns, and
# takes 0.4 ns steps (the edge over 10), or 0.05 ns capped
POINTS_FREE, POINTS_CAPPED = 701e-9 / 0.4e-9, 701e-9 / 0.05e-9


def test_fewest_points_of_a_transient():
    clock = cbcm.Bench().clock(10e6)
    assert cbcm.transient_points(clock) == pytest.approx(POINTS_FREE)
    assert cbcm.transient_points(clock, cbcm.CAPPED_STEP) == pytest.approx(POINTS_CAPPED)


def ten_megahertz(frequencies=(10e6, 5e6, 2e6)):
    return window.Plan("line", frequencies, 1e-9, 1e4, 50.0, 20e-15)


@pytest.mark.parametrize("order", [1, -1])
def test_transient_just_past_the_point_limit_is_refused(order):
    # the 2 MHz point takes five times the 10 MHz point's 1752.5 steps and a little more
    plan = ten_megahertz((10e6, 2e6)[::order])
    longest = cbcm.transient_points(cbcm.Bench().clock(2e6))
    cbcm.refuse_long_transients(plan, cbcm.Bench(), limit=math.ceil(longest))
    with pytest.raises(window.WindowError, match="at 2e\\+06 Hz takes at least"):
        cbcm.refuse_long_transients(plan, cbcm.Bench(), limit=math.floor(longest))


def test_capped_transient_just_past_the_point_limit_is_refused():
    plan = ten_megahertz((10e6, 20e6, 40e6))
    capped = cbcm.transient_points(cbcm.Bench().clock(10e6), cbcm.CAPPED_STEP)
    cbcm.refuse_long_transients(plan, cbcm.Bench(), capped=True, limit=math.ceil(capped))
    cbcm.refuse_long_transients(plan, cbcm.Bench(), capped=False, limit=math.floor(capped))
    with pytest.raises(window.WindowError, match="with the step capped"):
        cbcm.refuse_long_transients(plan, cbcm.Bench(), capped=True, limit=math.floor(capped))


def extraction(resistance, capacitance):
    from types import SimpleNamespace
    return SimpleNamespace(figures=SimpleNamespace(resistance=resistance, capacitance=capacitance))


def test_plans_are_refused_before_a_transient_passes_the_point_limit():
    from fimra.layout import Structure

    lines = [Structure(name, "parallel_lines", "Metal2", 0.2, 0.21, length)
             for name, length in (("short", 50), ("long", 2000))]
    # the 2000 um line's figures plan within the limit; a 20 pF line's capped check at 42.8 kHz cannot
    plans = cbcm.plan_sweeps(lines, [extraction(23.9, 8.08e-15), extraction(956.5, 322.8e-15)], 11077.0)
    assert [plan.highest for plan in plans] == [47.8e6, 17.4e6]
    with pytest.raises(window.WindowError, match="long: the transient at .* with the step capped"):
        cbcm.plan_sweeps(lines, [extraction(23.9, 8.08e-15), extraction(956.5, 20e-12)], 11077.0)
