import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from fimra import FimraError, extract, field, layout, tech, wirecorners


class CalibrationError(FimraError):
    pass


OFFSETS = (-0.15, 1.0)

LEAST_SPACES = 3
LEAST_FIT_SPACES = 8
LEAST_UNSEEN_SPACES = 3

# magic's coupling at a fitted space against the written rule, and its ground part's refitted factor, relative
CONFIRM_LIMIT = 1e-3

# tech files written, each with the ground factor fitted again, before the ground part must be confirmed
GROUND_STEPS = 5

# solver checks: figure change when the edge cell is halved or the far boundary moves, in percent
GRID_LIMIT_PCT = 0.5
BOUNDARY_LIMIT_PCT = 0.5

# plate check in a uniform dielectric: plate bottom height and the two widths, in um
PLATE = {"permittivity": 3.9, "height": 1.0, "widths": (20.0, 40.0)}

# plates of the area capacitance report, wide enough that the top face's fringe hardly grows, in um
AREA_WIDTHS = (200.0, 400.0)

# area capacitances, SG13G2 Process Specification, section 2.17, in aF/um^2 (min, target, max)
AREA_CAPACITANCE = (
    ("CAMET1SUB", "Metal1", None, (31.0, 37.0, 43.0)),
    ("CAMET1/2", "Metal2", "Metal1", (54.0, 68.0, 82.0)),
)


@dataclass(frozen=True)
class Plan:
    layer: str
    width: float
    length: float
    fit_spaces: tuple
    unseen_spaces: tuple
    report_widths: tuple
    report_spaces: tuple

    def structure(self, width, space):
        return layout.make_structure("parallel_lines", self.layer, width, space, self.length)

    def covers(self, structure):
        """Whether the fitted rule and its gate cover a structure's drawn width and space."""
        slack = layout.DATABASE_UNIT / 2
        return (structure.layer == self.layer and abs(structure.width - self.width) < slack
                and min(self.fit_spaces) - slack < structure.space < max(self.fit_spaces) + slack)


def read_plan(path):
    path = Path(path)
    try:
        entries = layout.read_entries(path, "calibration", "calibration plan")
    except layout.LayoutError as error:
        raise CalibrationError(str(error)) from None

    plans = []
    for index, entry in enumerate(entries, start=1):
        where = f"{path}: calibration {index}"
        try:
            plan = Plan(
                layer=entry["layer"],
                width=float(entry["width"]),
                length=float(entry["length"]),
                fit_spaces=tuple(float(value) for value in entry["fit_spaces"]),
                unseen_spaces=tuple(float(value) for value in entry["unseen_spaces"]),
                report_widths=tuple(float(value) for value in entry["report_widths"]),
                report_spaces=tuple(float(value) for value in entry["report_spaces"]),
            )
        except KeyError as error:
            raise CalibrationError(f"{where}: missing key {error}") from None
        except (TypeError, ValueError) as error:
            raise CalibrationError(f"{where}: {error}") from None
        if len(set(plan.fit_spaces)) < LEAST_FIT_SPACES:
            raise CalibrationError(f"{where}: {len(set(plan.fit_spaces))} fitted spaces, "
                                   f"at least {LEAST_FIT_SPACES} needed")
        if len(set(plan.unseen_spaces)) < LEAST_UNSEEN_SPACES:
            raise CalibrationError(f"{where}: {len(set(plan.unseen_spaces))} unseen spaces, "
                                   f"at least {LEAST_UNSEEN_SPACES} needed")
        low, high = min(plan.fit_spaces), max(plan.fit_spaces)
        for space in plan.unseen_spaces:
            if space in plan.fit_spaces or not low < space < high:
                raise CalibrationError(f"{where}: unseen space {space:g} um is not strictly between "
                                       f"fitted spaces ({low:g} to {high:g} um) or is fitted itself")
        try:
            for space in plan.fit_spaces + plan.unseen_spaces + plan.report_spaces:
                plan.structure(plan.width, space)
            for width in plan.report_widths:
                plan.structure(width, low)
        except layout.LayoutError as error:
            raise CalibrationError(str(error)) from None
        plans.append(plan)
    return plans


@dataclass(frozen=True)
class FieldPoint:
    """Field solution of two lines per um, in aF/um, printed and drawn."""
    layer: str
    width: float
    space: float
    coupling: float
    ground: float
    total: float
    drawn_coupling: float
    drawn_total: float


