import math
from dataclasses import dataclass, replace

from fimra import FimraError, field


class WireCornerError(FimraError, ValueError):
    pass


@dataclass(frozen=True)
class ResCorner:
    name: str
    sheet_resistance: float
    width_delta: float


@dataclass(frozen=True)
class CapCorner:
    """The printed Metal2 cross-section that makes the capacitance extreme.

    thickness_factor multiplies the typical Metal2 thickness, and area_target is the area capacitance of Metal2
    over Metal1 that the heights under Metal2 are scaled to give, in aF/um^2; None keeps the ITF's heights.
    """
    name: str
    width_delta: float
    thickness_factor: float
    area_target: float | None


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

# CAMET1/2 minimum and maximum, SG13G2 Process Specification, section 2.17, in aF/um^2
AREA_MINIMUM, AREA_MAXIMUM = 54.0, 82.0

# The widest line with the thickest metal and the thinnest dielectric under it gives the most capacitance. The
# metal is as thick as the lowest sheet resistance makes it (RSMET2 typical over minimum, section 2.13).
CAP_CORNERS = {
    corner.name: corner
    for corner in (
        CapCorner("typ", -0.016, 1.0, None),
        CapCorner("wcs", 0.024, 0.088 / 0.073, AREA_MAXIMUM),
        CapCorner("bcs", -0.056, 0.088 / 0.103, AREA_MINIMUM),
    )
}

# the layer whose corners these are
LAYER = "Metal2"

# TC1RSMET2, SG13G2 Process Specification, section 2.13, per K
TEMPERATURE_COEFFICIENT = 3500e-6

# The corners take RSMET2 as R at 25 C, as the architecture's Corners section writes it, though section 1.2 of the
# specification gives its measurements at 27 C.
REFERENCE_TEMPERATURE = 25.0

# range over which the specification extracts its temperature coefficients, in C
TEMPERATURE_RANGE = (-40.0, 125.0)

# Magic's Metal2 sheet resistance in the typical variant of the kit's tech file, in ohm/sq: it counts squares on the
# drawn width, and every netlist's resistance is scaled from that figure
MAGIC_SHEET_RESISTANCE = 0.088


def res_corner(name):
    if name not in RES_CORNERS:
        raise WireCornerError(f"unknown RES corner {name!r}; known: {', '.join(RES_CORNERS)}")
    return RES_CORNERS[name]


def cap_corner(name):
    if name not in CAP_CORNERS:
        raise WireCornerError(f"unknown CAP corner {name!r}; known: {', '.join(CAP_CORNERS)}")
    return CAP_CORNERS[name]


def printed_width(width, corner="typ"):
    """Drawn Metal2 width plus the RES corner's line width delta, in um."""
    return _printed(width, res_corner(corner).width_delta, f"RES corner {corner}")


def _printed(width, delta, where):
    if not math.isfinite(width):
        raise WireCornerError(f"Metal2 width {width!r} is not a number")
    printed = width + delta
    if printed <= 0:
        raise WireCornerError(f"Metal2 drawn {width:g} um wide prints at {printed:g} um at {where}")
    return printed


def temperature_factor(temp):
    low, high = TEMPERATURE_RANGE
    if not (isinstance(temp, (int, float)) and low <= temp <= high):
        raise WireCornerError(f"temperature {temp!r} C is outside {low:g} to {high:g} C")
    return 1 + TEMPERATURE_COEFFICIENT * (temp - REFERENCE_TEMPERATURE)


def resistance(width, length, corner="typ", temp=REFERENCE_TEMPERATURE):
    """End-to-end resistance in ohm of a Metal2 line drawn width by length um."""
    if not (math.isfinite(length) and length > 0):
        raise WireCornerError(f"Metal2 length {length!r} um is not positive")
    sheet = res_corner(corner).sheet_resistance
    return sheet * length / printed_width(width, corner) * temperature_factor(temp)


@dataclass(frozen=True)
class WireCorner:
    """The RES corner, the CAP corner and the temperature that a wire is extracted at."""
    res: str = "typ"
    cap: str = "typ"
    temp: float = REFERENCE_TEMPERATURE

    def __post_init__(self):
        res_corner(self.res)
        cap_corner(self.cap)
        temperature_factor(self.temp)

    @property
    def name(self):
        return f"res {self.res}, cap {self.cap}, {self.temp:g} C"

    @property
    def sheet_resistance(self):
        return res_corner(self.res).sheet_resistance

    def res_width(self, width):
        """The printed width that sets R."""
        return _printed(width, res_corner(self.res).width_delta, f"RES corner {self.res}")

    def cap_delta(self):
        """The printed width over the drawn one of the cross-section that sets C, in um."""
        return cap_corner(self.cap).width_delta

    def cap_width(self, width):
        return _printed(width, self.cap_delta(), f"CAP corner {self.cap}")

    def resistance_per_square(self, width):
        """Ohm a drawn square: the corner's sheet resistance over the printed width, times the drawn width, at the
        corner's temperature."""
        return self.sheet_resistance * width / self.res_width(width) * temperature_factor(self.temp)

    def resistance_scale(self, width):
        """The corner's R over Magic's drawn-width figure."""
        return self.resistance_per_square(width) / MAGIC_SHEET_RESISTANCE

    def resistance(self, width, length):
        return resistance(width, length, self.res, self.temp)

    def description(self):
        """Every figure that this corner puts into a netlist, as text for the cache's key."""
        res, cap = res_corner(self.res), cap_corner(self.cap)
        return (f"res {res.name} {res.sheet_resistance!r} {res.width_delta!r}; cap {cap.name} {cap.width_delta!r} "
                f"{cap.thickness_factor!r} {cap.area_target!r}; temp {self.temp!r} tc1 {TEMPERATURE_COEFFICIENT!r} "
                f"ref {REFERENCE_TEMPERATURE!r} magic {MAGIC_SHEET_RESISTANCE!r}")


TYPICAL = WireCorner()

# the two cross-sections that occur on silicon, each giving both R and C: the narrowest line with the thinnest metal,
# and the widest with the thickest (architecture, Wire corners)
CONSISTENT = {"narrow": ("wcs", "bcs"), "wide": ("bcs", "wcs")}


def corner_stack(stack, layer, corner, scale):
    """The stack of a CAP corner: every height under the layer times scale, the layer's thickness times the corner's
    thickness factor, and everything above moved with the layer's top.

    scale comes from the area capacitance that the corner asks for (calibrate.corner_stack finds it).
    """
    cap = cap_corner(corner) if isinstance(corner, str) else corner
    if not (math.isfinite(scale) and scale > 0):
        raise WireCornerError(f"height scale {scale!r} is not positive")
    level = stack.layer(layer)
    bottom, top = level.bottom, level.top
    new_bottom = bottom * scale
    new_top = new_bottom + (top - bottom) * cap.thickness_factor

    def moved(z):
        if z <= bottom + 1e-12:
            return z * scale
        if z <= top + 1e-12:
            return new_bottom + (z - bottom) * cap.thickness_factor
        return z - top + new_top

    for other in stack.layers.values():
        if other.name != layer and other.bottom < top - 1e-12 and other.top > bottom + 1e-12:
            raise WireCornerError(f"layer {other.name} overlaps {layer} in height")
    dielectrics = tuple(replace(d, bottom=moved(d.bottom), top=moved(d.top)) for d in stack.dielectrics)
    layers = {name: replace(other, bottom=moved(other.bottom), top=moved(other.top))
              for name, other in stack.layers.items()}
    return field.Stack(dielectrics, layers)
