import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.linalg
import scipy.optimize
import scipy.sparse
import scipy.sparse.linalg

from fimra import FimraError


class NetlistError(FimraError):
    pass


GROUND = "0"

# magic leaves its substrate node (w_0_0#) floating, so it is grounded here by name
GROUND_NAMES = {"0", "gnd", "gnd!", "vss!", "vsub", "sub", "sub!", "w_0_0#"}

SCALE_FACTORS = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}

UNITS = {"r": ("ohm", "ohms"), "c": ("f",)}

NUMBER = re.compile(
    r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)$"
)


@dataclass(frozen=True)
class Element:
    name: str
    first: str
    second: str
    value: float
    line: int


def parse_value(text, kind="r"):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"'{text}' is not a number")
    number, scale, unit = match.groups()
    if unit and unit not in UNITS[kind]:
        raise ValueError(f"'{text}' has an unknown unit '{unit}'")
    return float(number) * SCALE_FACTORS.get(scale, 1.0)


def node_name(text):
    folded = text.lower()
    return GROUND if folded in GROUND_NAMES else folded


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: netlist not found")
    statements = _statements(path)

    def fail(line, message):
        raise NetlistError(f"{path}:{line}: {message}")

    subckt_name, ports = None, []
    subckt_line, inside, closed = None, False, False
    resistors, capacitors, names = [], [], set()

    for line, tokens in statements:
        card = tokens[0].lower()

        if card == ".end":
            break
        if card == ".subckt":
            if subckt_line is not None:
                fail(line, "a second .subckt; one a file is read")
            if resistors or capacitors:
                fail(line, ".subckt after elements at the top level")
            if len(tokens) < 2:
                fail(line, ".subckt without a name")
            subckt_name, ports = tokens[1], tokens[2:]
            subckt_line, inside = line, True
            continue
        if card == ".ends":
            if not inside:
                fail(line, ".ends without .subckt")
            inside, closed = False, True
            continue
        if closed:
            fail(line, "element after .ends")
        if card[0] not in "rc":
            fail(line, f"unknown statement '{tokens[0]}'")
        if len(tokens) != 4:
            fail(line, f"'{' '.join(tokens)}' is not 'NAME NODE NODE VALUE'")

        name = tokens[0].lower()
        if name in names:
            fail(line, f"element '{tokens[0]}' is defined twice")
        names.add(name)
        try:
            value = parse_value(tokens[3], card[0])
        except ValueError as error:
            fail(line, str(error))
        first, second = node_name(tokens[1]), node_name(tokens[2])
        if not math.isfinite(value) or value < 0:
            fail(line, f"value {tokens[3]} is negative or not finite")
        if first == second:
            fail(line, f"'{tokens[0]}' connects node '{tokens[1]}' to itself")
        if card[0] == "r":
            if value == 0:
                fail(line, f"resistor '{tokens[0]}' is zero")
            resistors.append(Element(name, first, second, value, line))
        else:
            capacitors.append(Element(name, first, second, value, line))

    if inside:
        fail(subckt_line, f".subckt {subckt_name} has no .ends")
    if not resistors and not capacitors:
        raise NetlistError(f"{path}: no resistors or capacitors")
    return Network(path, subckt_name, ports, resistors, capacitors)