def field_point(stack, layer, width, space, mesh=field.Mesh(), drawn=True, delta=None):
    """delta is the printed width over the drawn one, the typical CAP corner's by default."""
    if delta is None:
        delta = wirecorners.TYPICAL.cap_delta()
    printed = field.solve(stack, field.parallel_lines(stack, layer, width, space, delta), mesh)
    as_drawn = field.solve(stack, field.parallel_lines(stack, layer, width, space), mesh) if drawn else None
    return FieldPoint(layer, width, space,
                      coupling=printed.coupling("A", "B"), ground=printed.ground("A"), total=printed.total("A"),
                      drawn_coupling=as_drawn.coupling("A", "B") if drawn else math.nan,
                      drawn_total=as_drawn.total("A") if drawn else math.nan)


def fit_sidewall(layer, spaces, couplings, grid=tech.MAGIC_GRID, offsets=OFFSETS):
    """a and b of a / (s + b) by least squares on relative error, b on magic's grid."""
    spaces = np.asarray(spaces, dtype=float)
    couplings = np.asarray(couplings, dtype=float)
    if spaces.shape != couplings.shape or spaces.ndim != 1:
        raise CalibrationError(f"{spaces.size} spaces for {couplings.size} couplings")
    if spaces.size < LEAST_SPACES:
        raise CalibrationError(f"{spaces.size} spaces, at least {LEAST_SPACES} needed for a sidewall fit")
    if not (np.all(np.isfinite(spaces)) and np.all(np.isfinite(couplings))):
        raise CalibrationError("a space or coupling is not finite")
    if np.any(spaces <= 0) or np.any(couplings <= 0):
        raise CalibrationError("a space or coupling is not positive")
    if np.unique(spaces).size != spaces.size:
        raise CalibrationError("repeated space in the sidewall fit")

    best = None
    for step in range(round(offsets[0] / grid), round(offsets[1] / grid) + 1):
        b = step * grid
        if np.any(spaces + b <= 0):
            continue
        # for fixed b the relative error a u - 1 is linear in a
        u = 1.0 / ((spaces + b) * couplings)
        a = u.sum() / (u * u).sum()
        residual = float(((a * u - 1.0) ** 2).sum())
        if best is None or residual < best[0] - 1e-15:
            best = (residual, a, b)
    if best is None:
        raise CalibrationError(f"no offset in {offsets} um keeps every space positive")
    _, a, b = best
    return tech.SidewallRule(layer, round(float(a), 3), round(b, 3))


@dataclass(frozen=True)
class Comparison:
    """One structure's extraction against the field solution of its printed cross-section."""
    structure: str
    role: str
    width: float
    space: float
    length: float
    calibrated: extract.Capacitances
    kit: extract.Capacitances | None
    point: FieldPoint

    def _field(self, per_um):
        return per_um * self.length * 1e-18

    @property
    def field_coupling(self):
        return self._field(self.point.coupling)

    @property
    def field_ground(self):
        return self._field(self.point.ground)

    @property
    def field_total(self):
        return self._field(self.point.total)

    @property
    def coupling_error_pct(self):
        return 100 * (self.calibrated.coupling / self.field_coupling - 1)

    @property
    def total_error_pct(self):
        return 100 * (self.calibrated.total / self.field_total - 1)

    @property
    def kit_coupling_ratio(self):
        return self.kit.coupling / self.field_coupling if self.kit else math.nan


def comparisons(structures, capacitances, points, role, kit=None):
    """Pair each structure with its field point; a structure with none raises."""
    found = []
    for index, (structure, calibrated) in enumerate(zip(structures, capacitances, strict=True)):
        key = (structure.layer, structure.width, structure.space)
        if key not in points:
            raise CalibrationError(f"{structure.name}: no field solution for {structure.layer} "
                                   f"{structure.width:g}/{structure.space:g} um")
        found.append(Comparison(structure.name, role, structure.width, structure.space, structure.length,
                                calibrated, kit[index] if kit else None, points[key]))
    return found


