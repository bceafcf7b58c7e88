import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as sparse_linalg

from fimra import FimraError, kit


class FieldError(FimraError):
    pass


# vacuum permittivity in aF/um
EPSILON0 = 8.8541878128

ITF_ENTRY = re.compile(r"^(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{([^{}]*)\}\s*$")
ITF_SETTING = re.compile(r"^TECHNOLOGY\s*=\s*\S+$")
ITF_PARAMETER = re.compile(r"^([A-Z_]+)=(\S+)$")


def default_itf():
    return kit.path("libs.tech", "parasitics", "itf", "sg13g2_typ.itf")


@dataclass(frozen=True)
class Dielectric:
    name: str
    bottom: float
    top: float
    permittivity: float


@dataclass(frozen=True)
class Layer:
    name: str
    bottom: float
    top: float
    sheet_resistance: float


@dataclass(frozen=True)
class Stack:
    dielectrics: tuple
    layers: dict

    @property
    def height(self):
        return self.dielectrics[-1].top

    def layer(self, name):
        if name not in self.layers:
            raise FieldError(f"unknown layer '{name}'; the stack has {', '.join(self.layers)}")
        return self.layers[name]

    def permittivity(self, z):
        for dielectric in self.dielectrics:
            if z < dielectric.top:
                return dielectric.permittivity
        return self.dielectrics[-1].permittivity

    def extended(self, height):
        """The same stack with its top dielectric carried up to height."""
        if height <= self.height:
            return self
        top = replace(self.dielectrics[-1], top=height)
        return Stack(self.dielectrics[:-1] + (top,), self.layers)


def uniform_stack(permittivity, height):
    return Stack((Dielectric("uniform", 0.0, height, permittivity),), {})


def read_itf(path):
    """Layer heights and permittivities of an ITF, with the substrate at z = 0.

    Entries are listed from the top down. A conductor sits on the top of the
    entry below it, and the dielectric above a conductor counts its thickness
    from the conductor's bottom.
    """
    path = Path(path)
    if not path.is_file():
        raise FieldError(f"{path}: ITF not found")

    entries = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.split("$", 1)[0].strip()
        if not text or ITF_SETTING.match(text):
            continue
        match = ITF_ENTRY.match(text)
        if not match:
            raise FieldError(f"{path}:{number}: unreadable line: {raw.strip()}")
        kind, name, body = match.groups()
        parameters = {}
        for word in body.split():
            found = ITF_PARAMETER.match(word)
            if not found:
                raise FieldError(f"{path}:{number}: unreadable parameter '{word}'")
            parameters[found.group(1)] = found.group(2)
        if kind == "VIA":
            continue
        needed = ("THICKNESS", "ER") if kind == "DIELECTRIC" else ("THICKNESS", "RPSQ")
        values = {}
        for key in needed:
            try:
                values[key] = float(parameters[key])
            except KeyError:
                raise FieldError(f"{path}:{number}: {kind} {name} has no {key}") from None
            except ValueError:
                raise FieldError(f"{path}:{number}: {kind} {name} {key}={parameters[key]} is not a number") from None
            if not (math.isfinite(values[key]) and values[key] > 0):
                raise FieldError(f"{path}:{number}: {kind} {name} {key} must be positive")
        entries.append((kind, name, values, number))

    if not entries or entries[-1][0] != "DIELECTRIC":
        raise FieldError(f"{path}: the lowest entry must be a dielectric")

    dielectrics, layers = [], {}
    top, conductor_bottom = 0.0, None
    for kind, name, values, number in reversed(entries):
        if kind == "DIELECTRIC":
            bottom = conductor_bottom if conductor_bottom is not None else top
            top = bottom + values["THICKNESS"]
            if dielectrics and bottom < dielectrics[-1].top:
                raise FieldError(f"{path}:{number}: dielectric {name} ends inside the one below it")
            dielectrics.append(Dielectric(name, bottom, top, values["ER"]))
            conductor_bottom = None
        else:
            if conductor_bottom is not None:
                raise FieldError(f"{path}:{number}: conductor {name} has no dielectric between it and the one below")
            if name in layers:
                raise FieldError(f"{path}:{number}: conductor {name} listed twice")
            layers[name] = Layer(name, top, top + values["THICKNESS"], values["RPSQ"])
            conductor_bottom = top
    if conductor_bottom is not None:
        raise FieldError(f"{path}: the top conductor has no dielectric above it")
    return Stack(tuple(dielectrics), layers)


