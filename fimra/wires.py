"""The calibrated tech of a CAP corner and the structures extracted with it at a wire corner, built in the run's
folder or taken from the cache and copied there (doc/corners.md)."""
import functools
import hashlib
import json
import math
import shutil
import subprocess
from pathlib import Path

from fimra import cache, calibrate, extract, field, layout, tech, wirecorners

CALIBRATION_MODULES = ("fimra.calibrate",)
EXTRACTION_MODULES = ("fimra.extract", "fimra.layout")

CALIBRATION_FILE = "calibration.json"
EXTRACTION_FILE = "extraction.json"


class WireError(cache.CacheError):
    pass


@functools.cache
def magic_version(magic="magic"):
    try:
        found = subprocess.run([magic, "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise WireError(f"cannot ask {magic} for its version: {error}") from None
    version = found.stdout.strip()
    if found.returncode != 0 or not version:
        raise WireError(f"{magic} --version exited with {found.returncode} and printed {version!r}")
    return version


@functools.cache
def _magic_files(folder):
    """Each file of a Magic folder by name and hash, read once a process, as every extraction's key holds it."""
    folder = Path(folder)
    lines = []
    for path in sorted(folder.rglob("*")):
        if path.is_file():
            lines.append(f"{path.relative_to(folder).as_posix()} {hashlib.sha256(path.read_bytes()).hexdigest()}")
    return "\n".join(lines)


def kit_inputs():
    """The kit's Magic files, each by name and hash, the ITF's bytes and Magic's version."""
    return {"kit_magic": _magic_files(str(tech.kit_magic_folder())), "itf": field.default_itf().read_bytes(),
            "magic": magic_version()}


def entry_text(record):
    """A plan's or a structure's entry as key text: every field by name."""
    return json.dumps({name: getattr(record, name) for name in record.__dataclass_fields__}, sort_keys=True,
                      default=str)


def _copy(entry, target):
    """The entry's files into target, writable, without the cache's manifest."""
    target = Path(target)
    for path in sorted(Path(entry).rglob("*")):
        relative = path.relative_to(entry)
        if path.is_dir() or relative.as_posix() == cache.MANIFEST:
            continue
        destination = target / relative
        destination.parent.mkdir(parents=True, exist_ok=True)
        destination.unlink(missing_ok=True)
        shutil.copyfile(path, destination)


# calibration

def _point_record(point):
    return [point.width, point.space, point.coupling, point.ground, point.total, point.drawn_coupling,
            point.drawn_total]


def save_calibration(calibration, folder):
    """calibration.json beside the calibrated tech, with every path relative to folder."""
    folder = Path(folder)
    corner = calibration.corner
    record = {
        "layer": calibration.plan.layer,
        "rule": [calibration.rule.a, calibration.rule.b],
        "kit_rule": [calibration.kit_rule.a, calibration.kit_rule.b],
        "magicrc": Path(calibration.magicrc).resolve().relative_to(folder.resolve()).as_posix(),
        "points": [_point_record(point) for point in calibration.points.values()],
        "fitted": [[row.structure, row.width, row.space, row.length, row.calibrated.substrate,
                    row.calibrated.coupling, row.calibrated.neighbour_substrate, row.calibrated.total]
                   for row in calibration.fitted],
        "corner": {"cap": corner.cap, "height_scale": corner.height_scale, "area": corner.area,
                   "area_target": corner.area_target, "delta": corner.delta},
        "ground_factor": calibration.ground_factor,
    }
    (folder / CALIBRATION_FILE).write_text(json.dumps(record, indent=1) + "\n")


def load_calibration(folder, plan, stack):
    """The calibration that save_calibration wrote into folder, with the corner's stack made again from stack."""
    folder = Path(folder)
    path = folder / CALIBRATION_FILE
    try:
        record = json.loads(path.read_text())
        layer = record["layer"]
        if layer != plan.layer:
            raise WireError(f"{path}: calibration of {layer}, not {plan.layer}")
        rule = tech.SidewallRule(layer, *map(float, record["rule"]))
        kit_rule = tech.SidewallRule(layer, *map(float, record["kit_rule"]))
        points = {}
        for width, space, coupling, ground, total, drawn_coupling, drawn_total in record["points"]:
            points[(layer, width, space)] = calibrate.FieldPoint(layer, width, space, coupling, ground, total,
                                                                 drawn_coupling, drawn_total)
        corner = record["corner"]
        cap = wirecorners.cap_corner(corner["cap"])
        moved = wirecorners.corner_stack(stack, layer, cap, float(corner["height_scale"]))
        stacked = calibrate.CornerStack(cap.name, moved, float(corner["height_scale"]), float(corner["area"]),
                                        corner["area_target"], float(corner["delta"]))
        structures, capacitances = [], []
        for name, width, space, length, substrate, coupling, neighbour, total in record["fitted"]:
            structure = plan.structure(width, space)
            if structure.name != name or structure.length != length:
                raise WireError(f"{path}: fitted structure {name} is not the plan's {structure.name}")
            structures.append(structure)
            capacitances.append(extract.Capacitances(substrate, coupling, neighbour, total))
        magicrc = folder / record["magicrc"]
        factor = float(record["ground_factor"])
        fitted = calibrate.comparisons(structures, capacitances, points, "fit")
    except (OSError, ValueError, KeyError, TypeError, calibrate.CalibrationError) as error:
        raise WireError(f"{path}: unreadable calibration: {error}") from None
    if not magicrc.is_file():
        raise WireError(f"{path}: no magicrc at {magicrc}")
    if not (math.isfinite(factor) and factor > 0):
        raise WireError(f"{path}: ground factor {factor!r}")
    return calibrate.Calibration(plan, rule, kit_rule, magicrc, points, fitted, stacked, factor)


def calibration_for(plan, stack, folder, cap="typ", cache_folder=None, checked=True):
    """The calibration of a plan at a CAP corner in folder, checked unless asked not to, and the key of its cache
    entry (None without a cache).

    The field bench takes it unchecked, because it prints the figures that the check reads. An entry is kept
    unchecked, so every caller that uses the tech checks it after the look-up.
    """
    folder = Path(folder)

    def checking(calibration):
        return calibration.check() if checked else calibration

    if cache_folder is None:
        return checking(calibrate.calibrate(plan, stack, folder, cap=cap)), None

    def build(place):
        save_calibration(calibrate.calibrate(plan, stack, place, cap=cap), place)

    # the stack given, and not only the ITF it was read from, so that another stack gets another entry
    inputs = {"plan": entry_text(plan), "cap": repr(wirecorners.cap_corner(cap)), "stack": repr(stack),
              **kit_inputs()}
    entry = cache.cached(cache_folder, "calibration", inputs, CALIBRATION_MODULES, build, corner=cap,
                         corners=list(wirecorners.CAP_CORNERS))
    _copy(entry.folder, folder)
    return checking(load_calibration(folder, plan, stack)), entry.key


def calibrations(plans, layers, folder, cap="typ", cache_folder=None):
    """The checked calibration of each layer and its cache key, keyed by layer, and the kit's typical stack."""
    stack = field.read_itf(field.default_itf())
    found, keys = {}, {}
    by_layer = {plan.layer: plan for plan in plans}
    for layer in sorted(layers):
        if layer not in by_layer:
            raise calibrate.CalibrationError(f"no calibration for {layer} in the plan")
        found[layer], keys[layer] = calibration_for(by_layer[layer], stack, Path(folder) / "field", cap,
                                                    cache_folder)
    return stack, found, keys


# extraction

def save_extraction(extraction, folder):
    record = {name: getattr(extraction, name) for name in (
        "name", "capacitance_substrate", "capacitance_coupling", "capacitance_neighbour_substrate", "resistance",
        "resistance_neighbour", "resistance_drawn", "sections")}
    (Path(folder) / EXTRACTION_FILE).write_text(json.dumps(record, indent=1) + "\n")


def load_extraction(structure, folder, corner):
    """The extraction that save_extraction wrote into folder, with its netlists checked again at the corner."""
    folder = Path(folder)
    path = folder / EXTRACTION_FILE
    try:
        record = json.loads(path.read_text())
        if record["name"] != structure.name:
            raise WireError(f"{path}: extraction of {record['name']}, not {structure.name}")
        values = {name: float(record[name]) for name in (
            "capacitance_substrate", "capacitance_coupling", "capacitance_neighbour_substrate", "resistance",
            "resistance_neighbour", "resistance_drawn")}
        sections = int(record["sections"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise WireError(f"{path}: unreadable extraction: {error}") from None
    rc_path, c_path = folder / f"{structure.name}.rc.spice", folder / f"{structure.name}.c.spice"
    if structure.kind == "parallel_lines":
        figures = extract.check_rc(rc_path, c_path, structure.length, structure.width, structure.layer, corner)
    elif structure.kind == "comb":
        figures = extract.check_comb(rc_path, c_path, structure.length, structure.width, structure.space,
                                     structure.layer, corner)
    else:
        raise extract.ExtractionError(f"{structure.name}: no extraction for kind '{structure.kind}'")
    return extract.Extraction(name=structure.name, rc_netlist=rc_path, c_netlist=c_path, sections=sections,
                              figures=figures, **values)


def extract_one(structure, calibration, folder, corner, cache_folder=None, calibration_key=None):
    """Draw one structure into folder/structures and extract it into folder/extract/NAME at the wire corner."""
    folder = Path(folder)
    if cache_folder is None:
        layout.draw_structure(structure, folder / "structures")
        return extract.extract_structure(structure, folder / "structures", folder / "extract",
                                         magicrc=calibration.magicrc, corner=corner)
    if calibration_key is None:
        raise WireError(f"{structure.name}: a cached extraction needs its calibration's key")

    def build(place):
        layout.draw_structure(structure, place / "structures")
        found = extract.extract_structure(structure, place / "structures", place / "extract",
                                          magicrc=calibration.magicrc, corner=corner)
        save_extraction(found, place / "extract" / structure.name)

    kit = kit_inputs()
    inputs = {"structure": entry_text(structure), "calibration": calibration_key, "wire": corner.description(),
              "kit_magic": kit["kit_magic"], "magic": kit["magic"]}
    pair = f"{corner.res}/{corner.cap}"
    pairs = [f"{res}/{cap}" for res in wirecorners.RES_CORNERS for cap in wirecorners.CAP_CORNERS]
    entry = cache.cached(cache_folder, "extraction", inputs, EXTRACTION_MODULES, build, corner=pair, corners=pairs)
    _copy(entry.folder, folder)
    return load_extraction(structure, folder / "extract" / structure.name, corner)


def extract_all(structures, calibrated, folder, corner, cache_folder=None, keys=None):
    """Every structure drawn and extracted with its layer's calibrated tech at the wire corner."""
    keys = keys or {}
    return [extract_one(structure, calibrated[structure.layer], folder, corner, cache_folder,
                        keys.get(structure.layer)) for structure in structures]