def field_error(rows):
    """Worst relative error in percent, of either sign, of coupling and total over the rows.

    Returns the absolute value, the structure that sets it and which figure.
    """
    if not rows:
        raise CalibrationError("no structures to judge against the field solution")
    worst = None
    for row in rows:
        for figure, value in (("coupling", row.coupling_error_pct), ("total", row.total_error_pct)):
            if not math.isfinite(value):
                raise CalibrationError(f"{row.structure}: {figure} error is {value}")
            if worst is None or abs(value) > abs(worst[0]):
                worst = (value, row.structure, figure)
    return abs(worst[0]), worst[1], worst[2]


@dataclass(frozen=True)
class CornerStack:
    """The stack of a CAP corner, the factor on the heights under the layer, and the area capacitance of the layer
    over the one below it that the changed stack gives, in aF/um^2 (not solved at typ, where nothing is scaled)."""
    cap: str
    stack: field.Stack
    height_scale: float
    area: float
    area_target: float | None
    delta: float


@dataclass(frozen=True)
class Calibration:
    plan: Plan
    rule: tech.SidewallRule
    kit_rule: tech.SidewallRule
    magicrc: Path
    points: dict
    fitted: list
    corner: CornerStack | None = None
    ground_factor: float = 1.0

    @property
    def stack(self):
        return self.corner.stack

    @property
    def delta(self):
        return self.corner.delta

    @property
    def confirmation(self):
        """Magic's coupling at the fitted spaces against the written rule: worst relative deviation and structure."""
        worst = None
        for row in self.fitted:
            expected = self.rule.coupling(row.space) * row.length * 1e-18
            deviation = row.calibrated.coupling / expected - 1
            if worst is None or abs(deviation) > abs(worst[0]):
                worst = (deviation, row.structure)
        return abs(worst[0]), worst[1]

    @property
    def ground_confirmation(self):
        """The ground factor fitted again on the written tech's own output, less one."""
        refit = fit_ground([row.calibrated.substrate * 1e18 / row.length for row in self.fitted],
                           [row.point.ground for row in self.fitted])
        return abs(refit - 1)

    def check(self):
        deviation, structure = self.confirmation
        if deviation > CONFIRM_LIMIT:
            raise CalibrationError(
                f"magic's coupling on {structure} departs from the written rule a = {self.rule.a} aF/um, "
                f"b = {self.rule.b} um by {deviation:.2%} (limit {CONFIRM_LIMIT:.1%})")
        if self.ground_confirmation > CONFIRM_LIMIT:
            raise CalibrationError(
                f"magic's ground part on the fitted structures calls for a factor {self.ground_confirmation:.2%} "
                f"away from one after the written factor {self.ground_factor:.4f} (limit {CONFIRM_LIMIT:.1%})")
        return self


def solve_points(stack, plan, pairs, mesh=field.Mesh(), drawn=True, delta=None):
    return {(plan.layer, width, space): field_point(stack, plan.layer, width, space, mesh, drawn, delta)
            for width, space in pairs}


# the lower layer of the area capacitance that sets a CAP corner's heights, and the relative miss of that
# capacitance that a changed stack may keep, and the count of height scales tried to reach it
AREA_BELOW = {"Metal2": "Metal1"}
AREA_TOLERANCE = 1e-3
AREA_STEPS = 4


def corner_stack(stack, layer, cap="typ", mesh=field.Mesh()):
    """The stack of a CAP corner: the layer's thickness changed by the corner's factor and the heights under it
    scaled until the layer's area capacitance over the one below reaches the corner's target.

    The area term between two plates is one over the sum of each dielectric's height over its permittivity, so it
    goes as one over the scale, and each step divides the scale by the target over the value reached.
    """
    corner = wirecorners.cap_corner(cap)
    if layer != wirecorners.LAYER:
        raise CalibrationError(f"no CAP corners are known for layer '{layer}'")
    below = AREA_BELOW[layer]
    scale = 1.0
    moved = wirecorners.corner_stack(stack, layer, corner, scale)
    area = math.nan
    if corner.area_target is not None:
        area = area_capacitance(moved, layer, below, mesh)
        for _ in range(AREA_STEPS):
            if abs(area / corner.area_target - 1) <= AREA_TOLERANCE:
                break
            scale *= area / corner.area_target
            moved = wirecorners.corner_stack(stack, layer, corner, scale)
            area = area_capacitance(moved, layer, below, mesh)
        if not abs(area / corner.area_target - 1) <= AREA_TOLERANCE:
            raise CalibrationError(f"CAP corner {cap}: {layer} over {below} reads {area:.3f} aF/um^2 after "
                                   f"{AREA_STEPS} height scales, not {corner.area_target:g} within "
                                   f"{AREA_TOLERANCE:.1%}")
    return CornerStack(cap, moved, scale, area, corner.area_target, corner.width_delta)


