import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fimra import FimraError, kit

TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}
VOLTAGE_UNITS = {"1mV": 1e-3, "10mV": 1e-2, "100mV": 0.1, "1V": 1.0}

DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
EDGES = ("rise", "fall")

# whitespace, backslash-newlines and comments are skipped in front of every token, and a character
# that starts no token lands in the second group, so an unterminated string or comment is caught
_TOKEN = re.compile(
    r'\s*(?:(?:\\\r?\n|/\*.*?\*/)\s*)*'
    r'(?:("[^"\\\n]*(?:\\.[^"\\\n]*)*"|[(){}:;,]|(?:[^\s(){}:;,"\\/]+|/(?!\*))+)|(.)|$)',
    re.S,
)
_PUNCTUATION = frozenset("(){}:;,")


class LibertyError(FimraError):
    pass


@dataclass(frozen=True)
class Header:
    name: str
    time_unit: float
    capacitance_unit: float
    voltage: float
    input_threshold: dict
    output_threshold: dict
    slew_lower: dict
    slew_upper: dict
    slew_derate: float

    # the Liberty Reference Manual (library group, slew_derate_from_library Simple Attribute) has
    # the tables' transition times derated, that is multiplied, to match the time between the slew
    # trip points, so a measured interval is divided by the derate to give a table slew
    def liberty_slew(self, interval, edge):
        """The table slew of an edge whose time between its slew thresholds is interval (s)."""
        _edge(edge)
        return interval / self.slew_derate

    def threshold_interval(self, slew, edge):
        """The time between an edge's slew thresholds for a table slew (s)."""
        _edge(edge)
        return slew * self.slew_derate


@dataclass(frozen=True, eq=False)
class Table:
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray
    source: str = ""

    def at(self, slew, load):
        """Bilinear interpolation of the table at an input slew (s) and a load (F)."""
        row, u = _interval(self.index_1, slew, "input slew", "s", self.source)
        column, v = _interval(self.index_2, load, "load", "F", self.source)
        last_row = min(row + 1, len(self.index_1) - 1)
        last_column = min(column + 1, len(self.index_2) - 1)
        values = self.values
        return float(
            (1 - u) * (1 - v) * values[row, column]
            + (1 - u) * v * values[row, last_column]
            + u * (1 - v) * values[last_row, column]
            + u * v * values[last_row, last_column]
        )


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    capacitance: float | None
    rise_capacitance: float | None
    """None when the pin has no rise_capacitance, never filled in from capacitance."""
    fall_capacitance: float | None
    """None when the pin has no fall_capacitance, never filled in from capacitance."""
    rise_capacitance_range: tuple | None
    fall_capacitance_range: tuple | None
    max_capacitance: float | None
    """The pin's own max_capacitance, None without one; default_max_capacitance is not put in."""


@dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    timing_sense: str | None
    timing_type: str | None
    when: str | None
    cell_rise: Table | None
    cell_fall: Table | None
    rise_transition: Table | None
    fall_transition: Table | None


@dataclass(frozen=True)
class Cell:
    name: str
    pins: dict
    arcs: list
    source: str = ""

    def pin(self, name):
        if name not in self.pins:
            raise LibertyError(f"{self.source}: cell {self.name} has no pin {name}")
        return self.pins[name]

    def arc(self, output, related, when=None, timing_type=None):
        """The delay arc from related to output.

        when picks the arc by its condition, and None picks the arc without one. timing_type
        narrows the choice further where a pin pair has several kinds of arc (clear and preset).
        """
        pair = f"cell {self.name} from {related} to {output}"
        found = [arc for arc in self.arcs if arc.pin == output and arc.related_pin == related]
        if not found:
            raise LibertyError(f"{self.source}: no arc in {pair}")
        picked = [arc for arc in found
                  if arc.when == when and timing_type in (None, arc.timing_type)]
        if len(picked) != 1:
            kinds = "; ".join(f"when {arc.when}, {arc.timing_type}" for arc in found)
            asked = f"when {when}" + (f", {timing_type}" if timing_type else "")
            count = "no" if not picked else f"{len(picked)}"
            raise LibertyError(f"{self.source}: {count} arcs {asked} in {pair}, which has: {kinds}")
        return picked[0]

    def input_pins(self):
        return [pin for pin in self.pins.values() if pin.direction == "input"]

    def output_pins(self):
        return [pin for pin in self.pins.values() if pin.direction == "output"]


@dataclass(frozen=True)
class Library:
    path: Path
    header: Header
    cells: dict