@dataclass(frozen=True)
class Conductor:
    name: str
    left: float
    right: float
    bottom: float
    top: float


@dataclass(frozen=True)
class Mesh:
    """Graded grid and domain: cells start at edge_cell on conductor edges and at interface_cell on
    dielectric interfaces, and grow by growth up to largest.

    The domain reaches margin past the outer conductors on each side, and up to height or the
    top of the stack, whichever is higher, with the top dielectric carried up to it.
    """
    edge_cell: float = 0.005
    interface_cell: float = 0.05
    growth: float = 1.2
    largest: float = 2.0
    margin: float = 50.0
    height: float = 50.0
    boundary: str = "neumann"


def refined(mesh):
    """The same domain with every cell about half as large."""
    return replace(mesh, edge_cell=mesh.edge_cell / 2, interface_cell=mesh.interface_cell / 2,
                   growth=1 + (mesh.growth - 1) / 2, largest=mesh.largest / 2)


@dataclass(frozen=True)
class Solution:
    names: tuple
    matrix: np.ndarray

    def index(self, name):
        if name not in self.names:
            raise FieldError(f"no conductor '{name}' in the solution ({', '.join(self.names)})")
        return self.names.index(name)

    def total(self, name):
        """All capacitance of a conductor, in aF/um."""
        k = self.index(name)
        return float(self.matrix[k, k])

    def coupling(self, first, second):
        return float(-self.matrix[self.index(first), self.index(second)])

    def ground(self, name):
        return float(self.matrix[self.index(name)].sum())


def solve(stack, conductors, mesh=Mesh()):
    """Maxwell capacitance matrix per um of a 2D cross-section, in aF/um."""
    if mesh.boundary not in ("neumann", "grounded"):
        raise FieldError(f"far boundary must be neumann or grounded, not '{mesh.boundary}'")
    if not conductors:
        raise FieldError("no conductors to solve")
    names = [conductor.name for conductor in conductors]
    if len(set(names)) != len(names):
        raise FieldError(f"repeated conductor names: {', '.join(names)}")

    height = max(mesh.height, stack.height)
    stack = stack.extended(height)
    left = min(conductor.left for conductor in conductors) - mesh.margin
    right = max(conductor.right for conductor in conductors) + mesh.margin
    for conductor in conductors:
        if not (conductor.left < conductor.right and conductor.bottom < conductor.top):
            raise FieldError(f"conductor {conductor.name} has no area")
        if conductor.bottom <= 0 or conductor.top > height:
            raise FieldError(f"conductor {conductor.name} ({conductor.bottom:g} to {conductor.top:g} um) "
                             f"is outside the domain (0 to {height:g} um)")

    x = _grid_lines([v for c in conductors for v in (c.left, c.right)], [left, right], mesh)
    z = _grid_lines([v for c in conductors for v in (c.bottom, c.top)],
                    [0.0, height] + [d.top for d in stack.dielectrics if d.top < height], mesh)
    nx, nz = len(x), len(z)
    dx, dz = np.diff(x), np.diff(z)
    middles = (z[:-1] + z[1:]) / 2
    permittivity = np.array([stack.permittivity(value) for value in middles])
    cell = np.broadcast_to(permittivity, (nx - 1, nz - 1))

    def node(i, j):
        return i * nz + j

    # conductances of horizontal edges (i, j)-(i+1, j): half cells below and above
    weight = np.zeros((nx - 1, nz))
    weight[:, 1:] += cell * dz / 2
    weight[:, :-1] += cell * dz / 2
    horizontal = weight / dx[:, None]
    i, j = np.meshgrid(np.arange(nx - 1), np.arange(nz), indexing="ij")
    first = [node(i, j).ravel()]
    second = [node(i + 1, j).ravel()]
    conductance = [horizontal.ravel()]

    # vertical edges (i, j)-(i, j+1): half cells left and right
    weight = np.zeros((nx, nz - 1))
    weight[1:, :] += cell * dx[:, None] / 2
    weight[:-1, :] += cell * dx[:, None] / 2
    vertical = weight / dz[None, :]
    i, j = np.meshgrid(np.arange(nx), np.arange(nz - 1), indexing="ij")
    first.append(node(i, j).ravel())
    second.append(node(i, j + 1).ravel())
    conductance.append(vertical.ravel())

    first, second, conductance = (np.concatenate(part) for part in (first, second, conductance))
    count = nx * nz
    laplacian = sparse.coo_matrix(
        (np.concatenate([conductance, conductance, -conductance, -conductance]),
         (np.concatenate([first, second, first, second]), np.concatenate([first, second, second, first]))),
        shape=(count, count)).tocsr()

    # fixed nodes: substrate, far boundary when grounded, and each conductor
    owner = np.full((nx, nz), -1)
    grounded = np.zeros((nx, nz), dtype=bool)
    grounded[:, 0] = True
    if mesh.boundary == "grounded":
        grounded[0, :] = grounded[-1, :] = grounded[:, -1] = True
    tolerance = 1e-9
    for k, conductor in enumerate(conductors):
        inside_x = (x >= conductor.left - tolerance) & (x <= conductor.right + tolerance)
        inside_z = (z >= conductor.bottom - tolerance) & (z <= conductor.top + tolerance)
        block = np.outer(inside_x, inside_z)
        if (owner[block] >= 0).any():
            raise FieldError(f"conductor {conductor.name} touches another conductor")
        owner[block] = k
    fixed = (grounded | (owner >= 0)).ravel()
    free = ~fixed
    owner = owner.ravel()

    free_matrix = laplacian[free][:, free].tocsc()
    coupling_matrix = laplacian[free][:, fixed]
    factor = sparse_linalg.splu(free_matrix)

    matrix = np.zeros((len(conductors), len(conductors)))
    fixed_owner = owner[fixed]
    for k in range(len(conductors)):
        potential = np.zeros(count)
        fixed_potential = (fixed_owner == k).astype(float)
        potential[fixed] = fixed_potential
        potential[free] = factor.solve(-(coupling_matrix @ fixed_potential))
        charge = laplacian @ potential
        for m in range(len(conductors)):
            matrix[m, k] = EPSILON0 * charge[owner == m].sum()
    return Solution(tuple(names), matrix)


