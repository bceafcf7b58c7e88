import math

import numpy as np
import pytest

from fimra import predict
from fimra.predict import PredictionError

PS = 1e-12

# lengths in um of sg13g2_inv_4, and a stage of 20 ps + 0.2 ps/um + 3e-5 ps/um^2
LENGTHS = [100.0, 200.0, 300.0, 500.0, 1000.0, 2000.0]
A, B, C = 20.0, 0.2, 3e-5


def quadratic(length, a=A, b=B, c=C):
    return (a + b * length + c * length**2) * PS


# off the curve by unequal amounts, so that each held-out length reads differently
OFFSETS = [0.3, -0.5, 1.1, -0.2, 0.6, -0.4]
DELAYS = [quadratic(length) + offset * PS for length, offset in zip(LENGTHS, OFFSETS)]


def test_fit_against_polyfit():
    fit = predict.fit_quadratic(LENGTHS, DELAYS)
    coefficients, unscaled = np.polyfit(LENGTHS, np.array(DELAYS) / PS, 2, cov="unscaled")
    residuals = np.array(DELAYS) / PS - np.polyval(coefficients, LENGTHS)
    variance = float(np.sum(residuals**2)) / (len(LENGTHS) - 3)
    errors = np.sqrt(variance * np.diag(unscaled))

    assert (fit.c / PS, fit.b / PS, fit.a / PS) == pytest.approx(tuple(coefficients), rel=1e-9, abs=0)
    assert (fit.c_error / PS, fit.b_error / PS, fit.a_error / PS) == pytest.approx(tuple(errors), rel=1e-7, abs=0)
    assert np.array(fit.residuals) / PS == pytest.approx(residuals, abs=1e-9)
    assert fit.c_error > 0


def test_fit_against_hand_calculation():
    # equal steps with residuals -1, 3, -3, 1 times 0.1 ps, which are orthogonal to 1, L and L^2
    lengths = [100.0, 200.0, 300.0, 400.0]
    pattern = [-1.0, 3.0, -3.0, 1.0]
    delays = [quadratic(length) + 0.1 * p * PS for length, p in zip(lengths, pattern)]
    fit = predict.fit_quadratic(lengths, delays)

    assert fit.a / PS == pytest.approx(A, rel=1e-9, abs=0)
    assert fit.b / PS == pytest.approx(B, rel=1e-9, abs=0)
    assert fit.c / PS == pytest.approx(C, rel=1e-7, abs=0)
    assert np.array(fit.residuals) / PS == pytest.approx([0.1 * p for p in pattern], abs=1e-9)

    # residual sum 0.01 * 20 ps^2 over one degree of freedom; the part of L^2 orthogonal to 1 and L is
    # (L - 250)^2 - 12500, which reads +-1e4 um^2 at the four lengths, so var(c) is 0.2 ps^2 / 4e8 um^4
    variance = 0.01 * 20
    assert fit.c_error / PS == pytest.approx(math.sqrt(variance / 4e8), rel=1e-7, abs=0)


def test_three_points_raise():
    with pytest.raises(PredictionError, match="at least 4 points .* not 3"):
        predict.fit_quadratic([100.0, 500.0, 2000.0], [quadratic(100), quadratic(500), quadratic(2000)])


def test_curve_and_local_slope():
    prediction = predict.predict("sg13g2_inv_4", zip(LENGTHS, DELAYS))
    fit = prediction.whole
    rows = prediction.curve()
    assert [row["length_um"] for row in rows] == LENGTHS
    for row in rows:
        length = row["length_um"]
        step = 1.0
        slope = (fit(length + step) - fit(length - step)) / (2 * step)
        assert row["slope_ps_per_um"] == pytest.approx(slope / PS, rel=1e-9, abs=0)
        assert row["curve_ps"] == pytest.approx(float(fit(length)) / PS, rel=1e-12, abs=0)
    # the curve is near 20 + 0.2 L + 3e-5 L^2, so its slope at 2000 um is near 0.32 ps/um
    assert rows[-1]["slope_ps_per_um"] == pytest.approx(B + 2 * C * 2000, rel=0.02, abs=0)


