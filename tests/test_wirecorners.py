import math
import random

import pytest

from fimra import FimraError, field
from fimra.wirecorners import (CAP_CORNERS, CONSISTENT, RES_CORNERS, WireCorner, WireCornerError, cap_corner,
                               corner_stack, printed_width, res_corner, resistance, temperature_factor)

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


# wire corners

PAIRINGS = [(res, cap) for res in ("typ", "wcs", "bcs") for cap in ("typ", "wcs", "bcs")]

# 1 + 3500 ppm/K x (T - 25 C)
TEMPERATURE = {-40: 0.7725, 25: 1.0, 125: 1.35}

# corner R over Magic's 0.088 ohm/sq on the drawn 0.20 um
# 0.088 x 0.2 / 0.184 / 0.088, 0.103 x 0.2 / 0.144 / 0.088, 0.073 x 0.2 / 0.224 / 0.088
SCALE = {"typ": 1.08696, "wcs": 1.62563, "bcs": 0.74067}


@pytest.mark.parametrize("temp", sorted(TEMPERATURE))
@pytest.mark.parametrize("res, cap", PAIRINGS)
def test_wire_corner_resistance_follows_its_res_corner_and_temperature(res, cap, temp):
    corner = WireCorner(res, cap, temp)
    assert corner.resistance(WIDTH, LENGTH) == pytest.approx(HAND[res] * TEMPERATURE[temp], rel=1e-3)
    assert corner.resistance_scale(WIDTH) == pytest.approx(SCALE[res] * TEMPERATURE[temp], rel=1e-3)

    # Magic's 500 squares at 0.088 ohm/sq, times the scale
    assert corner.resistance_scale(WIDTH) * 0.088 * 500 == pytest.approx(corner.resistance(WIDTH, LENGTH), rel=1e-9)
    assert corner.resistance_per_square(WIDTH) * 500 == pytest.approx(corner.resistance(WIDTH, LENGTH), rel=1e-9)


@pytest.mark.parametrize("cap", ["typ", "wcs", "bcs"])
def test_wire_corner_resistance_at_the_temperature_ends_by_hand(cap):
    assert WireCorner("wcs", cap, 125).resistance(WIDTH, LENGTH) == pytest.approx(
        0.103 * 100 / 0.144 * (1 + 3500e-6 * 100), rel=1e-3)
    assert WireCorner("bcs", cap, -40).resistance(WIDTH, LENGTH) == pytest.approx(
        0.073 * 100 / 0.224 * (1 - 3500e-6 * 65), rel=1e-3)
    assert WireCorner("wcs", cap, 125).resistance_scale(WIDTH) == pytest.approx(
        0.103 / 0.088 * 0.200 / 0.144 * 1.35, rel=1e-3)
    assert WireCorner("bcs", cap, -40).resistance_scale(WIDTH) == pytest.approx(
        0.073 / 0.088 * 0.200 / 0.224 * 0.7725, rel=1e-3)

    typical = WireCorner("typ", cap).resistance(WIDTH, LENGTH)
    assert WireCorner("typ", cap, 125).resistance(WIDTH, LENGTH) / typical == pytest.approx(1.35, rel=1e-9)
    assert WireCorner("typ", cap, -40).resistance(WIDTH, LENGTH) / typical == pytest.approx(0.7725, rel=1e-9)


@pytest.mark.parametrize("order", [("wcs", "typ", "bcs"), ("bcs", "typ", "wcs"), ("typ", "bcs", "wcs")])
@pytest.mark.parametrize("temp", [-40, 125])
def test_wire_corners_put_wcs_above_typ_above_bcs_in_any_order(order, temp):
    for cap in order:
        values = {res: WireCorner(res, cap, temp).resistance(WIDTH, LENGTH) for res in order}
        assert values["wcs"] > values["typ"] > values["bcs"]
        assert max(values, key=values.get) == "wcs"
        assert min(values, key=values.get) == "bcs"
        scales = {res: WireCorner(res, cap, temp).resistance_scale(WIDTH) for res in order}
        assert max(scales, key=scales.get) == "wcs"
        assert min(scales, key=scales.get) == "bcs"


@pytest.mark.parametrize("arguments", [{"res": "nokit"}, {"cap": "nokit"}, {"temp": 126}, {"temp": -41},
                                       {"temp": 125.01}, {"temp": math.nan}, {"temp": "25"}])
