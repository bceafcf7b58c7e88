import math
from dataclasses import dataclass
from pathlib import Path

from fimra import corners, spice, wiremodel
from fimra.extract import FAR, NEAR, NEIGHBOUR
from fimra.wiremodel import LOADS, LUMPED_SOURCE, SOURCE_RESISTANCES, ModelError

DECK = Path(__file__).resolve().parent.parent / "decks" / "wire_step.sp"

# transient of one set-up, against the exact step response of the full network: the source ramp and the
# largest step as fractions of its fastest 50% delay, the stop as a count of its slowest time constant
RAMP_FRACTION = 1e-3
STEP_FRACTION = 2e-2
SETTLING = 40

NETWORKS = ("full", "transfer", "driving")
MEASURES = ("full_far", "full_near", "full_lag", "transfer_far", "driving_near", "driving_far")


@dataclass(frozen=True)
class Setup:
    source_resistance: float
    load: float
    lumped: bool = False


def setups(resistance):
    """The set-ups of one line in two groups, one a deck: the ideal step at A, and through a source resistor."""
    direct = [Setup(0.0, load) for load in LOADS]
    resistive = [Setup(factor * resistance, load) for factor in SOURCE_RESISTANCES if factor for load in LOADS]
    resistive.append(Setup(LUMPED_SOURCE * resistance, 0.0, lumped=True))
    return [direct, resistive]


def time_scales(network, setup):
    """Fastest 50% delay and slowest time constant of the full network in one set-up, from its exact response."""
    whole, source = wiremodel.driven(network, setup.source_resistance, setup.load)
    far = whole.step_response(source, FAR)
    delays = [far.crossing(0.5)]
    if setup.source_resistance > 0:
        delays.append(whole.step_response(source, NEAR).crossing(0.5))
    return min(delays), far.time_unit / far.rates[0]


def step_deck(cell, netlist, transfer, driving, setup, ramp):
    if setup.source_resistance > 0:
        sources = {f"source_{name}": f"rsource_{name} in a_{name} {setup.source_resistance:.9e}"
                   for name in NETWORKS}
    else:
        sources = {f"source_{name}": f"vsource_{name} in a_{name} 0" for name in NETWORKS}
    return DECK.read_text().format(cell=cell, netlist=Path(netlist).resolve(), transfer=Path(transfer).resolve(),
                                   driving=Path(driving).resolve(), ramp=f"{ramp:.6e}", load=f"{setup.load:.9e}",
                                   **sources)


def step_run(session, job):
    """Measures of every set-up of one group from one circuit load, the resistor and loads set with alter.

    The job holds the RC netlist, the group, and the line's models as line_models made them.
    """
    netlist, group, line = job
    check_setups(group)
    network = wiremodel.read_line(netlist)
    cell = network.name
    folder = session.folder
    grounded = network.write_grounded(folder / f"{cell}.grounded.spice", NEIGHBOUR)
    transfer = line.transfer.write(folder / f"{cell}_transfer.spice", f"{cell}_transfer", cell)
    driving = line.driving.write(folder / f"{cell}_driving.spice", f"{cell}_driving", cell)

    scales = [time_scales(network, setup) for setup in group]
    ramp = RAMP_FRACTION * min(delay for delay, _ in scales)
    session.load(step_deck(cell, grounded, transfer, driving, group[0], ramp))

    found = []
    for index, (setup, (delay, settle)) in enumerate(zip(group, scales)):
        if index:
            for name in NETWORKS:
                if setup.source_resistance > 0:
                    session.alter(f"rsource_{name}", setup.source_resistance)
                session.alter(f"cload_{name}", setup.load)
        step = STEP_FRACTION * delay
        measures = session.run_tran(step, ramp + SETTLING * settle, max_step=step)
        session.destroy()
        found.append((setup, {name: measures[name] for name in MEASURES}))
    return found


@dataclass(frozen=True)
class Comparison(wiremodel.Judged):
    """One figure of a factor or model against ngspice on the full RC netlist, judged unless it gives the reason
    why not."""
    structure: str
    kind: str
    length: float
    figure: str
    quantity: str
    source_resistance: float
    load: float
    value: float
    reference: float
    reason: str = ""

    def __post_init__(self):
        if self.judged and not math.isfinite(self.error_pct):
            raise ModelError(f"{self.figure} of {self.structure}, {self.quantity} at R_s "
                             f"{self.source_resistance:.4g} ohm and {self.load * 1e15:g} fF: model {self.value!r} s "
                             f"against ngspice {self.reference!r} s gives no finite error, so it cannot be judged")

    @property
    def judged(self):
        return not self.reason


FACTOR_FIGURES = ("factor_038", "factor_050", "factor_069")

# reasons of the comparisons that are printed and not judged
NOT_UNIFORM = "a comb's line A is a tree, and the factors hold for a uniform line"
FAR_END = "the driving-point pi keeps the admittance at A, not the far end"
IDEAL_STEP_AT_A = "the ideal step drives A itself, so both near-end delays are zero"