def library_path(corner):
    found = kit.path("libs.ref", "sg13g2_stdcell", "lib", f"{corner.liberty}.lib")
    if not found.is_file():
        raise LibertyError(f"the kit has no Liberty for corner {corner.name}: {found}")
    return found


def read(path, cells):
    """The header and the named cells of a Liberty file; every other cell is only checked for balance."""
    path = Path(path)
    wanted = {cells} if isinstance(cells, str) else set(cells)
    try:
        text = path.read_text(encoding="latin-1")
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None

    library = _Parser(path, text, wanted).library()
    header = _header(path, library)
    templates = {group.args[0]: group for group in library.groups
                 if group.kind == "lu_table_template" and group.args}

    found = {}
    for group in library.groups:
        if group.kind != "cell" or not group.args or group.args[0] not in wanted:
            continue
        name = group.args[0]
        if name in found:
            raise LibertyError(f"{path}: cell {name} is defined twice")
        found[name] = _cell(path, header, templates, group)
    missing = sorted(wanted - set(found))
    if missing:
        raise LibertyError(f"{path}: no cell {', '.join(missing)}")
    return Library(path, header, found)


# groups and statements

class _Group:
    __slots__ = ("kind", "args", "attributes", "complex", "groups", "where")

    def __init__(self, kind, args, where):
        self.kind = kind
        self.args = args
        self.attributes = {}
        self.complex = {}
        self.groups = []
        self.where = where


class _Parser:
    def __init__(self, path, text, wanted):
        self.path = path
        self.text = text
        self.wanted = wanted
        found = _TOKEN.findall(text)
        if any(bad for _, bad in found):
            self._stray()
        self.tokens = [token for token, _ in found if token]
        self.position = 0

    def _stray(self):
        for match in _TOKEN.finditer(self.text):
            if match.group(2):
                line = self.text.count("\n", 0, match.start()) + 1
                what = {'"': "an unterminated string", "/": "an unterminated comment"}.get(
                    match.group(2), f"a stray {match.group(2)!r}")
                raise LibertyError(f"{self.path}:{line}: {what}")

    def fail(self, where, message):
        raise LibertyError(f"{self.path}: {where}: {message}")

    def next(self, where):
        if self.position >= len(self.tokens):
            self.fail(where, "the file ends inside this group (unbalanced braces)")
        token = self.tokens[self.position]
        self.position += 1
        return token

    def expect(self, expected, where):
        token = self.next(where)
        if token != expected:
            self.fail(where, f"expected '{expected}' but found {token!r}")

    def library(self):
        if not self.tokens:
            raise LibertyError(f"{self.path}: the file is empty")
        if self.next("file") != "library":
            self.fail("file", "does not begin with a library group")
        self.expect("(", "library")
        args = self.arguments("library")
        self.expect("{", "library")
        group = _Group("library", args, f"library ({', '.join(args)})")
        self.body(group)
        if self.position != len(self.tokens):
            self.fail("file", f"text after the library group ({self.tokens[self.position]!r})")
        return group

    def arguments(self, where):
        args = []
        words = []
        while True:
            token = self.next(where)
            if token in (")", ","):
                if words or token == "," or args:
                    args.append(" ".join(words))
                words = []
                if token == ")":
                    return args
            elif token in _PUNCTUATION:
                self.fail(where, f"unexpected {token!r} in an argument list")
            else:
                words.append(_unquote(token))

    def body(self, group):
        where = group.where
        while True:
            name = self.next(where)
            if name == "}":
                return
            if name in _PUNCTUATION or name.startswith('"'):
                self.fail(where, f"expected an attribute or group name but found {name!r}")
            mark = self.next(where)
            if mark == ":":
                self.simple(group, name)
            elif mark == "(":
                args = self.arguments(f"{where}, {name}")
                end = self.next(where)
                if end == ";":
                    group.complex.setdefault(name, []).append(args)
                elif end == "{":
                    if group.kind == "library" and name == "cell" and (not args or args[0] not in self.wanted):
                        self.skip(f"cell ({', '.join(args)})")
                        continue
                    child = _Group(name, args, f"{where}, {name} ({', '.join(args)})")
                    self.body(child)
                    group.groups.append(child)
                else:
                    self.fail(where, f"{name} (...) is followed by {end!r}, not ';' or '{{'")
            else:
                self.fail(where, f"{name} is followed by {mark!r}, not ':' or '('")

    def simple(self, group, name):
        where = group.where
        words = []
        while True:
            token = self.next(where)
            if token == ";":
                break
            if token in _PUNCTUATION:
                self.fail(where, f"attribute {name} is not ended by ';'")
            words.append(_unquote(token))
        if not words:
            self.fail(where, f"attribute {name} has no value")
        if name in group.attributes:
            self.fail(where, f"attribute {name} is given twice")
        group.attributes[name] = " ".join(words)

    def skip(self, where):
        depth = 1
        tokens = self.tokens
        position = self.position
        end = len(tokens)
        while depth:
            if position >= end:
                self.fail(where, "the file ends inside this group (unbalanced braces)")
            token = tokens[position]
            if token == "{":
                depth += 1
            elif token == "}":
                depth -= 1
            position += 1
        self.position = position


