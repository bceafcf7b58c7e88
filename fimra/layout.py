import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from fimra import FimraError, kit


class LayoutError(FimraError):
    pass


# gds layer of the drawing and of the port labels; magic's cifin for the kit reads
# text on the pin purpose (MET2PIN, 10/2) as port labels on m2
LAYERS = {
    "Metal2": {"short": "m2", "drawing": (10, 0), "pin": (10, 2)},
}

KIND_PREFIX = {"parallel_lines": "pl", "comb": "cb"}

# fingers of a comb structure, alternating A and B from the bottom
COMB_FINGERS = 10

DATABASE_UNIT = 0.001


@dataclass(frozen=True)
class Structure:
    name: str
    kind: str
    layer: str
    width: float
    space: float
    length: float

    @property
    def squares(self):
        return self.length / self.width


def structure_name(kind, layer, width, space, length):
    return "{}_{}_w{}_s{}_l{}".format(
        KIND_PREFIX[kind],
        LAYERS[layer]["short"],
        _nanometres(width),
        _nanometres(space),
        _format_length(length),
    )


def read_entries(toml_path, name, what):
    """The [[name]] tables of a TOML file, of which there must be one or more."""
    path = Path(toml_path)
    if not path.is_file():
        raise LayoutError(f"{path}: {what} not found")
    with path.open("rb") as handle:
        try:
            table = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise LayoutError(f"{path}: {error}") from error
    entries = table.get(name)
    if not entries:
        raise LayoutError(f"{path}: no [[{name}]] entries")
    return entries


def read_structures(toml_path):
    path = Path(toml_path)
    entries = read_entries(path, "structure", "structure list")

    structures = []
    for index, entry in enumerate(entries, start=1):
        where = f"{path}: structure {index}"
        for key in ("kind", "layer", "width", "space", "lengths"):
            if key not in entry:
                raise LayoutError(f"{where}: missing key '{key}'")
        lengths = entry["lengths"]
        if not isinstance(lengths, list) or not lengths:
            raise LayoutError(f"{where}: 'lengths' must be a non-empty list")
        for length in lengths:
            structures.append(make_structure(entry["kind"], entry["layer"], entry["width"], entry["space"], length,
                                             where))

    _refuse_repeats(structures, path)
    return structures


def make_structure(kind, layer, width, space, length, where="structure"):
    """One structure from its kind, layer, width, space and length in um, named by the project's rule."""
    if kind not in KIND_PREFIX:
        raise LayoutError(f"{where}: unknown kind '{kind}'")
    if layer not in LAYERS:
        raise LayoutError(f"{where}: unknown layer '{layer}'")
    for value in (width, space, length):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise LayoutError(f"{where}: dimension {value!r} is not a positive number")
        _database_units(value, where)
    return Structure(
        name=structure_name(kind, layer, width, space, length),
        kind=kind,
        layer=layer,
        width=float(width),
        space=float(space),
        length=float(length),
    )


def at_lengths(structures, lengths):
    """Each kind, layer, width and space of the list once at every given length."""
    shapes = list(dict.fromkeys((s.kind, s.layer, s.width, s.space) for s in structures))
    chosen = [make_structure(*shape, length) for shape in shapes for length in lengths]
    _refuse_repeats(chosen, "lengths")
    return chosen


def below_minimum(structures):
    """A warning for each structure drawn narrower or closer than the kit's minimum width and space of its layer."""
    warnings = []
    for structure in structures:
        width, space = kit.layer_minimum(structure.layer)
        for figure, drawn, least in (("width", structure.width, width), ("space", structure.space, space)):
            if drawn < least - DATABASE_UNIT / 2:
                warnings.append(f"{structure.name}: {figure} {drawn:g} um is below the kit's minimum {structure.layer} "
                                f"{figure} of {least:g} um, and is drawn as asked")
    return warnings


def _refuse_repeats(structures, where):
    names = [structure.name for structure in structures]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise LayoutError(f"{where}: repeated structures {', '.join(repeated)}")


def draw_structure(structure, folder):
    if structure.kind not in DRAWINGS:
        raise LayoutError(f"{structure.name}: no drawing for kind '{structure.kind}'")

    layout = db.Layout()
    layout.dbu = DATABASE_UNIT
    top = layout.create_cell(structure.name)
    numbers = LAYERS[structure.layer]
    drawing = top.shapes(layout.layer(*numbers["drawing"]))
    pin = top.shapes(layout.layer(*numbers["pin"]))

    width = _database_units(structure.width, structure.name)
    space = _database_units(structure.space, structure.name)
    length = _database_units(structure.length, structure.name)
    boxes, ports = DRAWINGS[structure.kind](width, space, length)

    for box in boxes:
        drawing.insert(box)
    for port, (x, y) in ports.items():
        pin.insert(db.Box(x, y, x + width, y + width))
        pin.insert(db.Text(port, db.Trans(x + width // 2, y + width // 2)))

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds_path = folder / f"{structure.name}.gds"
    layout.write(str(gds_path))
    return gds_path


def _parallel_lines(width, space, length):
    # line A at the bottom, neighbour B above it; x = 0 is the near end
    bottoms = {"A": 0, "B": width + space}
    boxes = [db.Box(0, bottom, length, bottom + width) for bottom in bottoms.values()]
    return boxes, {port: (0, bottom) for port, bottom in bottoms.items()}


def _comb(width, space, length):
    # spine A at x = 0 and spine B on the right, each as wide as a finger; A takes the even
    # fingers from the bottom, and every finger stops one space short of the other spine
    pitch = width + space
    top_finger = (COMB_FINGERS - 1) * pitch
    left, right = width, width + space + length
    boxes = [
        db.Box(0, 0, left, top_finger - pitch + width),
        db.Box(right, pitch, right + width, top_finger + width),
    ]
    for k in range(COMB_FINGERS):
        start = left if k % 2 == 0 else left + space
        boxes.append(db.Box(start, k * pitch, start + length, k * pitch + width))
    return boxes, {"A": (0, 0), "B": (right, pitch)}


DRAWINGS = {"parallel_lines": _parallel_lines, "comb": _comb}


def _database_units(value, where):
    units = round(value / DATABASE_UNIT)
    if abs(units * DATABASE_UNIT - value) > 1e-9 or units <= 0:
        raise LayoutError(f"{where}: {value} um is off the {DATABASE_UNIT} um grid")
    return units


def _nanometres(value):
    return str(round(value * 1000))


def _format_length(length):
    return str(int(length)) if float(length).is_integer() else f"{length:g}".replace(".", "p")
