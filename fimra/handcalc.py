import math
import numbers
from dataclasses import dataclass

from fimra import field, wirecorners

# a fitted C' against the estimate: loose enough for the formulas, tight enough to catch a factor of two
LIMIT = 0.35


@dataclass(frozen=True)
class HandEstimate:
    """Hand estimate of line A's capacitance per um in the parallel-lines structure, in fF/um.

    Line B is grounded and nothing is drawn under or over the lines, so every part ends on
    the substrate or on B.
    """
    layer: str
    width: float
    space: float
    height: float
    thickness: float
    permittivity_below: float
    permittivity_beside: float
    plate: float
    fringe: float
    coupling: float

    @property
    def total(self):
        return self.plate + self.fringe + self.coupling


def _covered(stack, bottom, top):
    """Pieces (thickness, permittivity) of the stack's dielectrics between bottom and top."""
    pieces = []
    for dielectric in stack.dielectrics:
        overlap = min(top, dielectric.top) - max(bottom, dielectric.bottom)
        if overlap > 0:
            pieces.append((overlap, dielectric.permittivity))
    if not math.isclose(sum(thickness for thickness, _ in pieces), top - bottom, rel_tol=1e-9):
        raise ValueError(f"the stack's dielectrics do not fill {bottom:g} to {top:g} um")
    return pieces


def line_capacitance(stack, layer, width, space, delta=None):
    """Plate, fringe and coupling of line A for a drawn width and space in um, by the formulas of
    Sakurai and Tamaru, "Simple formulas for two- and three-dimensional capacitances".

    The lines are printed as in the field reference, with each edge moved by half the width
    delta and the pitch kept as drawn; delta is the CAP corner's, the typical one by default. h is the height of the layer bottom above
    the substrate and t the layer thickness.

    The field under the line crosses the layers below it in series, so plate and fringe take
    the series permittivity of the dielectrics from the substrate to the line's bottom. The
    field between the lines crosses the layers beside the line side by side, so the coupling
    takes their thickness-weighted mean over the line's height. A has one neighbour, so the
    coupling is counted once, and the ground part is that of a lone line, as in the formulas'
    own three-line form.

    The fringe formula of "3. Parasitic capacitance basics", section 3.3, gives about a tenth of
    this fringe here, because it has no term for the field from the top and the sides of a line
    2.4 um above the substrate, so it is not used.
    """
    for name, value in (("width", width), ("space", space)):
        if not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0):
            raise ValueError(f"{layer} {name} must be a positive number of um, not {value!r}")
    try:
        level = stack.layer(layer)
        if layer != wirecorners.LAYER:
            raise ValueError(f"no width delta is known for layer '{layer}'")
    except field.FieldError as error:
        raise ValueError(str(error)) from None
    printed = width + (wirecorners.TYPICAL.cap_delta() if delta is None else delta)
    if printed <= 0:
        raise ValueError(f"{layer} drawn {width:g} um wide prints at {printed:g} um")
    printed_space = space - (printed - width)
    # the delta is added and taken away in floating point, so a space it closes exactly
    # can come out a few 1e-18 um above zero
    if printed_space <= 1e-9:
        raise ValueError(f"{layer} lines {width:g}/{space:g} um print with no space between them")

    h = level.bottom
    t = level.top - level.bottom
    below = h / sum(thickness / permittivity for thickness, permittivity in _covered(stack, 0.0, h))
    beside = sum(thickness * permittivity for thickness, permittivity in _covered(stack, level.bottom, level.top))
    beside /= t

    # aF/um to fF/um
    scale = 1e-3 * field.EPSILON0
    plate = scale * below * 1.15 * printed / h
    fringe = scale * below * 2.80 * (t / h) ** 0.222
    coupling = scale * beside * (0.03 * printed / h + 0.83 * t / h - 0.07 * (t / h) ** 0.222) \
        * (printed_space / h) ** -1.34

    return HandEstimate(layer, printed, printed_space, h, t, below, beside,
                        plate=plate, fringe=fringe, coupling=coupling)