def compare(structure, line, network, outcomes):
    """Every factor and model comparison of one line from its measured set-ups."""
    rows = []
    resistance, capacitance = line.resistance, line.capacitance

    def add(figure, quantity, setup, value, reference, reason=""):
        rows.append(Comparison(structure.name, structure.kind, structure.length, figure, quantity,
                               setup.source_resistance, setup.load, value, reference, reason))

    factor_reason = "" if structure.kind == "parallel_lines" else NOT_UNIFORM

    for setup, measured in outcomes:
        if setup.source_resistance == 0 and setup.load == 0:
            add("factor_038", "far-end 50% delay", setup, wiremodel.STEP_FACTOR * resistance * capacitance,
                measured["full_far"], factor_reason)
            add("factor_050", "far-end first moment", setup, wiremodel.MOMENT_FACTOR * resistance * capacitance,
                measured["full_lag"], factor_reason)
        if setup.lumped:
            add("factor_069", "far-end 50% delay", setup,
                wiremodel.LUMPED_FACTOR * (setup.source_resistance + resistance / 2) * capacitance,
                measured["full_far"], factor_reason)
            continue

        moments = wiremodel.line_moments(network, setup.source_resistance, setup.load)
        add("elmore", "far-end first moment", setup, moments.elmore, measured["full_lag"])
        add("d2m", "far-end 50% delay", setup, moments.d2m, measured["full_far"])
        add("transfer_pi", "far-end 50% delay", setup, measured["transfer_far"], measured["full_far"])
        add("driving_pi", "near-end 50% delay", setup, measured["driving_near"], measured["full_near"],
            "" if setup.source_resistance > 0 else IDEAL_STEP_AT_A)
        add("driving_pi", "far-end 50% delay", setup, measured["driving_far"], measured["full_far"], FAR_END)
    return rows


def measure(structures, extractions, run_root, workers=None):
    """Lines and comparisons of every structure, simulated in a pool of one session a group."""
    lines, networks, jobs = [], [], []
    for structure, extraction in zip(structures, extractions):
        netlist = Path(extraction.rc_netlist).resolve()
        networks.append(wiremodel.read_line(netlist))
        lines.append(wiremodel.line_models(networks[-1], structure.name))
        jobs += [(netlist, group, lines[-1]) for group in setups(lines[-1].resistance)]
    outcomes = iter(spice.run_pool(step_run, jobs, workers, run_root))

    comparisons = []
    for structure, line, network in zip(structures, lines, networks):
        measured = [item for _ in setups(line.resistance) for item in next(outcomes)]
        comparisons += compare(structure, line, network, measured)
    return lines, comparisons


def worst_of_each(comparisons, key):
    """The judged comparison with the largest bound ratio for each key."""
    groups = {}
    for comparison in comparisons:
        if comparison.judged:
            groups.setdefault(key(comparison), []).append(comparison)
    return {group: wiremodel.worst(members) for group, members in groups.items()}


def misses(comparisons):
    """Each model and structure with a judged playback comparison over its bound, with the worst one."""
    playback = [comparison for comparison in comparisons if comparison.figure in wiremodel.MODELS]
    worst = worst_of_each(playback, lambda comparison: (comparison.figure, comparison.structure))
    return {key: comparison for key, comparison in worst.items() if comparison.bound_ratio > 1}


def check_setups(group):
    if not group:
        raise ModelError("a deck needs one set-up at least")
    if len({setup.source_resistance > 0 for setup in group}) != 1:
        raise ModelError("a deck holds either the ideal step at A or a source resistor, not both")


MISS_PREFIX = "fimra-miss:"

# pending rows of the driver cells' chain, which fimra/chain.py reads
CHAIN_NAMESPACES = ("stage", "playback", "chain")


def miss_rows(path, error):
    """(where, key parts, words) of every fimra-miss row of a pending list, the key split at its slashes."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no pending list")
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if words and words[0].startswith(MISS_PREFIX):
            yield f"{path}:{number}: '{words[0]}'", words[0][len(MISS_PREFIX):].split("/"), words


def row_corner(where, corner, error):
    """The corner a pending row names at its end, which must be one of the corner table's."""
    if corner not in corners.CORNERS:
        raise error(f"{where} names no corner of the table ({', '.join(corners.CORNERS)}) at its end")
    return corner


def listed_misses(path, corner="typ"):
    """(model, structure) of every fimra-miss row of a pending list that names a wire model at the corner."""
    listed = set()
    for where, parts, words in miss_rows(path, ModelError):
        if parts[0] in CHAIN_NAMESPACES or parts[0] not in wiremodel.MODELS and len(parts) == 1:
            continue
        if parts[0] not in wiremodel.MODELS:
            raise ModelError(f"{where}: '{parts[0]}' is no wire model ({', '.join(wiremodel.MODELS)})")
        if len(parts) != 3 or not parts[1] or len(words) < 2:
            raise ModelError(f"{where} is not {MISS_PREFIX}MODEL/STRUCTURE/CORNER with its error")
        if row_corner(where, parts[2], ModelError) == corner:
            listed.add(tuple(parts[:2]))
    return listed
