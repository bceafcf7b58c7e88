import math

import pytest

from fimra import FimraError
from fimra.wirecorners import WireCornerError, printed_width, res_corner, resistance, temperature_factor

WIDTH, LENGTH = 0.20, 100.0

# hand calculation: RSMET2 x 100 um over 0.20 um drawn plus DWMET2, in ohm
# 0.088 x 100 / 0.184, 0.103 x 100 / 0.144, 0.073 x 100 / 0.224
HAND = {"typ": 47.83, "wcs": 71.53, "bcs": 32.59}


@pytest.mark.parametrize("corner", ["typ", "wcs", "bcs"])
def test_resistance_at_each_res_corner_matches_the_hand_calculation(corner):
    assert resistance(WIDTH, LENGTH, corner) == pytest.approx(HAND[corner], rel=1e-3)


@pytest.mark.parametrize("order", [("wcs", "typ", "bcs"), ("bcs", "typ", "wcs"), ("typ", "bcs", "wcs")])
def test_wcs_lies_above_typ_above_bcs_in_any_order_asked(order):
    values = {corner: resistance(WIDTH, LENGTH, corner) for corner in order}
    assert values["wcs"] > values["typ"] > values["bcs"]
    assert max(values, key=values.get) == "wcs"
    assert min(values, key=values.get) == "bcs"
    for corner in order:
        assert values[corner] == pytest.approx(HAND[corner], rel=1e-3)


def test_printed_width_takes_the_corner_delta():
    assert printed_width(WIDTH, "typ") == pytest.approx(0.184)
    assert printed_width(WIDTH, "wcs") == pytest.approx(0.144)
    assert printed_width(WIDTH, "bcs") == pytest.approx(0.224)


def test_temperature_at_the_range_ends_by_hand():
    # 1 + 3500 ppm/K x (-65 K) and x (+100 K)
    assert temperature_factor(-40) == pytest.approx(0.7725, rel=1e-6)
    assert temperature_factor(125) == pytest.approx(1.35, rel=1e-6)
    assert temperature_factor(25) == 1
    assert resistance(WIDTH, LENGTH, "bcs", -40) == pytest.approx(32.59 * 0.7725, rel=1e-3)
    assert resistance(WIDTH, LENGTH, "wcs", 125) == pytest.approx(71.53 * 1.35, rel=1e-3)
    assert resistance(WIDTH, LENGTH, "typ", 125) == pytest.approx(64.57, rel=1e-3)


def test_temperature_just_outside_the_range_is_refused():
    for temp in (-40.1, 125.1, math.nan):
        with pytest.raises(WireCornerError, match="outside"):
            temperature_factor(temp)


def test_a_corner_of_another_kit_is_refused():
    with pytest.raises(WireCornerError, match="unknown RES corner 'nokit'"):
        resistance(WIDTH, LENGTH, "nokit")
    with pytest.raises(FimraError):
        res_corner("nokit")


def test_a_line_that_prints_at_no_width_is_refused():
    assert printed_width(0.057, "wcs") == pytest.approx(0.001)
    for width, corner in ((0.056, "wcs"), (0.016, "typ"), (-0.024, "bcs"), (0.05, "wcs")):
        with pytest.raises(WireCornerError, match="prints at"):
            resistance(width, LENGTH, corner)


def test_garbled_width_or_length_is_refused():
    with pytest.raises(WireCornerError, match="not a number"):
        printed_width(math.nan, "typ")
    for length in (0.0, -1.0, math.nan, math.inf):
        with pytest.raises(WireCornerError, match="not positive"):
            resistance(WIDTH, length, "typ")