def _statements(path):
    statements = []
    with path.open(encoding="utf-8", errors="strict") as handle:
        try:
            lines = handle.read().splitlines()
        except UnicodeDecodeError as error:
            raise NetlistError(f"{path}: not a text file ({error})") from error

    for number, text in enumerate(lines, start=1):
        text = re.split(r"\s[$;]", " " + text, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not statements:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            statements[-1][1].extend(text[1:].split())
            continue
        statements.append((number, text.split()))
    return statements


class Network:
    def __init__(self, path, name, ports, resistors, capacitors):
        self.path = Path(path)
        self.name = name
        self.ports = list(ports)
        self.resistors = list(resistors)
        self.capacitors = list(capacitors)
        nodes = set()
        for element in self.resistors + self.capacitors:
            nodes.update((element.first, element.second))
        nodes.discard(GROUND)
        self.nodes = sorted(nodes)
        self._nets = self._resistive_nets()

    def _resistive_nets(self):
        parent = {node: node for node in self.nodes}

        def root(node):
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for resistor in self.resistors:
            if GROUND in (resistor.first, resistor.second):
                continue
            parent[root(resistor.first)] = root(resistor.second)
        nets = {}
        for node in self.nodes:
            nets.setdefault(root(node), set()).add(node)
        return {node: frozenset(nets[root(node)]) for node in self.nodes}

    def _node(self, text):
        node = node_name(text)
        if node == GROUND:
            raise NetlistError(f"{self.path}: '{text}' is ground, not a net node")
        if node not in self._nets:
            raise NetlistError(f"{self.path}: no node '{text}'")
        return node

    def net(self, node):
        return self._nets[self._node(node)]

    def net_capacitance(self, node):
        """Capacitance from the net of node to every other node and ground."""
        net = self.net(node)
        total = 0.0
        for capacitor in self.capacitors:
            if (capacitor.first in net) != (capacitor.second in net):
                total += capacitor.value
        return total

    def capacitance_between(self, node, other):
        """Capacitance from the net of node to the net of other, or to ground."""
        net = self.net(node)
        if node_name(other) == GROUND:
            far = {GROUND}
        else:
            far = self.net(other)
        if net == far:
            raise NetlistError(f"{self.path}: '{node}' and '{other}' are on one net")
        total = 0.0
        for capacitor in self.capacitors:
            ends = (capacitor.first, capacitor.second)
            if (ends[0] in net and ends[1] in far) or (ends[1] in net and ends[0] in far):
                total += capacitor.value
        return total

    def write_grounded(self, path, neighbour):
        """Write the network as a subcircuit with every node of the neighbour's net joined to its port.

        A bench that grounds that port then holds the neighbour at ground along its whole length,
        where grounding the port alone would leave the neighbour's own resistance in place.
        """
        if self.name is None:
            raise NetlistError(f"{self.path}: no .subckt to write")
        port = node_name(neighbour)
        if port not in {node_name(name) for name in self.ports}:
            raise NetlistError(f"{self.path}: '{neighbour}' is not a port of {self.name}")
        joined = self.net(neighbour)
        ground = next((name for name in self.ports if node_name(name) == GROUND), GROUND)

        def rename(node):
            if node in joined:
                return port
            return ground if node == GROUND else node

        lines = [f"* {self.name}: {self.path.name} with net {neighbour} joined to its port",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        for element in self.resistors + self.capacitors:
            first, second = rename(element.first), rename(element.second)
            if first != second:
                lines.append(f"{element.name} {first} {second} {element.value:.9e}")
        lines.append(".ends")

        path = Path(path)
        path.write_text("\n".join(lines) + "\n")
        return path

    def resistance(self, first, second):
        """End-to-end resistance between two nodes of one net."""
        first, second = self._node(first), self._node(second)
        net = self._nets[first]
        if second not in net:
            raise NetlistError(f"{self.path}: '{first}' and '{second}' are not connected by resistors")
        if first == second:
            return 0.0
        if any(GROUND in (r.first, r.second) and (r.first in net or r.second in net)
               for r in self.resistors):
            raise NetlistError(f"{self.path}: net of '{first}' has a resistor to ground")

        unknowns = sorted(net - {second})
        index = {node: i for i, node in enumerate(unknowns)}
        conductance = _stamp_conductance(self.resistors, index, len(unknowns))[0]
        injection = np.zeros(len(unknowns))
        injection[index[first]] = 1.0
        voltage = scipy.sparse.linalg.splu(conductance.tocsc()).solve(injection)
        return float(voltage[index[first]])

    def extended(self, resistors=(), capacitors=()):
        """A copy with more elements, each given as (name, first node, second node, value)."""
        names = {element.name for element in self.resistors + self.capacitors}
        added = {"r": [], "c": []}
        for kind, items in (("r", resistors), ("c", capacitors)):
            for name, first, second, value in items:
                element = Element(name.lower(), node_name(first), node_name(second), float(value), 0)
                if element.name in names or element.name[0] != kind:
                    raise NetlistError(f"{self.path}: cannot add '{name}'")
                if element.first == element.second or not (math.isfinite(element.value) and element.value > 0):
                    raise NetlistError(f"{self.path}: cannot add '{name}' of {value!r} between {first} and {second}")
                names.add(element.name)
                added[kind].append(element)
        return Network(self.path, self.name, self.ports, self.resistors + added["r"],
                       self.capacitors + added["c"])

    def _system(self, source):
        source = self._node(source)
        net = self._nets[source]

        # other nets and ground stay at 0 V, so coupling capacitors to them count as grounded
        unknowns = sorted(net - {source})
        index = {name: i for i, name in enumerate(unknowns)}
        size = len(unknowns)
        conductance, drive_conductance = _stamp_conductance(self.resistors, index, size, source)
        capacitance = scipy.sparse.lil_matrix((size, size))
        drive_capacitance = np.zeros(size)
        for capacitor in self.capacitors:
            first, second, value = capacitor.first, capacitor.second, capacitor.value
            for near, far in ((first, second), (second, first)):
                if near in index:
                    i = index[near]
                    capacitance[i, i] += value
                    if far in index:
                        capacitance[i, index[far]] -= value
                    elif far == source:
                        drive_capacitance[i] += value
        return index, conductance.tocsc(), capacitance.tocsc(), drive_conductance, drive_capacitance

    def _driven(self, source, node):
        source, node = self._node(source), self._node(node)
        if node not in self._nets[source]:
            raise NetlistError(f"{self.path}: '{node}' is not on the net of '{source}'")
        if node == source:
            raise NetlistError(f"{self.path}: '{node}' is the driven node itself")
        index, *system = self._system(source)
        return (index[node], *system)

    def node_moments(self, source, order=2):
        """Moments m0..m_order of the transfer from source to every node of its net, by node, in the
        signed convention of moments()."""
        index, conductance, capacitance, drive_g, drive_c = self._system(source)
        factor = scipy.sparse.linalg.splu(conductance) if index else None
        columns = []
        if index:
            moment = factor.solve(drive_g)
            columns.append(moment)
            if order >= 1:
                moment = factor.solve(drive_c - capacitance @ moment)
                columns.append(moment)
            for _ in range(2, order + 1):
                moment = -factor.solve(capacitance @ moment)
                columns.append(moment)
        found = {name: [float(column[i]) for column in columns] for name, i in index.items()}
        found[self._node(source)] = [1.0] + [0.0] * order
        return found

    def admittance_moments(self, source, order=3):
        """y1..y_order of the admittance looking into source, with every other net and ground at 0 V."""
        source = self._node(source)
        net = self._nets[source]
        if any(GROUND in (r.first, r.second) and (r.first in net or r.second in net) for r in self.resistors):
            raise NetlistError(f"{self.path}: net of '{source}' has a resistor to ground")
        moments = self.node_moments(source, order - 1)
        values = [0.0] * order
        for capacitor in self.capacitors:
            inside = [end for end in (capacitor.first, capacitor.second) if end in net]
            if len(inside) != 1:
                continue
            for k, moment in enumerate(moments[inside[0]]):
                values[k] += capacitor.value * moment
        return values

    def moments(self, source, node, order=3):
        """Taylor coefficients m0..m_order of the transfer from source to node.

        These are the impulse-response moments in the usual signed convention,
        so m1 is minus the Elmore delay and m2 is positive.
        """
        position, conductance, capacitance, drive_g, drive_c = self._driven(source, node)
        factor = scipy.sparse.linalg.splu(conductance)
        moment = factor.solve(drive_g)
        values = [float(moment[position])]
        if order >= 1:
            moment = factor.solve(drive_c - capacitance @ moment)
            values.append(float(moment[position]))
        for _ in range(2, order + 1):
            moment = -factor.solve(capacitance @ moment)
            values.append(float(moment[position]))
        return values

    def elmore_delay(self, source, node):
        zeroth, first = self.moments(source, node, order=1)
        if abs(zeroth - 1.0) > 1e-9:
            raise NetlistError(f"{self.path}: '{node}' settles to {zeroth:g} of the source, not to 1")
        return -first

    def step_response(self, source, node):
        return StepResponse(*self._driven(source, node), where=f"{self.path}: {source} to {node}")

    def step_delay(self, source, node, fraction=0.5):
        return self.step_response(source, node).crossing(fraction)


def _stamp_conductance(resistors, index, size, source=None):
    conductance = scipy.sparse.lil_matrix((size, size))
    drive = np.zeros(size)
    for resistor in resistors:
        value = 1.0 / resistor.value
        for near, far in ((resistor.first, resistor.second), (resistor.second, resistor.first)):
            if near in index:
                i = index[near]
                conductance[i, i] += value
                if far in index:
                    conductance[i, index[far]] -= value
                elif far == source:
                    drive[i] += value
    return conductance, drive


class StepResponse:
    """Exact response of one node to a unit step at the source node.

    Nodes without capacitance are eliminated first, then the generalised
    eigenproblem of the conductance and capacitance matrices gives the modes.
    """

    def __init__(self, position, conductance, capacitance, drive_g, drive_c, where=""):
        self.where = where
        conductance = conductance.toarray()
        capacitance = capacitance.toarray()
        charged = np.flatnonzero(np.diag(capacitance) > 0)
        bare = np.flatnonzero(np.diag(capacitance) <= 0)
        if charged.size == 0:
            raise NetlistError(f"{where}: no capacitance on the driven net")

        # kron reduction of the nodes without capacitance
        g_cc = conductance[np.ix_(charged, charged)]
        g_cb = conductance[np.ix_(charged, bare)]
        g_bb = conductance[np.ix_(bare, bare)]
        drive = drive_g[charged].copy()
        output = np.zeros(charged.size)
        offset = 0.0
        if bare.size:
            try:
                solve_bb = scipy.linalg.cho_factor(g_bb)
            except np.linalg.LinAlgError as error:
                raise NetlistError(f"{where}: nodes without capacitance are floating") from error
            g_cc = g_cc - g_cb @ scipy.linalg.cho_solve(solve_bb, g_cb.T)
            drive = drive - g_cb @ scipy.linalg.cho_solve(solve_bb, drive_g[bare])
        if position in charged:
            output[np.searchsorted(charged, position)] = 1.0
        else:
            row = np.zeros(bare.size)
            row[np.searchsorted(bare, position)] = 1.0
            through = scipy.linalg.cho_solve(solve_bb, row)
            output = -g_cb @ through
            offset = float(drive_g[bare] @ through)

        # scale to order one before the eigenproblem
        g_scale = float(np.max(np.diag(g_cc)))
        c_scale = float(np.max(np.diag(capacitance)[charged]))
        self.time_unit = c_scale / g_scale
        c_cc = capacitance[np.ix_(charged, charged)] / c_scale
        try:
            rates, modes = scipy.linalg.eigh(g_cc / g_scale, c_cc)
        except np.linalg.LinAlgError as error:
            raise NetlistError(f"{where}: capacitance matrix is singular") from error
        if rates[0] <= 0:
            raise NetlistError(f"{where}: a mode does not decay (rate {rates[0]:g})")

        start = modes.T @ (drive_c[charged] / c_scale)
        final = (modes.T @ (drive / g_scale)) / rates
        self.rates = rates
        self.weights = (output @ modes) * (start - final)
        self.final = float(output @ modes @ final) + offset
        self.initial = float(output @ modes @ start) + offset

    def __call__(self, time):
        scaled = np.asarray(time, dtype=float) / self.time_unit
        decay = np.exp(-np.multiply.outer(scaled, self.rates))
        return self.final + decay @ self.weights

    def crossing(self, fraction=0.5):
        if not 0 < fraction < 1:
            raise NetlistError(f"{self.where}: fraction {fraction} is outside (0, 1)")
        if self.final < fraction:
            raise NetlistError(f"{self.where}: settles at {self.final:g}, never reaches {fraction}")
        if self.initial >= fraction:
            return 0.0

        # first crossing on a geometric grid, then refined
        first = 1e-4 / self.rates[-1]
        last = 60.0 / self.rates[0]
        grid = np.geomspace(first, last, 4000)
        values = self.final + np.exp(-np.multiply.outer(grid, self.rates)) @ self.weights
        above = np.flatnonzero(values >= fraction)
        if above.size == 0:
            raise NetlistError(f"{self.where}: no crossing of {fraction} within {last:g} time units")
        upper = grid[above[0]]
        lower = grid[above[0] - 1] if above[0] > 0 else 0.0

        def residual(time):
            return self.final + np.exp(-time * self.rates) @ self.weights - fraction

        root = scipy.optimize.brentq(residual, lower, upper, xtol=1e-15 * upper, rtol=1e-14, maxiter=200)
        return root * self.time_unit