def fit_ground(extracted, solved):
    """The factor on Magic's capacitances to the substrate that brings its ground part nearest the field's, by
    least squares on relative error over the fitted spaces."""
    extracted = np.asarray(extracted, dtype=float)
    solved = np.asarray(solved, dtype=float)
    if extracted.shape != solved.shape or extracted.ndim != 1 or extracted.size < LEAST_SPACES:
        raise CalibrationError(f"a ground fit needs {LEAST_SPACES} or more pairs, not {extracted.size} and "
                               f"{solved.size} values")
    if not (np.all(np.isfinite(extracted)) and np.all(np.isfinite(solved))) or np.any(extracted <= 0) \
            or np.any(solved <= 0):
        raise CalibrationError("a ground part is not a positive number")
    ratio = extracted / solved
    return float(ratio.sum() / (ratio * ratio).sum())


def calibrate(plan, stack, folder, mesh=field.Mesh(), drawn=True, cap="typ"):
    """Fit the sidewall rule on the CAP corner's cross-section, write the calibrated tech and extract the fitted
    structures with it.

    stack is the kit's typical ITF stack, from which the corner's is made. The tech's capacitances of the layer to
    the substrate are multiplied by the factor that brings Magic's ground part nearest the field's. Callers that go
    on to use the tech call check() on the result, which refuses a tech whose extraction departs from the written
    rule or ground factor.
    """
    folder = Path(folder)
    corner = corner_stack(stack, plan.layer, cap, mesh)
    points = solve_points(corner.stack, plan, [(plan.width, space) for space in plan.fit_spaces], mesh, drawn,
                          corner.delta)
    spaces = list(plan.fit_spaces)
    rule = fit_sidewall(plan.layer, spaces, [points[(plan.layer, plan.width, space)].coupling for space in spaces])
    structures = [plan.structure(plan.width, space) for space in spaces]
    solved = [points[(plan.layer, plan.width, space)].ground for space in spaces]

    # Magic's ground part is not quite proportional to its substrate capacitances, because it takes off the
    # fringe that the neighbour shields, so the factor is fitted again on each written tech's own output. The
    # factor kept is the last one written, which check() refuses where its own refit still moves.
    factor, step = 1.0, 1.0
    for _ in range(GROUND_STEPS):
        factor *= step
        magicrc = tech.write_tech(folder / "tech" / plan.layer.lower(), [rule], ground={plan.layer: factor})
        found = measure(structures, folder, magicrc, "calibrated")
        step = fit_ground([value.substrate * 1e18 / structure.length for value, structure in zip(found, structures)],
                          solved)
        if abs(step - 1) <= CONFIRM_LIMIT:
            break
    fitted = comparisons(structures, found, points, "fit")
    return Calibration(plan, rule, tech.kit_sidewall(plan.layer), magicrc, points, fitted, corner, factor)


def measure(structures, folder, magicrc, tag):
    """C-only extraction of each structure with the given magicrc, in folder/extract/tag/NAME."""
    folder = Path(folder)
    found = []
    for structure in structures:
        gds = layout.draw_structure(structure, folder / "structures")
        _, c_path = extract.run_magic(gds, folder / "extract" / tag / structure.name, magicrc)
        found.append(extract.read_capacitances(c_path))
    return found


def unseen(calibration, folder, mesh=field.Mesh(), drawn=True):
    plan = calibration.plan
    pairs = [(plan.width, space) for space in plan.unseen_spaces]
    return _judged(calibration, folder, pairs, "unseen", mesh, drawn)


def judge(plan, stack, folder, full=False, mesh=field.Mesh(), cap="typ"):
    """Solver checks, the calibration and the unseen structures of one layer at a CAP corner.

    With full, the fitted and the report's structures are added to the rows, and every
    minimum-width cross-section is also solved as drawn.
    """
    calibration = calibrate(plan, stack, folder, mesh, drawn=full, cap=cap)
    changes = solver_changes(calibration.stack, plan, mesh, calibration.delta)
    rows = unseen(calibration, folder, mesh, drawn=full)
    if full:
        rows = calibration.fitted + rows + reported(calibration, folder, mesh)
    return changes, calibration, rows


