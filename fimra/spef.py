from dataclasses import dataclass
from importlib import metadata
from pathlib import Path

from fimra import FimraError
from fimra.extract import FAR, NEAR, NEIGHBOUR
from fimra.netlist import node_name

FEMTO = 1e15
DIVIDER = "/"
DELIMITER = ":"


class SpefError(FimraError):
    pass


@dataclass(frozen=True)
class Wire:
    """One net of the Verilog netlist, carried by line A of an RC netlist read with wiremodel.read_line.

    driver and load are an instance pin (instance:pin) or a port name. Line A's near end is the driver and its
    far end the load.
    """
    net: str
    driver: str
    load: str
    network: object


def connection(pin, driving):
    """The *CONN entry of a pin or port. A port drives a net when it is an input of the design."""
    if DELIMITER in pin:
        return f"*I {pin} {'O' if driving else 'I'}"
    return f"*P {pin} {'I' if driving else 'O'}"


def wire_lines(wire):
    network = wire.network
    line = network.net(NEAR)
    near, far = node_name(NEAR), node_name(FAR)

    # internal nodes are numbered along the resistors, in netlist order
    names = {near: wire.driver, far: wire.load}
    for resistor in network.resistors:
        for node in (resistor.first, resistor.second):
            if node in line and node not in names:
                names[node] = f"{wire.net}{DELIMITER}{len(names) - 1}"
    unnamed = sorted(line - set(names))
    if unnamed:
        raise SpefError(f"{network.path}: node(s) {', '.join(unnamed)} of line {NEAR} touch no resistor")

    caps, total = [], 0.0
    for capacitor in network.capacitors:
        inside = [node for node in (capacitor.first, capacitor.second) if node in line]
        if not inside:
            continue
        if len(inside) == 2:
            raise SpefError(f"{network.path}: {capacitor.name} joins two nodes of line {NEAR}, which the wire "
                            f"model does not carry")
        value = capacitor.value * FEMTO
        total += value
        caps.append(f"{len(caps) + 1} {names[inside[0]]} {value:.9g}")

    resistors = []
    for resistor in network.resistors:
        ends = (resistor.first, resistor.second)
        if not any(node in line for node in ends):
            continue
        if not all(node in line for node in ends):
            raise SpefError(f"{network.path}: {resistor.name} joins line {NEAR} to another net")
        resistors.append(f"{len(resistors) + 1} {names[ends[0]]} {names[ends[1]]} {resistor.value:.9g}")

    if not caps:
        raise SpefError(f"{network.path}: line {NEAR} has no capacitor")

    return [f"*D_NET {wire.net} {total:.9g}", "", "*CONN", connection(wire.driver, True),
            connection(wire.load, False), "", "*CAP", *caps, "", "*RES", *resistors, "*END", ""]


def write(path, design, wires, version=None):
    """Write one SPEF file holding every wire, and return its path."""
    if not wires:
        raise SpefError(f"{path}: no wire to write")
    nets = [wire.net for wire in wires]
    if len(set(nets)) != len(nets):
        raise SpefError(f"{path}: a net is given twice in {', '.join(nets)}")
    if version is None:
        version = metadata.version("fimra")

    sources = sorted({f"{wire.network.name} ({Path(wire.network.path).name})" for wire in wires})
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        # left empty so that the file depends on its inputs alone
        '*DATE ""',
        '*VENDOR "fimra"',
        '*PROGRAM "fimra.spef"',
        f'*VERSION "{version}"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        f"*DIVIDER {DIVIDER}",
        f"*DELIMITER {DELIMITER}",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        f"// wires from line {NEAR} of {', '.join(sources)}",
        f"// line {NEIGHBOUR} and the substrate are held at ground, so the coupling to {NEIGHBOUR} is written as "
        f"capacitance to ground",
        "",
    ]
    for wire in wires:
        lines += wire_lines(wire)

    path = Path(path)
    path.write_text("\n".join(lines))
    return path