def test_rotation_over_inner_lengths():
    prediction = predict.predict("sg13g2_inv_4", zip(LENGTHS, DELAYS))
    assert [held.length for held in prediction.held_out] == LENGTHS[1:-1]

    ratios = []
    for held in prediction.held_out:
        index = LENGTHS.index(held.length)
        lengths = LENGTHS[:index] + LENGTHS[index + 1:]
        delays = DELAYS[:index] + DELAYS[index + 1:]
        assert held.fit.lengths == tuple(lengths)
        expected = np.polyval(np.polyfit(lengths, np.array(delays) / PS, 2), held.length) * PS
        assert held.value == pytest.approx(expected, rel=1e-9, abs=0)
        assert held.reference == DELAYS[index]
        ratios.append(abs(expected - DELAYS[index]) / max(0.05 * DELAYS[index], 2 * PS))

    # the ratios differ, and the worst is the largest of them
    assert len(set(round(ratio, 9) for ratio in ratios)) == len(ratios)
    assert prediction.worst.length == LENGTHS[1 + int(np.argmax(ratios))]
    assert prediction.bound_ratio == pytest.approx(max(ratios), rel=1e-9, abs=0)


def test_rotation_in_either_order():
    pairs = list(zip(LENGTHS, DELAYS))
    forward = predict.predict("sg13g2_inv_4", pairs)
    backward = predict.predict("sg13g2_inv_4", pairs[::-1])
    shuffled = predict.predict("sg13g2_inv_4", [pairs[index] for index in (3, 0, 5, 2, 4, 1)])
    for other in (backward, shuffled):
        assert other.worst.length == forward.worst.length
        assert other.bound_ratio == forward.bound_ratio
        assert [held.bound_ratio for held in other.held_out] == [held.bound_ratio for held in forward.held_out]
        assert (other.whole.a, other.whole.b, other.whole.c) == (forward.whole.a, forward.whole.b, forward.whole.c)


def test_worst_over_cells_in_either_order():
    small = predict.predict("sg13g2_inv_1", zip(LENGTHS[:5], DELAYS[:5]))
    large = predict.predict("sg13g2_inv_4", zip(LENGTHS, [quadratic(length) for length in LENGTHS]))
    assert small.bound_ratio > large.bound_ratio
    for order in ([small, large], [large, small]):
        worst = predict.worst_prediction(order)
        assert (worst.cell, worst.length) == (small.cell, small.worst.length)


def test_too_few_lengths_to_hold_one_out():
    with pytest.raises(PredictionError, match="sg13g2_inv_1 has 4 lengths.* needs 5"):
        predict.predict("sg13g2_inv_1", zip(LENGTHS[:4], DELAYS[:4]))
    prediction = predict.predict("sg13g2_inv_1", zip(LENGTHS[:5], DELAYS[:5]))
    assert [held.length for held in prediction.held_out] == [200.0, 300.0, 500.0]


def held_out_at_300(measured, error):
    """The held-out prediction at 300 um reads measured + error, every other length lying on one curve."""
    def curve(length):
        ratio = length / 300.0
        return measured * (0.5 + 0.4 * ratio + 0.1 * ratio**2) + error * PS

    pairs = [(length, curve(length)) for length in (100.0, 200.0, 500.0, 1000.0)]
    held = predict.hold_out("sg13g2_inv_1", pairs + [(300.0, measured)], 300.0)
    assert held.value == pytest.approx(measured + error * PS, rel=1e-12, abs=0)
    return held


@pytest.mark.parametrize("measured, error, inside", [
    # 30 ps: 5% is 1.5 ps, so the floor of 2 ps rules
    (30.0, 1.98, True), (30.0, 2.02, False), (30.0, -1.98, True), (30.0, -2.02, False), (30.0, 1.6, True),
    # 100 ps: 5% is 5 ps and rules
    (100.0, 4.95, True), (100.0, 5.05, False), (100.0, -4.95, True), (100.0, -5.05, False), (100.0, 2.1, True),
])
def test_held_out_bound(measured, error, inside):
    held = held_out_at_300(measured * PS, error)
    assert (held.bound_ratio <= 1) is inside
    assert held.bound_ratio == pytest.approx(abs(error) / max(0.05 * measured, 2.0), rel=1e-6, abs=0)