def _unquote(token):
    if token.startswith('"'):
        return token[1:-1].replace("\\\r\n", "").replace("\\\n", "")
    return token


# header

def _header(path, library):
    where = f"{path}: header"
    time_unit = _unit(library, "time_unit", TIME_UNITS, where)
    voltage_unit = _unit(library, "voltage_unit", VOLTAGE_UNITS, where)

    loads = library.complex.get("capacitive_load_unit")
    if not loads:
        raise LibertyError(f"{where} has no capacitive_load_unit")
    if len(loads) > 1 or len(loads[0]) != 2:
        raise LibertyError(f"{where}: capacitive_load_unit must be given once as (number, ff or pf)")
    scale, unit = loads[0]
    if unit not in CAPACITANCE_UNITS:
        raise LibertyError(f"{where}: capacitive_load_unit has unit {unit!r}, not ff or pf")
    scale = _finite(scale, f"{where}: capacitive_load_unit")
    if scale <= 0:
        raise LibertyError(f"{where}: capacitive_load_unit has scale {scale:g}, not a positive number")

    thresholds = {}
    for key in ("input_threshold", "output_threshold", "slew_lower_threshold", "slew_upper_threshold"):
        thresholds[key] = {edge: _percent(library, f"{key}_pct_{edge}", where) for edge in EDGES}
    for edge in EDGES:
        lower = thresholds["slew_lower_threshold"][edge]
        upper = thresholds["slew_upper_threshold"][edge]
        if not lower < upper:
            raise LibertyError(
                f"{where}: slew_lower_threshold_pct_{edge} is not below slew_upper_threshold_pct_{edge}")

    derate = _number(library, "slew_derate_from_library", where)
    if derate <= 0:
        raise LibertyError(f"{where}: slew_derate_from_library is {derate:g}, not a positive number")

    if not library.args or not library.args[0]:
        raise LibertyError(f"{where}: the library group has no name")
    return Header(
        name=library.args[0],
        time_unit=time_unit,
        capacitance_unit=scale * CAPACITANCE_UNITS[unit],
        voltage=_number(library, "nom_voltage", where) * voltage_unit,
        input_threshold=thresholds["input_threshold"],
        output_threshold=thresholds["output_threshold"],
        slew_lower=thresholds["slew_lower_threshold"],
        slew_upper=thresholds["slew_upper_threshold"],
        slew_derate=derate,
    )


def _unit(library, name, units, where):
    text = library.attributes.get(name)
    if text is None:
        raise LibertyError(f"{where} has no {name}")
    if text not in units:
        raise LibertyError(f"{where}: {name} is {text!r}, not one of {', '.join(units)}")
    return units[text]


def _percent(library, name, where):
    value = _number(library, name, where)
    if not 0 <= value <= 100:
        raise LibertyError(f"{where}: {name} is {value:g}, outside 0 to 100")
    return value / 100


def _number(group, name, where):
    text = group.attributes.get(name)
    if text is None:
        raise LibertyError(f"{where} has no {name}")
    return _finite(text, f"{where}: {name}")


