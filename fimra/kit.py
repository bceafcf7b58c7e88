import json
import os
import re
from pathlib import Path

from fimra import FimraError

KIT = "ihp-sg13g2"

# the kit's klayout rule values (Mn.a and Mn.b hold for Metal2 to Metal5)
RULES_FILE = ("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
LAYER_RULES = {"Metal2": ("Mn_a", "Mn_b")}

MOS_FILE = ("libs.tech", "ngspice", "models", "sg13g2_moslv_mod.lib")


class KitError(FimraError, RuntimeError):
    pass


def path(*parts):
    """A path inside the kit under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set; it must name the folder that holds {KIT}")
    return Path(root) / KIT / Path(*parts)


def spiceinit():
    """The kit's ngspice start-up file, which every run folder gets a copy of."""
    found = path("libs.tech", "ngspice", ".spiceinit")
    if not found.is_file():
        raise KitError(f"the kit has no {found}")
    return found


def layer_minimum(layer):
    """Minimum width and space of a layer in um, from the kit's own rule values."""
    if layer not in LAYER_RULES:
        raise KitError(f"no design rules are known for layer '{layer}'")
    rules_path = path(*RULES_FILE)
    try:
        text = rules_path.read_text()
    except OSError as error:
        raise KitError(f"{rules_path}: {error.strerror}") from None
    try:
        rules = json.loads(text)
    except json.JSONDecodeError as error:
        raise KitError(f"{rules_path}: {error}") from None
    table = rules.get("drc_rules") if isinstance(rules, dict) else None
    if not isinstance(table, dict):
        raise KitError(f"{rules_path}: no drc_rules table")
    values = []
    for name in LAYER_RULES[layer]:
        value = table.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
            raise KitError(f"{rules_path}: rule {name} is {value!r}, not a positive number")
        values.append(float(value))
    return tuple(values)



def mos_minimum_width(model):
    """Least width in um that the kit's subcircuit of a MOS model accepts (its wmin)."""
    mos_path = path(*MOS_FILE)
    try:
        lines = mos_path.read_text().splitlines()
    except OSError as error:
        raise KitError(f"{mos_path}: {error.strerror}") from None

    # the parameters of a subcircuit continue on '+' lines
    for index, line in enumerate(lines):
        if not line.lower().startswith(".subckt") or line.split()[1] != model:
            continue
        header = line
        for following in lines[index + 1:]:
            if not following.startswith("+"):
                break
            header += " " + following[1:]
        match = re.search(r"\bwmin=(\S+)", header)
        if match is None:
            raise KitError(f"{mos_path}: subcircuit {model} has no wmin")
        return _metres(match.group(1), mos_path) * 1e6
    raise KitError(f"{mos_path}: no subcircuit {model}")


def _metres(text, where):
    try:
        return float(text)
    except ValueError:
        raise KitError(f"{where}: wmin={text} is not a number in metres") from None