@pytest.mark.parametrize("pairs, message", [
    ([(100.0, 40e-12), (100.0, 41e-12), (300.0, 80e-12), (500.0, 120e-12), (1000.0, 240e-12)], "100 um given twice"),
    ([(100.0, 40e-12), (200.0, math.nan), (300.0, 80e-12), (500.0, 120e-12), (1000.0, 240e-12)], "not a positive"),
    ([(100.0, 40e-12), (200.0, math.inf), (300.0, 80e-12), (500.0, 120e-12), (1000.0, 240e-12)], "not a positive"),
    ([(-100.0, 40e-12), (200.0, 60e-12), (300.0, 80e-12), (500.0, 120e-12), (1000.0, 240e-12)], "length -100"),
    ([(100.0, -40e-12), (200.0, 60e-12), (300.0, 80e-12), (500.0, 120e-12), (1000.0, 240e-12)], "not a positive"),
    ([(100.0, 40e-12), (200.0,), (300.0, 80e-12), (500.0, 120e-12), (1000.0, 240e-12)], "pairs of numbers"),
    ([(100.0, 40e-12), (200.0, "60 ps"), (300.0, 80e-12), (500.0, 120e-12), (1000.0, 240e-12)], "pairs of numbers"),
    ([], "has 0 lengths"),
])
def test_garbled_input_raises(pairs, message):
    with pytest.raises(PredictionError, match=message):
        predict.predict("sg13g2_inv_4", pairs)


def test_hold_out_of_a_length_not_driven_raises():
    with pytest.raises(PredictionError, match="no stage delay at 400 um"):
        predict.hold_out("sg13g2_inv_4", zip(LENGTHS, DELAYS), 400.0)


def test_c_against_the_wire():
    # line A of 2000 um: R_w 956.5 ohm and C_w 322.8 fF, so 0.38 r c is 0.38 * 0.47826 * 0.1614 fF = 2.933e-5 ps/um^2
    wire = predict.wire_term(956.522 / 2000, 322.7883e-15 / 2000)
    assert wire / PS == pytest.approx(2.933e-5, rel=1e-3, abs=0)

    prediction = predict.predict("sg13g2_inv_4", zip(LENGTHS, DELAYS))
    against = predict.against_wire(prediction, 956.522 / 2000, 322.7883e-15 / 2000)
    assert against.c == prediction.whole.c
    assert against.slew == pytest.approx(prediction.whole.c - wire, rel=1e-12, abs=0)
    assert against.ratio == pytest.approx(prediction.whole.c / wire, rel=1e-12, abs=0)
    assert "input slew" in against.label
    row = against.row()
    assert row["wire_ps_per_um2"] == pytest.approx(2.933e-5, rel=1e-3, abs=0)
    assert row["c_over_wire"] == pytest.approx(C / 2.933e-5, rel=0.05, abs=0)


def test_c_far_from_the_wire_is_not_bounded():
    delays = [quadratic(length, c=3 * C) + offset * PS for length, offset in zip(LENGTHS, OFFSETS)]
    against = predict.against_wire(predict.predict("sg13g2_inv_4", zip(LENGTHS, delays)), 0.478, 0.1614e-15)
    assert against.ratio > 2


@pytest.mark.parametrize("resistance, capacitance", [
    (-0.478, 0.1614e-15), (0.478, 0.0), (math.nan, 0.1614e-15), (0.478, None),
])
def test_garbled_wire_raises(resistance, capacitance):
    with pytest.raises(PredictionError, match="not a positive number"):
        predict.wire_term(resistance, capacitance)


def test_line_per_micron():
    lengths = [100.0, 500.0, 2000.0, 1000.0]
    resistances = [0.478 * length for length in lengths]
    capacitances = [(0.1614 * length + 0.03 * (-1) ** index) * 1e-15 for index, length in enumerate(lengths)]
    resistance, capacitance = predict.line_per_micron(lengths, resistances, capacitances)
    assert resistance == pytest.approx(0.478, rel=1e-12, abs=0)
    assert capacitance == pytest.approx(0.1614e-15, rel=1e-3, abs=0)