def test_a_wire_corner_outside_the_kit_is_refused(arguments):
    with pytest.raises(WireCornerError):
        WireCorner(**arguments)


def test_wire_corners_at_the_temperature_ends_are_taken():
    assert WireCorner("wcs", "bcs", 125).temp == 125
    assert WireCorner("bcs", "wcs", -40).temp == -40


def test_every_pairing_and_temperature_has_its_own_description():
    descriptions = {WireCorner(res, cap, temp).description() for res, cap in PAIRINGS for temp in TEMPERATURE}
    assert len(descriptions) == len(PAIRINGS) * len(TEMPERATURE)


def test_consistent_pairings_print_one_cross_section():
    # the narrow line has the highest RSMET2 and the thinnest metal, the wide line the reverse
    for res, cap in CONSISTENT.values():
        corner = WireCorner(res, cap)
        assert corner.res_width(WIDTH) == pytest.approx(corner.cap_width(WIDTH), rel=1e-12)
        assert corner.sheet_resistance * cap_corner(cap).thickness_factor == pytest.approx(0.088, rel=1e-12)
    assert WireCorner(*CONSISTENT["narrow"]).res_width(WIDTH) == pytest.approx(0.144)
    assert WireCorner(*CONSISTENT["wide"]).res_width(WIDTH) == pytest.approx(0.224)


@pytest.mark.parametrize("order", [("wcs", "typ", "bcs"), ("bcs", "typ", "wcs"), ("typ", "wcs", "bcs")])
def test_cap_corners_put_wcs_wider_and_thicker_than_typ_than_bcs(order):
    widths = {cap: WireCorner(cap=cap).cap_width(WIDTH) for cap in order}
    thicknesses = {cap: CAP_CORNERS[cap].thickness_factor for cap in order}
    for values in (widths, thicknesses):
        assert values["wcs"] > values["typ"] > values["bcs"]
        assert max(values, key=values.get) == "wcs"
        assert min(values, key=values.get) == "bcs"
    assert widths == pytest.approx({"wcs": 0.224, "typ": 0.184, "bcs": 0.144})
    assert CAP_CORNERS["wcs"].area_target > CAP_CORNERS["bcs"].area_target
    assert CAP_CORNERS["typ"].area_target is None


def test_res_and_cap_corners_are_named_alike():
    assert list(RES_CORNERS) == list(CAP_CORNERS) == ["typ", "wcs", "bcs"]


# corner stack

CORNER_ITF = "tests/cases/itf_corner.itf"

# oxLow 0-0.6, Metal1 0.6-0.8, oxMid 0.6-1.3, Metal2 1.3-1.8, oxSide 1.3-1.6, oxUpper 1.6-2.4, Metal3 2.4-2.9,
# oxTop 2.4-3.3, air 3.3-4.3
DRAWN = {"oxLow": (0.0, 0.6), "Metal1": (0.6, 0.8), "oxMid": (0.6, 1.3), "Metal2": (1.3, 1.8),
         "oxSide": (1.3, 1.6), "oxUpper": (1.6, 2.4), "Metal3": (2.4, 2.9), "oxTop": (2.4, 3.3), "air": (3.3, 4.3)}


def heights(stack):
    found = {dielectric.name: (dielectric.bottom, dielectric.top) for dielectric in stack.dielectrics}
    found.update({layer.name: (layer.bottom, layer.top) for layer in stack.layers.values()})
    return found


def ends(table):
    """Bottom and top of every entry, one value a key, for pytest.approx."""
    return {(name, end): value for name, pair in table.items() for end, value in zip(("bottom", "top"), pair)}


def corner_heights(scale, factor):
    """Below Metal2 times scale, Metal2 times factor, above shifted with Metal2's top."""
    bottom = 1.3 * scale
    top = bottom + 0.5 * factor
    shift = top - 1.8
    return {"oxLow": (0.0, 0.6 * scale), "Metal1": (0.6 * scale, 0.8 * scale), "oxMid": (0.6 * scale, bottom),
            "Metal2": (bottom, top), "oxSide": (bottom, bottom + 0.3 * factor),
            "oxUpper": (bottom + 0.3 * factor, 2.4 + shift), "Metal3": (2.4 + shift, 2.9 + shift),
            "oxTop": (2.4 + shift, 3.3 + shift), "air": (3.3 + shift, 4.3 + shift)}


