import math
from dataclasses import dataclass

from fimra import FimraError


class WireCornerError(FimraError, ValueError):
    pass


@dataclass(frozen=True)
class ResCorner:
    name: str
    sheet_resistance: float
    width_delta: float


# Metal2 RSMET2 in ohm/sq and DWMET2 in um, SG13G2 Process Specification, section 2.13.
# The narrowest line takes the highest sheet resistance, so wcs and bcs bound R from either side.
RES_CORNERS = {
    corner.name: corner
    for corner in (
        ResCorner("typ", 0.088, -0.016),
        ResCorner("wcs", 0.103, -0.056),
        ResCorner("bcs", 0.073, 0.024),
    )
}

# TC1RSMET2, SG13G2 Process Specification, section 2.13, per K
TEMPERATURE_COEFFICIENT = 3500e-6

# The specification measures at 27 C (300 K, section 1.2), while the corners take RSMET2 as R at 25 C.
REFERENCE_TEMPERATURE = 25.0

# range over which the specification extracts its temperature coefficients, in C
TEMPERATURE_RANGE = (-40.0, 125.0)


def res_corner(name):
    if name not in RES_CORNERS:
        raise WireCornerError(f"unknown RES corner {name!r}; known: {', '.join(RES_CORNERS)}")
    return RES_CORNERS[name]


def printed_width(width, corner="typ"):
    """Drawn Metal2 width plus the corner's line width delta, in um."""
    delta = res_corner(corner).width_delta
    if not math.isfinite(width):
        raise WireCornerError(f"Metal2 width {width!r} is not a number")
    printed = width + delta
    if printed <= 0:
        raise WireCornerError(f"Metal2 drawn {width:g} um wide prints at {printed:g} um at RES corner {corner}")
    return printed


def temperature_factor(temp):
    low, high = TEMPERATURE_RANGE
    if not low <= temp <= high:
        raise WireCornerError(f"temperature {temp!r} C is outside {low:g} to {high:g} C")
    return 1 + TEMPERATURE_COEFFICIENT * (temp - REFERENCE_TEMPERATURE)


def resistance(width, length, corner="typ", temp=REFERENCE_TEMPERATURE):
    """End-to-end resistance in ohm of a Metal2 line drawn width by length um."""
    if not (math.isfinite(length) and length > 0):
        raise WireCornerError(f"Metal2 length {length!r} um is not positive")
    sheet = res_corner(corner).sheet_resistance
    return sheet * length / printed_width(width, corner) * temperature_factor(temp)
