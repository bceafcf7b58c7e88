import math

import numpy as np
import pytest

from fimra import cbcm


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
    # 0.95 * 0.5 * 0.34 + 0.85 * 1.0 * 0.34 + 2 * (0.36 * 0.5 + 0.35 * 1.0)
    assert cbcm.replica_hand_ff(cbcm.SwitchPair()) == pytest.approx(1.5105, abs=1e-9)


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
    assert clock_overlap(clock) / cbcm.MEASURED_PERIODS == pytest.approx(2 * 3.8e-9, rel=1e-9)


def test_clock_without_on_time_raises():
    with pytest.raises(ValueError):
        cbcm.Clock(100e6, edge=4e-9, dead=1e-9).on_time


def test_steps_follow_counts():
    clock = cbcm.Clock(10e6)
    step, largest = clock.steps()
    assert step == pytest.approx(clock.edge / cbcm.POINTS_PER_EDGE)
    assert largest == pytest.approx(clock.on_time / cbcm.POINTS_PER_WINDOW)
    assert clock.steps(cbcm.CAPPED_STEP)[1] == cbcm.CAPPED_STEP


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
    start, stop = clock.window()
    time = np.linspace(0, stop + clock.period, 2001)
    vdd = 1.2
    line, replica = 27e-15, 1.5e-15

    # integrators read 1 V per pC and climb by C V a period
    q_rep = replica * vdd * time / clock.period * 1e12
    q_meas = (line + replica) * vdd * time / clock.period * 1e12
    low = np.full_like(time, vdd)
    vectors = {"time": time, "q_meas": q_meas, "q_rep": q_rep, "phi1": low, "phi2": np.zeros_like(time)}
    point = cbcm.reduce_cbcm(vectors, clock, vdd)
    assert point.c == pytest.approx(27.0, rel=1e-9)
    assert point.c_replica == pytest.approx(1.5, rel=1e-9)
    assert point.current_meas == pytest.approx(28.5e-15 * vdd * 10e6, rel=1e-9)
    assert point.overlap_ps == 0.0


def test_reduce_refuses_short_run():
    clock = cbcm.Clock(10e6)
    _, stop = clock.window()
    time = np.linspace(0, stop * 0.9, 11)
    vectors = {name: np.zeros_like(time) for name in ("q_meas", "q_rep", "phi1", "phi2")}
    vectors["time"] = time
    with pytest.raises(ValueError):
        cbcm.reduce_cbcm(vectors, clock, 1.2)


def test_reduce_refuses_missing_vector():
    clock = cbcm.Clock(10e6)
    with pytest.raises(KeyError):
        cbcm.reduce_cbcm({"time": np.linspace(0, 1e-6, 5)}, clock, 1.2)


# free step against the capped run

def result(c, c_ref, c_capped):
    point = cbcm.CbcmPoint(10e6, 0.0, 0.0, c, 1.4, 0.0)
    return cbcm.CbcmResult("case", 100, point, c_ref, 1.5, c_capped)


@pytest.mark.parametrize("sense", [1, -1])
def test_step_ratio_limit(sense):
    # a tenth of 2% of 100 fF is 0.2 fF
    assert result(100.0 + sense * 0.201, 100.0, 100.0).step_ratio > 1
    assert result(100.0, 100.0, 100.0 + sense * 0.199).step_ratio < 1


def test_step_ratio_floor():
    # a tenth of the 0.05 fF floor is 0.005 fF
    assert result(1.0, 1.0, 1.0051).step_ratio > 1
    assert result(1.0, 1.0, 1.0049).step_ratio < 1


def test_step_ratio_without_capped_run():
    assert result(100.0, 100.0, None).step_ratio is None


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