def _finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise LibertyError(f"{where} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise LibertyError(f"{where} is {text!r}, not a finite number")
    return value


# cells

def _cell(path, header, templates, group):
    name = group.args[0]
    source = f"{path}: cell {name}"
    pins = {}
    arcs = []
    for child in group.groups:
        if child.kind != "pin":
            continue
        for pin_name in child.args:
            if pin_name in pins:
                raise LibertyError(f"{source}: pin {pin_name} is defined twice")
            pins[pin_name] = _pin(header, child, pin_name, f"{source} pin {pin_name}")
            arcs.extend(_arcs(path, header, templates, child, pin_name, f"{source} pin {pin_name}"))
    return Cell(name, pins, arcs, str(path))


def _pin(header, group, name, where):
    direction = group.attributes.get("direction")
    if direction is None:
        raise LibertyError(f"{where} has no direction")
    unit = header.capacitance_unit

    def capacitance(attribute):
        text = group.attributes.get(attribute)
        return None if text is None else _finite(text, f"{where}: {attribute}") * unit

    def span(attribute):
        entries = group.complex.get(attribute)
        if not entries:
            return None
        if len(entries) > 1 or len(entries[0]) != 2:
            raise LibertyError(f"{where}: {attribute} must be given once as (lower, upper)")
        lower, upper = (_finite(text, f"{where}: {attribute}") * unit for text in entries[0])
        if lower > upper:
            raise LibertyError(f"{where}: {attribute} has its lower end above its upper end")
        return (lower, upper)

    return Pin(
        name=name,
        direction=direction,
        capacitance=capacitance("capacitance"),
        rise_capacitance=capacitance("rise_capacitance"),
        fall_capacitance=capacitance("fall_capacitance"),
        rise_capacitance_range=span("rise_capacitance_range"),
        fall_capacitance_range=span("fall_capacitance_range"),
        max_capacitance=capacitance("max_capacitance"),
    )


def _arcs(path, header, templates, group, pin_name, where):
    # only timing groups with delay tables become arcs; constraint and pulse-width groups are not read
    arcs = []
    for timing in group.groups:
        if timing.kind != "timing":
            continue
        tables = {table.kind: table for table in timing.groups if table.kind in DELAY_TABLES}
        if not tables:
            continue
        related = timing.attributes.get("related_pin")
        if related is None:
            raise LibertyError(f"{where}: a timing group has no related_pin")
        for related_pin in related.split():
            read_tables = {
                kind: _table(path, header, templates, table, f"{where} from {related_pin} {kind}")
                for kind, table in tables.items()
            }
            arcs.append(Arc(
                related_pin=related_pin,
                pin=pin_name,
                timing_sense=timing.attributes.get("timing_sense"),
                timing_type=timing.attributes.get("timing_type"),
                when=timing.attributes.get("when"),
                **{kind: read_tables.get(kind) for kind in DELAY_TABLES},
            ))
    return arcs


def _table(path, header, templates, group, where):
    if not group.args:
        raise LibertyError(f"{where} names no lu_table_template")
    name = group.args[0]
    template = templates.get(name)
    if template is None:
        raise LibertyError(f"{where} uses lu_table_template {name}, which the file does not define")
    variables = tuple(template.attributes.get(f"variable_{number}") for number in (1, 2))
    if variables != DELAY_VARIABLES or "variable_3" in template.attributes:
        raise LibertyError(
            f"{path}: lu_table_template {name} has variables {', '.join(map(str, variables))}, "
            f"not {', '.join(DELAY_VARIABLES)}")

    index_1 = _index(group, template, "index_1", where) * header.time_unit
    index_2 = _index(group, template, "index_2", where) * header.capacitance_unit

    rows = group.complex.get("values")
    if not rows or len(rows) > 1:
        raise LibertyError(f"{where} must have one values attribute")
    values = [_numbers(row, f"{where} values") for row in rows[0]]
    shape = (len(index_1), len(index_2))
    if len(values) != shape[0] or any(len(row) != shape[1] for row in values):
        widths = sorted({len(row) for row in values})
        raise LibertyError(
            f"{where}: values has {len(values)} rows of {'/'.join(map(str, widths))}, "
            f"but index_1 has {shape[0]} and index_2 {shape[1]} points")
    table = np.array(values) * header.time_unit

    for array in (index_1, index_2, table):
        array.setflags(write=False)
    return Table(index_1, index_2, table, where)


def _index(group, template, name, where):
    entries = group.complex.get(name) or template.complex.get(name)
    if not entries:
        raise LibertyError(f"{where} has no {name}, nor has its template")
    if len(entries) > 1 or len(entries[0]) != 1:
        raise LibertyError(f"{where}: {name} must be given once as one quoted list")
    points = np.array(_numbers(entries[0][0], f"{where} {name}"))
    if len(points) == 0 or np.any(np.diff(points) <= 0):
        raise LibertyError(f"{where}: {name} is not a rising list of numbers")
    return points


def _numbers(text, where):
    return [_finite(item, where) for item in re.split(r"[,\s]+", text.strip()) if item]


def _edge(edge):
    if edge not in EDGES:
        raise ValueError(f"edge must be rise or fall, not {edge!r}")


def _interval(axis, value, quantity, unit, source):
    if not axis[0] <= value <= axis[-1]:
        raise LibertyError(
            f"{source}: {quantity} {value:.6g} {unit} is outside the table's {axis[0]:.6g} to {axis[-1]:.6g} {unit}")
    if len(axis) == 1:
        return 0, 0.0
    index = min(int(np.searchsorted(axis, value, side="right")) - 1, len(axis) - 2)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])
