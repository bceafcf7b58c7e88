import math
from dataclasses import dataclass
from pathlib import Path

from fimra import FimraError
from fimra.extract import FAR, NEAR, NEIGHBOUR, SUBSTRATE
from fimra.netlist import GROUND, NetlistError, node_name, read_netlist


class ModelError(FimraError):
    pass


# factors of "RC delay of on-chip wires" (Distributed RC delay and the square law, Frequently asked questions)
STEP_FACTOR = 0.38
MOMENT_FACTOR = 0.5
LUMPED_FACTOR = 0.69

# source resistance, over R_w, behind which line A acts as a lump
LUMPED_SOURCE = 100

# a model or factor must meet the larger of these against ngspice
ERROR_FRACTION = 0.05
ERROR_FLOOR = 2e-12

# playback points: source resistance over R_w, and load at the far end in F
SOURCE_RESISTANCES = (0, 1, 10)
LOADS = (0.0, 20e-15)

PORTS = (NEAR, FAR, NEIGHBOUR, SUBSTRATE)
DRIVE = "fimra_drive"

MODELS = ("elmore", "d2m", "driving_pi", "transfer_pi")


def bound_ratio(value, reference):
    """Error of value against reference over the larger of ERROR_FRACTION of the reference and ERROR_FLOOR."""
    if not (math.isfinite(value) and math.isfinite(reference)):
        raise ModelError(f"cannot compare {value!r} with {reference!r}")
    return abs(value - reference) / max(ERROR_FRACTION * abs(reference), ERROR_FLOOR)


class Judged:
    """Error figures of a dataclass's value against its reference."""

    @property
    def error(self):
        return self.value - self.reference

    @property
    def error_pct(self):
        return 100 * self.error / self.reference if self.reference else math.nan

    @property
    def bound_ratio(self):
        return bound_ratio(self.value, self.reference)


def worst(comparisons):
    """The comparison with the largest bound ratio; the first of equals."""
    comparisons = list(comparisons)
    if not comparisons:
        raise ModelError("no comparison to pick the worst of")
    return max(comparisons, key=lambda comparison: comparison.bound_ratio)


def worst_error(rows):
    """The row with the largest error_pct by size; the first of equals."""
    rows = list(rows)
    if not rows:
        raise ModelError("no comparison to pick the worst of")
    return max(rows, key=lambda row: abs(row.error_pct))


def read_line(path):
    """The RC netlist of a structure, checked for what the wire models need."""
    try:
        network = read_netlist(path)
    except NetlistError as error:
        raise ModelError(str(error)) from error
    if network.name is None:
        raise ModelError(f"{path}: no .subckt")
    ports = [node_name(port) for port in network.ports]
    if ports != [node_name(port) for port in PORTS]:
        raise ModelError(f"{path}: ports {' '.join(network.ports)}, not {' '.join(PORTS)}")

    # B and the substrate are held at ground by every bench, and nothing else is
    held = {GROUND}
    for port in (NEIGHBOUR, SUBSTRATE):
        if node_name(port) in network.nodes:
            held |= network.net(port)
    try:
        line = network.net(NEAR)
    except NetlistError as error:
        raise ModelError(str(error)) from error
    if node_name(FAR) not in line:
        raise ModelError(f"{path}: no resistor path from {NEAR} to {FAR}")
    floating = sorted(set(network.nodes) - line - held)
    if floating:
        raise ModelError(f"{path}: floating node(s) {', '.join(floating)}, on no resistor path to a port")
    if held & line:
        raise ModelError(f"{path}: line {NEAR} shares a net with {NEIGHBOUR} or {SUBSTRATE}")
    return network


@dataclass(frozen=True)
class Moments:
    """Far-end moments of line A behind a source resistance and load, signed as netlist.moments."""
    source_resistance: float
    load: float
    m1: float
    m2: float
    near_m1: float

    @property
    def elmore(self):
        return -self.m1

    @property
    def d2m(self):
        return d2m(self.m1, self.m2)


def d2m(m1, m2):
    """ln 2 m1^2 / sqrt(m2), the two-moment 50% delay."""
    if not (m1 < 0 and m2 > 0):
        raise ModelError(f"moments m1 {m1!r} and m2 {m2!r} are not those of an RC line")
    return math.log(2) * m1 * m1 / math.sqrt(m2)


