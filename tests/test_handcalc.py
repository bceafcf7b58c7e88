import math

import pytest

from fimra import calibrate, field, handcalc

UNIFORM = "tests/cases/itf_uniform.itf"
LAYERED = "tests/cases/itf_layered.itf"

def agrees(hand, solved):
    return abs(hand / solved - 1) <= handcalc.LIMIT


EPSILON = 8.8541878128e-3  # fF/um


def test_uniform_stack_parts():
    # er = 4.0, h = 1.0, t = 0.5, w = s = 0.2 printed
    estimate = handcalc.line_capacitance(field.read_itf(UNIFORM), "Metal2", 0.216, 0.184)
    assert (estimate.width, estimate.space) == pytest.approx((0.2, 0.2))
    assert (estimate.height, estimate.thickness) == pytest.approx((1.0, 0.5))
    assert (estimate.permittivity_below, estimate.permittivity_beside) == pytest.approx((4.0, 4.0))

    # 1.15 w / h; 2.80 (t / h)^0.222 with 0.5^0.222 = 0.857376; (0.006 + 0.415 - 0.060016) 0.2^-1.34
    assert estimate.plate == pytest.approx(EPSILON * 4.0 * 0.23, rel=1e-9, abs=0)
    assert estimate.fringe == pytest.approx(EPSILON * 4.0 * 2.80 * 0.857376, rel=1e-6, abs=0)
    assert estimate.coupling == pytest.approx(EPSILON * 4.0 * 0.360984 * 8.642110, rel=1e-5, abs=0)
    assert estimate.total == pytest.approx(0.2036574, rel=1e-5, abs=0)


def test_layered_stack_takes_series_below_and_mean_beside():
    # below: 1.5 / (0.5 / 2 + 1.0 / 8) = 4.0; beside: (0.3 * 3 + 0.2 * 6) / 0.5 = 4.2
    # w / h = 0.133333, t / h = 0.333333 with (1/3)^0.222 = 0.783572, (0.2 / 1.5)^-1.34 = 14.879286
    estimate = handcalc.line_capacitance(field.read_itf(LAYERED), "Metal2", 0.216, 0.184)
    assert estimate.permittivity_below == pytest.approx(4.0)
    assert estimate.permittivity_beside == pytest.approx(4.2)
    assert estimate.plate == pytest.approx(EPSILON * 4.0 * 1.15 * 0.2 / 1.5, rel=1e-9, abs=0)
    assert estimate.fringe == pytest.approx(EPSILON * 4.0 * 2.80 * 0.783572, rel=1e-6, abs=0)
    assert estimate.coupling == pytest.approx(EPSILON * 4.2 * (0.004 + 0.276667 - 0.054850) * 14.879286,
                                              rel=1e-5, abs=0)


@pytest.mark.parametrize("width, space", [
    (0.0, 0.21), (-0.2, 0.21), (math.nan, 0.21), (math.inf, 0.21), ("0.2", 0.21),
    (0.2, 0.0), (0.2, -0.21), (0.2, math.nan), (0.2, math.inf), (0.2, None),
])
def test_bad_width_or_space_raises(width, space):
    with pytest.raises(ValueError, match="must be a positive number"):
        handcalc.line_capacitance(field.read_itf(UNIFORM), "Metal2", width, space)


def test_width_at_the_print_limit():
    stack = field.read_itf(UNIFORM)
    with pytest.raises(ValueError, match="prints at"):
        handcalc.line_capacitance(stack, "Metal2", 0.016, 0.21)
    assert handcalc.line_capacitance(stack, "Metal2", 0.017, 0.21).width == pytest.approx(0.001)


def test_space_at_the_print_limit():
    # the widest corner delta closes a drawn space of 0.024 um
    stack = field.read_itf(UNIFORM)
    with pytest.raises(ValueError, match="no space between them"):
        handcalc.line_capacitance(stack, "Metal2", 0.2, 0.024, delta=0.024)
    assert handcalc.line_capacitance(stack, "Metal2", 0.2, 0.025, delta=0.024).space == pytest.approx(0.001)


def test_unknown_layer_raises():
    with pytest.raises(ValueError, match="unknown layer 'Metal9'"):
        handcalc.line_capacitance(field.read_itf(UNIFORM), "Metal9", 0.2, 0.21)


def test_layer_without_width_delta_raises():
    with pytest.raises(ValueError, match="no width delta"):
        handcalc.line_capacitance(field.read_itf(field.default_itf()), "Metal3", 0.2, 0.21)


def test_stack_with_a_gap_under_the_line_raises():
    stack = field.read_itf(UNIFORM)
    holed = field.Stack(stack.dielectrics[1:], stack.layers)
    with pytest.raises(ValueError, match="do not fill"):
        handcalc.line_capacitance(holed, "Metal2", 0.2, 0.21)


@pytest.mark.parametrize("ratio, expected", [
    (0.66, True), (1.34, True), (0.64, False), (1.36, False), (0.5, False), (2.0, False),
])
def test_field_limit_catches_a_factor_of_two(ratio, expected):
    assert agrees(ratio * 0.1664, 0.1664) is expected


@pytest.fixture(scope="module")
def kit():
    stack = field.read_itf(field.default_itf())
    point = calibrate.field_point(stack, "Metal2", 0.20, 0.21, drawn=False)
    # field figures are in aF/um
    return handcalc.line_capacitance(stack, "Metal2", 0.20, 0.21), point.total * 1e-3


def test_metal2_estimate_parts(kit):
    # below: 2.40 / (0.4 / 8.85 + 0.4 / 3.95 + 0.04 / 6.5 + 0.64 / 4.1 + 0.92 / 4.1); beside: ox2
    estimate, _ = kit
    assert (estimate.width, estimate.space) == pytest.approx((0.184, 0.226))
    assert estimate.permittivity_below == pytest.approx(4.50193, rel=1e-5, abs=0)
    assert estimate.permittivity_beside == pytest.approx(4.1)
    assert estimate.total == pytest.approx(0.18746, rel=1e-4, abs=0)


def test_metal2_field_total_matches_the_field_run(kit):
    _, solved = kit
    assert solved == pytest.approx(0.1664, abs=1e-4)


def test_metal2_estimate_against_field_solution(kit):
    estimate, solved = kit
    ratio = estimate.total / solved
    assert agrees(estimate.total, solved), f"hand {estimate.total:.4f} fF/um is {ratio:.3f} of field {solved:.4f}"