def report_pairs(plan):
    """Cross-sections the rule cannot represent: wider lines, and minimum-width lines past the fitted spaces."""
    pairs = [(width, space) for width in plan.report_widths for space in plan.report_spaces]
    pairs += [(plan.width, space) for space in plan.report_spaces if space > max(plan.fit_spaces)]
    return pairs


def reported(calibration, folder, mesh=field.Mesh()):
    return _judged(calibration, folder, report_pairs(calibration.plan), "report", mesh, drawn=False)


def with_kit(rows, folder, magicrc):
    """The same rows with each structure also extracted by the kit's own tech."""
    structures = [layout.make_structure("parallel_lines", row.point.layer, row.width, row.space, row.length)
                  for row in rows]
    kit = measure(structures, folder, magicrc, "kit")
    return [replace(row, kit=capacitances) for row, capacitances in zip(rows, kit)]


def _judged(calibration, folder, pairs, role, mesh, drawn=True):
    plan = calibration.plan
    structures = [plan.structure(width, space) for width, space in pairs]
    points = solve_points(calibration.stack, plan, pairs, mesh, drawn, calibration.delta)
    return comparisons(structures, measure(structures, folder, calibration.magicrc, "calibrated"), points, role)


def plate_ratio(mesh=field.Mesh()):
    """Area term of a wide plate in a uniform dielectric over epsilon / h.

    The plate reaches the top of the domain, because a top face would add a fringe
    that grows with the width and does not cancel in the difference.
    """
    top = PLATE["height"] + 4.0
    stack = field.uniform_stack(PLATE["permittivity"], top)
    mesh = replace(mesh, height=top)
    totals = []
    for width in PLATE["widths"]:
        plate = field.Conductor("P", -width / 2, width / 2, PLATE["height"], top)
        totals.append(field.solve(stack, [plate], mesh).total("P"))
    area = (totals[1] - totals[0]) / (PLATE["widths"][1] - PLATE["widths"][0])
    return area / (field.EPSILON0 * PLATE["permittivity"] / PLATE["height"])


def area_capacitance(stack, layer, below=None, mesh=field.Mesh()):
    """Area term of a plate on layer over the substrate or over a wider plate on layer below, in aF/um^2."""
    level = stack.layer(layer)
    widths = AREA_WIDTHS
    figures = []
    for width in widths:
        conductors = [field.Conductor("P", -width / 2, width / 2, level.bottom, level.top)]
        if below is not None:
            under = stack.layer(below)
            span = widths[-1] + 20.0
            conductors.append(field.Conductor("Q", -span / 2, span / 2, under.bottom, under.top))
        solution = field.solve(stack, conductors, mesh)
        figures.append(solution.coupling("P", "Q") if below is not None else solution.total("P"))
    return (figures[1] - figures[0]) / (widths[1] - widths[0])


def solver_changes(stack, plan, mesh=field.Mesh(), delta=None):
    """Largest change in percent of coupling, ground and total of the narrowest and widest fitted spaces
    when the edge cell or every cell is halved, and when the far boundary is grounded or moved out
    by a factor of two."""
    spaces = (min(plan.fit_spaces), max(plan.fit_spaces))
    variants = {
        "grid": [replace(mesh, edge_cell=mesh.edge_cell / 2), field.refined(mesh)],
        "boundary": [replace(mesh, boundary="grounded"),
                     replace(mesh, margin=2 * mesh.margin, height=2 * max(mesh.height, stack.height))],
    }
    bases = {space: field_point(stack, plan.layer, plan.width, space, mesh, drawn=False, delta=delta)
             for space in spaces}
    changes = {}
    for name, meshes in variants.items():
        worst = 0.0
        for space, base in bases.items():
            for other in meshes:
                moved = field_point(stack, plan.layer, plan.width, space, other, drawn=False, delta=delta)
                for attribute in ("coupling", "ground", "total"):
                    change = 100 * abs(getattr(moved, attribute) / getattr(base, attribute) - 1)
                    worst = max(worst, change)
        changes[name] = worst
    return changes