def driven(network, source_resistance=0.0, load=0.0):
    """The network with the source resistance in front of A and the load on A_far, and its driven node."""
    resistors, capacitors, source = [], [], NEAR
    if source_resistance > 0:
        resistors.append(("r_fimra_source", DRIVE, NEAR, source_resistance))
        source = DRIVE
    if load > 0:
        capacitors.append(("c_fimra_load", FAR, GROUND, load))
    return network.extended(resistors, capacitors), source


def line_moments(network, source_resistance=0.0, load=0.0):
    whole, source = driven(network, source_resistance, load)
    moments = whole.node_moments(source, order=2)
    far, near = moments[node_name(FAR)], moments[node_name(NEAR)]
    for node, values in moments.items():
        if abs(values[0] - 1) > 1e-9:
            raise ModelError(f"{network.path}: node {node} settles to {values[0]:g} of the source, not to 1")
    return Moments(source_resistance, load, far[1], far[2], near[1])


@dataclass(frozen=True)
class Pi:
    """C_near at A, R from A to A_far, C_far at A_far, every capacitor to the substrate port."""
    kind: str
    c_near: float
    resistance: float
    c_far: float

    def write(self, path, name, source="", notes=()):
        """The pi as a subcircuit with the ports of the RC netlist, notes as comment lines under its title."""
        if any("\n" in note or "\r" in note for note in notes):
            raise ModelError(f"{name}: a note of the subcircuit holds a line break")
        lines = [f"* {name}: {self.kind}" + (f" of {source}" if source else ""),
                 *[f"* {note}" for note in notes],
                 f"* port {NEIGHBOUR} is held at ground by the bench, so the coupling to it is in the capacitors",
                 f".subckt {name} {' '.join(PORTS)}",
                 f"C1 {NEAR} {SUBSTRATE} {self.c_near:.9e}",
                 f"R1 {NEAR} {FAR} {self.resistance:.9e}",
                 f"C2 {FAR} {SUBSTRATE} {self.c_far:.9e}",
                 ".ends"]
        path = Path(path)
        path.write_text("\n".join(lines) + "\n")
        return path


def driving_point_pi(network):
    """C_near, R, C_far from the first three moments of the admittance at A (O'Brien and Savarino)."""
    try:
        y1, y2, y3 = network.admittance_moments(NEAR, order=3)
    except NetlistError as error:
        raise ModelError(str(error)) from error
    if not (y1 > 0 and y2 < 0 and y3 > 0):
        raise ModelError(f"{network.path}: admittance moments {y1!r}, {y2!r}, {y3!r} have no RC pi")
    c_near = y2 * y2 / y3
    return Pi("driving-point pi", c_near, -y3 * y3 / y2**3, y1 - c_near)


def transfer_pi(network):
    """C_w / 2, R, C_w / 2, with R set so the far end keeps the line's first moment."""
    capacitance = network.net_capacitance(NEAR)
    if not capacitance > 0:
        raise ModelError(f"{network.path}: line {NEAR} has no capacitance")
    elmore = line_moments(network).elmore
    return Pi("transfer-moment pi", capacitance / 2, 2 * elmore / capacitance, capacitance / 2)


@dataclass(frozen=True)
class Line:
    """Line A of one structure and its models."""
    name: str
    path: Path
    resistance: float
    capacitance: float
    moments: Moments
    driving: Pi
    transfer: Pi
    nodes: dict

    def model(self, name):
        """The figures of one model, by name and unit."""
        if name == "elmore":
            return {"elmore_ps": self.moments.elmore * 1e12}
        if name == "d2m":
            return {"m2_ps2": self.moments.m2 * 1e24, "d2m_ps": self.moments.d2m * 1e12}
        if name in ("driving_pi", "transfer_pi"):
            pi = self.driving if name == "driving_pi" else self.transfer
            return {"c_near_ff": pi.c_near * 1e15, "r_ohm": pi.resistance, "c_far_ff": pi.c_far * 1e15}
        raise ModelError(f"no model '{name}'")


def line_models(network, name=None):
    """Line A of a network that read_line has checked, and its models."""
    try:
        resistance = network.resistance(NEAR, FAR)
    except NetlistError as error:
        raise ModelError(str(error)) from error
    line = network.net(NEAR)
    nodes = {node: values for node, values in network.node_moments(NEAR, order=2).items() if node in line}
    return Line(name or network.name, network.path, resistance, network.net_capacitance(NEAR), line_moments(network),
                driving_point_pi(network), transfer_pi(network), nodes)