def test_corner_stack_case_reads_as_drawn():
    assert ends(heights(field.read_itf(CORNER_ITF))) == pytest.approx(ends(DRAWN), abs=1e-12)


@pytest.mark.parametrize("cap, scale, factor", [
    ("wcs", 0.8, 0.088 / 0.073),
    ("bcs", 1.25, 0.088 / 0.103),
    ("typ", 1.0, 1.0),
    ("typ", 0.9, 1.0),
])
def test_corner_stack_moves_every_height_by_hand(cap, scale, factor):
    # wcs at 0.8: Metal2 1.04 to 1.6427, oxSide to 1.4016, Metal3 from 2.2427
    stack = field.read_itf(CORNER_ITF)
    moved = corner_stack(stack, "Metal2", cap, scale)
    assert ends(heights(moved)) == pytest.approx(ends(corner_heights(scale, factor)), abs=1e-12)
    assert [d.name for d in moved.dielectrics] == [d.name for d in stack.dielectrics]
    assert [d.permittivity for d in moved.dielectrics] == [d.permittivity for d in stack.dielectrics]
    assert {name: layer.sheet_resistance for name, layer in moved.layers.items()} == \
        {name: layer.sheet_resistance for name, layer in stack.layers.items()}
    assert ends(heights(stack)) == pytest.approx(ends(DRAWN), abs=1e-12)


def test_corner_stack_at_wcs_by_hand():
    moved = heights(corner_stack(field.read_itf(CORNER_ITF), "Metal2", "wcs", 0.8))
    assert moved["Metal2"] == pytest.approx((1.04, 1.64274), abs=1e-5)
    assert moved["oxSide"] == pytest.approx((1.04, 1.40164), abs=1e-5)
    assert moved["Metal3"] == pytest.approx((2.24274, 2.74274), abs=1e-5)
    assert moved["Metal1"] == pytest.approx((0.48, 0.64), abs=1e-12)


def test_corner_stack_takes_a_cap_corner_by_name_or_as_given():
    stack = field.read_itf(CORNER_ITF)
    assert corner_stack(stack, "Metal2", CAP_CORNERS["bcs"], 1.1) == corner_stack(stack, "Metal2", "bcs", 1.1)


@pytest.mark.parametrize("cap", ["wcs", "bcs"])
def test_corner_stack_metal_thickness_follows_the_cap_corner_in_any_order(cap):
    stack = field.read_itf(CORNER_ITF)
    order = ["typ", "wcs", "bcs"]
    random.Random(cap).shuffle(order)
    thickness = {}
    for name in order:
        layer = corner_stack(stack, "Metal2", name, 1.0).layer("Metal2")
        thickness[name] = layer.top - layer.bottom
    assert thickness["wcs"] > thickness["typ"] > thickness["bcs"]
    assert thickness == pytest.approx({"wcs": 0.5 * 0.088 / 0.073, "typ": 0.5, "bcs": 0.5 * 0.088 / 0.103})


@pytest.mark.parametrize("scale", [0.0, -0.5, math.nan, math.inf, -math.inf])
def test_corner_stack_refuses_a_scale_that_is_not_positive(scale):
    with pytest.raises(WireCornerError, match="not positive"):
        corner_stack(field.read_itf(CORNER_ITF), "Metal2", "wcs", scale)


def test_corner_stack_takes_a_scale_just_above_zero():
    moved = corner_stack(field.read_itf(CORNER_ITF), "Metal2", "typ", 1e-6)
    assert moved.layer("Metal2").bottom == pytest.approx(1.3e-6)


def test_corner_stack_refuses_an_unknown_corner_or_layer():
    stack = field.read_itf(CORNER_ITF)
    with pytest.raises(WireCornerError, match="unknown CAP corner 'nokit'"):
        corner_stack(stack, "Metal2", "nokit", 1.0)
    with pytest.raises(field.FieldError, match="unknown layer"):
        corner_stack(stack, "Metal9", "wcs", 1.0)


def test_corner_stack_refuses_a_layer_that_overlaps_the_corner_layer():
    stack = field.read_itf(CORNER_ITF)
    layers = dict(stack.layers, Via=field.Layer("Via", 1.7, 2.0, 1.0))
    with pytest.raises(WireCornerError, match="layer Via overlaps Metal2"):
        corner_stack(field.Stack(stack.dielectrics, layers), "Metal2", "wcs", 1.0)
