import math

import numpy as np
import pytest

from fimra import fit
from fimra.fit import LineFit, fit_line

# unequal spacing, off the line 2 + 3 x by +0.1, -0.2 and +0.1
X = [1.0, 2.0, 5.0]
Y = [5.1, 7.8, 17.1]


def test_line_against_hand_calculation():
    # mean x 8/3, mean y 10, Sxx 26/3 and Sxy 26.2
    line = fit_line(X, Y)
    slope = 26.2 / (26 / 3)
    intercept = 10.0 - slope * 8 / 3
    residuals = np.array(Y) - (intercept + slope * np.array(X))
    variance = float(np.sum(residuals**2))  # n - 2 = 1
    assert line.slope == pytest.approx(slope, rel=1e-12, abs=0)
    assert line.intercept == pytest.approx(intercept, rel=1e-12, abs=0)
    assert line.slope_error == pytest.approx(math.sqrt(variance / (26 / 3)), rel=1e-12, abs=0)
    assert line.intercept_error == pytest.approx(math.sqrt(variance * (1 / 3 + (8 / 3) ** 2 / (26 / 3))),
                                                 rel=1e-12, abs=0)
    assert line.residuals == pytest.approx(tuple(residuals), abs=1e-12)
    assert line(4.0) == pytest.approx(intercept + 4 * slope)


def test_either_order_gives_the_same_line():
    forward, backward = fit_line(X, Y), fit_line(X[::-1], Y[::-1])
    for name in ("slope", "intercept", "slope_error", "intercept_error"):
        assert getattr(forward, name) == pytest.approx(getattr(backward, name), rel=1e-12, abs=0)
    assert forward.residuals == pytest.approx(backward.residuals[::-1], abs=1e-12)


def test_points_on_a_line_leave_no_error():
    line = fit_line([100.0, 500.0, 2000.0], [26.8, 134.0, 536.0])
    assert line.slope == pytest.approx(0.268)
    assert line.intercept == pytest.approx(0.0, abs=1e-9)
    assert line.slope_error == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("x, y, message", [
    ([1.0, 2.0], [1.0, 2.0], "at least 3"),
    ([1.0, 1.0, 2.0], [1.0, 2.0, 3.0], "repeated"),
    ([1.0, 2.0, math.nan], [1.0, 2.0, 3.0], "non-finite"),
    ([1.0, 2.0, 3.0], [1.0, math.inf, 3.0], "non-finite"),
    ([1.0, 2.0, 3.0], [1.0, 2.0], "equal flat"),
])
def test_bad_fit_raises(x, y, message):
    with pytest.raises(ValueError, match=message):
        fit_line(x, y)


# frequency sweeps

# 27 fF at 1.2 V is 32.4 nA a MHz; unequal frequencies, residuals +0.01, -0.02, +0.015, -0.005 nA
FREQUENCIES = [1e6, 2.5e6, 4e6, 10e6]
NOISE = [0.01e-9, -0.02e-9, 0.015e-9, -0.005e-9]


def currents(leakage=0.0, noise=NOISE):
    return [leakage + 32.4e-9 * f / 1e6 + n for f, n in zip(FREQUENCIES, noise)]


def test_frequency_fit_either_order():
    forward = fit.fit_frequency(FREQUENCIES, currents(1e-9), 1.2)
    backward = fit.fit_frequency(FREQUENCIES[::-1], currents(1e-9)[::-1], 1.2)
    for name in ("c", "c_error", "leakage", "leakage_error"):
        assert getattr(forward, name) == pytest.approx(getattr(backward, name), rel=1e-9, abs=0)
    assert forward.c == pytest.approx(27.0, rel=1e-3, abs=0)
    assert forward.leakage == pytest.approx(1e-9, rel=0.05, abs=0)
    assert forward.dividing == pytest.approx(backward.dividing[::-1], rel=1e-12, abs=0)


def test_dividing_method_against_hand_calculation():
    # 33.4 nA at 1 MHz and 1.2 V is 27.8333 fF; leakage biases it high at the low end
    sweep = fit.fit_frequency(FREQUENCIES, currents(1e-9, [0.0] * 4), 1.2)
    assert sweep.dividing[0] == pytest.approx(27.833333, rel=1e-6, abs=0)
    # 325 nA at 10 MHz: 27.0833 fF
    assert sweep.dividing[-1] == pytest.approx(27.083333, rel=1e-6, abs=0)


@pytest.mark.parametrize("frequencies, values, message", [
    ([1e6, 2e6], [1e-9, 2e-9], "at least 3"),
    ([1e6, 1e6, 2e6], [1e-9, 1.1e-9, 2e-9], "repeated"),
    ([1e6, 2e6, math.nan], [1e-9, 2e-9, 3e-9], "positive numbers"),
    ([1e6, 2e6, 3e6], [1e-9, math.nan, 3e-9], "non-finite"),
    ([-1e6, 2e6, 3e6], [1e-9, 2e-9, 3e-9], "positive numbers"),
])
def test_bad_sweep_raises(frequencies, values, message):
    with pytest.raises(ValueError, match=message):
        fit.fit_frequency(frequencies, values, 1.2)


def test_bad_supply_raises():
    with pytest.raises(ValueError, match="supply"):
        fit.fit_frequency(FREQUENCIES, currents(), 0.0)


def line_with_intercept(intercept, error):
    return LineFit(slope=32.4e-15, intercept=intercept, slope_error=0.0, intercept_error=error, residuals=())


def test_leak_free_intercept_of_zero_gives_two_errors():
    assert fit.leakage_bound(line_with_intercept(0.0, 0.03e-9)) == pytest.approx(0.06e-9, rel=1e-6, abs=0)


def test_intercept_just_below_zero_within_its_error_passes():
    assert fit.leakage_bound(line_with_intercept(-0.02e-9, 0.03e-9)) == pytest.approx(0.06e-9, rel=1e-6, abs=0)


def test_positive_intercept_adds_its_errors():
    assert fit.leakage_bound(line_with_intercept(0.5e-9, 0.03e-9)) == pytest.approx(0.56e-9, rel=1e-6, abs=0)


def test_intercept_past_three_errors_below_zero_raises():
    fit.leakage_bound(line_with_intercept(-0.0899e-9, 0.03e-9))
    with pytest.raises(fit.SignFault, match="standard errors below zero"):
        fit.leakage_bound(line_with_intercept(-0.0901e-9, 0.03e-9))


def test_sweep_with_a_negative_intercept_raises_as_a_sign_fault():
    sweep = fit.fit_frequency(FREQUENCIES, currents(-5e-9), 1.2)
    with pytest.raises(fit.SignFault):
        sweep.leakage_bound()
