import math
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from fimra import FimraError, kit


class TechError(FimraError):
    pass


# magic types and plane of each layer's sidewall rule in the kit's extract section
SIDEWALL_TYPES = {"Metal2": ("allm2", "metal2")}

EXTRACT_FILE = "ihp-sg13g2-extract.tech"
MAGICRC = "ihp-sg13g2.magicrc"

# the kit's extract style lists its typical capacitances under the empty variant
TYPICAL_VARIANT = "()"

# magic holds a sidewall offset on a 10 nm grid, toward zero, and reads a negative offset that
# lies exactly on the grid one step toward zero, so offsets are written half a step out
MAGIC_GRID = 0.01


@dataclass(frozen=True)
class SidewallRule:
    layer: str
    a: float
    b: float

    def coupling(self, space):
        """Magic's sidewall coupling per um of facing length at drawn space, in aF/um."""
        return self.a / (space + self.b)


def kit_magic_folder():
    folder = kit.path("libs.tech", "magic")
    if not (folder / MAGICRC).is_file() or not (folder / EXTRACT_FILE).is_file():
        raise TechError(f"{folder}: no {MAGICRC} or {EXTRACT_FILE}")
    return folder


def kit_sidewall(layer, kit_folder=None):
    text = (Path(kit_folder or kit_magic_folder()) / EXTRACT_FILE).read_text()
    _, found = _replace_sidewall(text, layer, None)
    return found


def write_tech(folder, rules, kit_folder=None, ground=None):
    """Copy the kit's Magic files into folder with the typical sidewall rule of each layer replaced.

    ground maps a layer to the factor that its typical capacitances to the substrate are multiplied by (a CAP
    corner's); without it they stay the kit's. Returns the magicrc of the copy, which loads the copied tech file.
    """
    kit_folder = Path(kit_folder or kit_magic_folder())
    folder = Path(folder)
    text = (kit_folder / EXTRACT_FILE).read_text()
    for rule in rules:
        text, _ = _replace_sidewall(text, rule.layer, rule)
    for layer, factor in (ground or {}).items():
        text, _ = scale_ground(text, layer, factor)

    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(kit_folder, folder)
    (folder / EXTRACT_FILE).write_text(text)
    return folder / MAGICRC


# the lines of a layer's capacitance to the substrate: area and perimeter to the substrate, and overlap and side
# overlap to each well, which Magic takes where a well is drawn or where the substrate stands for one
GROUND_LINES = {("defaultareacap", ""), ("defaultperimeter", ""), ("defaultoverlap", "pwell well"),
                ("defaultsideoverlap", "pwell well"), ("defaultoverlap", "nwell well"),
                ("defaultsideoverlap", "nwell well")}


def _typical(lines):
    """(index, line) of every line that stands under a variants line naming the typical variant."""
    variants = None
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] == "variants":
            variants = [name.strip() for name in "".join(words[1:]).split(",")]
        elif variants is not None and TYPICAL_VARIANT in variants:
            yield index, line


def scale_ground(text, layer, factor):
    """The tech text with the layer's typical capacitances to the substrate times factor, and the values found.

    Each of the six lines (area and perimeter to the substrate, overlap and side overlap to pwell and to nwell) must
    stand once under the typical variant.
    """
    if layer not in SIDEWALL_TYPES:
        raise TechError(f"no ground rules are known for layer '{layer}'")
    if not (isinstance(factor, (int, float)) and math.isfinite(factor) and factor > 0):
        raise TechError(f"{layer}: ground factor {factor!r} is not a positive number")
    types, plane = SIDEWALL_TYPES[layer]
    pattern = re.compile(rf"^(\s*(\S+)\s+{types}\s+{plane}\s+(?:(\S+\s+\S+)\s+)?)(\S+)\s*$")

    lines = text.splitlines(keepends=True)
    found = {}
    for index, line in _typical(lines):
        match = pattern.match(line)
        if not match:
            continue
        kind, target = match.group(2), " ".join((match.group(3) or "").split())
        if (kind, target) not in GROUND_LINES:
            continue
        if (kind, target) in found:
            raise TechError(f"{EXTRACT_FILE}:{index + 1}: {kind} {types} {plane} {target} stands twice")
        try:
            value = float(match.group(4))
        except ValueError:
            value = math.nan
        if not (math.isfinite(value) and value > 0):
            raise TechError(f"{EXTRACT_FILE}:{index + 1}: unreadable capacitance: {line.strip()}")
        found[kind, target] = value
        lines[index] = f"{match.group(1)}{value * factor:.3f}\n"

    missing = sorted(" ".join(part for part in pair if part) for pair in GROUND_LINES - set(found))
    if missing:
        raise TechError(f"{EXTRACT_FILE}: no typical {', '.join(missing)} for {types} {plane}")
    return "".join(lines), found


def written_offset(b):
    """Offset to write so that magic holds b, which must lie on its grid."""
    steps = b / MAGIC_GRID
    if abs(steps - round(steps)) > 1e-6:
        raise TechError(f"sidewall offset {b} um is off magic's {MAGIC_GRID} um grid")
    if round(steps) == 0:
        return 0.0
    return b + math.copysign(MAGIC_GRID / 2, b)


def _replace_sidewall(text, layer, rule):
    if layer not in SIDEWALL_TYPES:
        raise TechError(f"no sidewall rule is known for layer '{layer}'")
    types, plane = SIDEWALL_TYPES[layer]
    pattern = re.compile(rf"^(\s*defaultsidewall\s+{types}\s+{plane}\s+)(\S+)(\s+)(\S+)\s*$")

    lines = text.splitlines(keepends=True)
    found = []
    for index, line in _typical(lines):
        match = pattern.match(line)
        if not match:
            continue
        try:
            a, b = float(match.group(2)), float(match.group(4))
        except ValueError:
            raise TechError(f"{EXTRACT_FILE}:{index + 1}: unreadable sidewall rule: {line.strip()}") from None
        found.append(SidewallRule(layer, a, b))
        if rule is not None:
            for value in (rule.a, rule.b):
                if not math.isfinite(value):
                    raise TechError(f"{layer}: sidewall rule {rule} is not finite")
            lines[index] = f"{match.group(1)}{rule.a:.3f}{match.group(3)}{written_offset(rule.b):.3f}\n"

    if len(found) != 1:
        raise TechError(f"{EXTRACT_FILE}: {len(found)} typical sidewall rules for {types} {plane}, expected one")
    return "".join(lines), found[0]