def _grid_lines(fine, coarse, mesh):
    """Grid lines through every key, graded from edge_cell at the fine keys (conductor edges)
    and from interface_cell at the coarse ones (dielectric interfaces and the domain's ends)."""
    starts = {}
    for value in coarse:
        starts[round(float(value), 9)] = mesh.interface_cell
    for value in fine:
        starts[round(float(value), 9)] = mesh.edge_cell
    keys = sorted(starts)
    lines = [keys[0]]
    for start, end in zip(keys[:-1], keys[1:]):
        lines.extend(start + offset for offset in _interval(end - start, starts[start], starts[end], mesh))
    return np.array(lines)


def _interval(length, left, right, mesh):
    """Offsets of the grid lines inside one interval, the last one at length.

    Cells grow from each end by mesh.growth, up to mesh.largest, and the gap where the two
    sides meet is split into cells no larger than the last ones.
    """
    sides = {"left": [left], "right": [right]}
    total = 0.0
    while True:
        side = min(sides, key=lambda name: sides[name][-1])
        size = sides[side][-1]
        if total + size > length - max(sides["left"][-1], sides["right"][-1]) / 2:
            break
        total += size
        sides[side].append(min(size * mesh.growth, mesh.largest))
    placed = {name: sizes[:-1] for name, sizes in sides.items()}
    middle = length - total
    largest = max(sides["left"][-1], sides["right"][-1])
    count = max(1, math.ceil(middle / largest - 1e-9))
    steps = placed["left"] + [middle / count] * count + placed["right"][::-1]
    offsets = np.cumsum(steps)
    offsets[-1] = length
    return offsets


def parallel_lines(stack, layer, width, space, delta=0.0):
    """Lines A and B of the project's structure, printed at width + delta and space - delta."""
    printed_width, printed_space = width + delta, space - delta
    if printed_width <= 0 or printed_space <= 0:
        raise FieldError(f"{layer} lines {width:g}/{space:g} um print at no width or space with delta {delta:g} um")
    level = stack.layer(layer)
    return [
        Conductor("A", -printed_space / 2 - printed_width, -printed_space / 2, level.bottom, level.top),
        Conductor("B", printed_space / 2, printed_space / 2 + printed_width, level.bottom, level.top),
    ]

