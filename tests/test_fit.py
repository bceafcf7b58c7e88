import math

import numpy as np
import pytest

from fimra.fit import fit_line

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
    assert line.slope == pytest.approx(slope, rel=1e-12)
    assert line.intercept == pytest.approx(intercept, rel=1e-12)
    assert line.slope_error == pytest.approx(math.sqrt(variance / (26 / 3)), rel=1e-12)
    assert line.intercept_error == pytest.approx(math.sqrt(variance * (1 / 3 + (8 / 3) ** 2 / (26 / 3))), rel=1e-12)
    assert line.residuals == pytest.approx(tuple(residuals), abs=1e-12)
    assert line(4.0) == pytest.approx(intercept + 4 * slope)


def test_either_order_gives_the_same_line():
    forward, backward = fit_line(X, Y), fit_line(X[::-1], Y[::-1])
    for name in ("slope", "intercept", "slope_error", "intercept_error"):
        assert getattr(forward, name) == pytest.approx(getattr(backward, name), rel=1e-12)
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
