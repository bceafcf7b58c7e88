import math

import pytest

from fimra import cbcm, window

EDGE, DEAD = 4e-9, 1e-9


def test_time_constant_against_hand_calculation():
    # 10 kohm and 100 ohm into 300 fF: 3 ns + 15 ps
    assert window.time_constant(10e3, 100.0, 300e-15) == pytest.approx(3.015e-9, rel=1e-6, abs=0)


@pytest.mark.parametrize("values", [(0.0, 100.0, 3e-13), (1e4, -1.0, 3e-13), (1e4, 100.0, math.nan),
                                    (math.inf, 100.0, 3e-13)])
def test_time_constant_refuses_bad_values(values):
    with pytest.raises(window.WindowError):
        window.time_constant(*values)


def test_highest_frequency_conducts_exactly_five_time_constants():
    tau = 3.015e-9
    top = window.highest_frequency(tau, EDGE, DEAD)
    # half period 5 tau + 2 dead + 2 edges = 25.075 ns
    assert top == pytest.approx(1 / 50.15e-9)
    assert window.conduction_time(top, EDGE, DEAD) == pytest.approx(5 * tau, rel=1e-6, abs=0)
    on_time = cbcm.Clock(top, EDGE, DEAD).on_time
    assert window.conduction_time(top, EDGE, DEAD) == pytest.approx(on_time, rel=1e-6, abs=0)


def test_lowest_frequency_carries_ten_times_the_leakage():
    # 1 nA against 100 fF at 1.2 V: 10 nA / 120 fF V = 83.3 kHz
    assert window.lowest_frequency(1e-9, 100e-15, 1.2) == pytest.approx(1e-8 / 1.2e-13)


def test_plan_spans_a_decade_below_the_bound():
    plan = window.plan("case", 10e3, 100.0, 300e-15, EDGE, DEAD)
    assert len(plan.frequencies) == window.POINTS
    assert plan.highest == pytest.approx(19.9e6)
    assert plan.highest <= window.highest_frequency(plan.tau, EDGE, DEAD)
    assert plan.lowest == pytest.approx(1.99e6)
    assert list(plan.frequencies) == sorted(plan.frequencies)
    assert window.outside(plan, EDGE, DEAD) == []


def test_plan_refuses_fewer_than_three_points():
    with pytest.raises(window.WindowError, match="three points"):
        window.plan("case", 10e3, 100.0, 300e-15, EDGE, DEAD, points=2)


def plan_at(frequencies, tau=3e-9, c=300e-15):
    return window.Plan("case", tuple(frequencies), tau, 1e4, 100.0, c)


def test_point_just_past_five_tau_is_refused():
    tau = 3e-9
    bound = window.highest_frequency(tau, EDGE, DEAD)
    window.refuse_outside(plan_at([bound / 10, bound * (1 - 1e-6)], tau), EDGE, DEAD)
    with pytest.raises(window.WindowError, match="under 5 tau"):
        window.refuse_outside(plan_at([bound / 10, bound * (1 + 1e-6)], tau), EDGE, DEAD)


@pytest.mark.parametrize("order", [1, -1])
def test_every_point_outside_is_named(order):
    tau = 3e-9
    bound = window.highest_frequency(tau, EDGE, DEAD)
    # 300 fF at 1.2 V and 1 MHz carry 360 nA, so 36 nA of leakage puts 1 MHz just on the bound
    frequencies = [0.99e6, 1e6 * 1.001, bound * 1.01][::order]
    misses = window.outside(plan_at(frequencies, tau), EDGE, DEAD, leakage=36e-9, vdd=1.2)
    assert len(misses) == 2
    assert any(miss.startswith("990000 Hz") and "leakage" in miss for miss in misses)
    assert any("under 5 tau" in miss for miss in misses)


def test_charge_margin_against_hand_calculation():
    # a residual of e^-5 of the supply is exactly one
    assert window.charge_margin(1.2 * math.exp(-5), 1.2) == pytest.approx(1.0)
    assert window.charge_margin(1.2 * math.exp(-5) * 1.001, 1.2) < 1
    assert window.charge_margin(1.2 * math.exp(-10), 1.2) == pytest.approx(2.0)


@pytest.mark.parametrize("residual", [0.0, -1e-3, 1e-9])
def test_charge_margin_floor(residual):
    assert window.charge_margin(residual, 1.2) == pytest.approx(-math.log(window.RESIDUAL_FLOOR / 1.2) / 5)


@pytest.mark.parametrize("residual, vdd", [(math.nan, 1.2), (1e-3, 0.0), (math.inf, 1.2)])
def test_charge_margin_refuses_bad_values(residual, vdd):
    with pytest.raises(window.WindowError):
        window.charge_margin(residual, vdd)


def test_leakage_just_over_a_tenth_of_the_signal_fails():
    # 16 fF at 1.2 V and 1 MHz: 19.2 nA of signal
    assert window.signal_margin(16.0, 1.2, 1e6, 1.92e-9 * 1.001) < 1
    assert window.signal_margin(16.0, 1.2, 1e6, 1.92e-9 * 0.999) > 1
    assert window.signal_margin(16.0, 1.2, 1e6, 0.192e-9) == pytest.approx(10.0)


@pytest.mark.parametrize("leakage", [0.0, -1e-12, math.nan])
def test_signal_margin_refuses_a_leakage_bound_it_cannot_divide_by(leakage):
    with pytest.raises(window.WindowError):
        window.signal_margin(16.0, 1.2, 1e6, leakage)


def test_round_down_keeps_three_digits():
    assert window.round_down(19.94e6) == pytest.approx(19.9e6)
    assert window.round_down(1.0e6) == pytest.approx(1.0e6)
    assert window.round_down(9.999e5) == pytest.approx(9.99e5)
