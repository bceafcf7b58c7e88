import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

from fimra import factors, spice, stage, wiremodel
from fimra.extract import NEIGHBOUR
from fimra.netlist import Network
from fimra.stage import EDGES, StageError, opposite

DECK = Path(__file__).resolve().parent.parent / "decks" / "chain.sp"

VARIANTS = ("full", "transfer", "driving")
SHAPING = 1
COMPARED = 5
TAILS = 2
STAGES = SHAPING + COMPARED + TAILS
COMPARED_STAGES = tuple(range(SHAPING, SHAPING + COMPARED))

# The half period is a count of the model's stage delay over the whole chain, and the largest step a fraction
# of its least stage delay. Every run is checked for settling and for points on each edge.
HALF_PERIOD_DELAYS = 4
STEPS_PER_DELAY = 40


def first_edge(index):
    """Edge at the output of stage index after the input pulse rises: the source cell's output falls, so the
    shaping stage's output rises."""
    return "rise" if index % 2 == 0 else "fall"


def stage_lines(cell, wires, source_load):
    lines = []
    for variant, wire in wires.items():
        lines += [f"* {variant}", f"x{variant}_source {variant}_in0 in vdd 0 {cell}",
                  f"c{variant}_source {variant}_in0 0 {source_load:.9e}"]
        for index in range(STAGES):
            driven = f"{variant}_in{index}"
            lines.append(f"x{variant}_cell{index} {variant}_out{index} {driven} vdd 0 {cell}")
            lines.append(f"x{variant}_wire{index} {variant}_out{index} {variant}_in{index + 1} 0 0 {wire}")
    return "\n".join(lines)


def measured_nodes():
    nodes = []
    for variant in VARIANTS:
        nodes += [f"v({variant}_in{index})" for index in range(SHAPING, STAGES)]
        nodes += [f"v({variant}_out{index})" for index in COMPARED_STAGES]
    return nodes


@dataclass(frozen=True)
class StageJob:
    """One cell on one wire at a corner, with the stage model's delay of each output edge, which sets the stop
    time and the step of a run."""
    cell: str
    length: float
    network: Network
    line: wiremodel.Line
    header: Path
    vdd: float
    thresholds: stage.Thresholds
    delays: dict


@dataclass(frozen=True)
class ChainJob(StageJob):
    source_load: float
    # the cell netlist the deck includes, the kit's unless given
    cells: Path | None = None


@dataclass(frozen=True)
class Timing:
    """One compared stage and edge: input to next input, and input to the driver's output, with their slews."""
    delay: float
    input_slew: float
    load_slew: float
    near_delay: float
    near_slew: float


def chain_deck(job, folder, half):
    name = job.network.name
    grounded = job.network.write_grounded(Path(folder) / f"{name}.grounded.spice", NEIGHBOUR)
    transfer = job.line.transfer.write(Path(folder) / f"{name}_transfer.spice", f"{name}_transfer", name)
    driving = job.line.driving.write(Path(folder) / f"{name}_driving.spice", f"{name}_driving", name)
    wires = {"full": name, "transfer": f"{name}_transfer", "driving": f"{name}_driving"}
    return DECK.read_text().format(
        cell=job.cell, structure=name, header=f".include {job.header}",
        cells=job.cells if job.cells is not None else stage.cells_netlist(),
        netlist=grounded.resolve(), transfer=transfer.resolve(), driving=driving.resolve(), vdd=f"{job.vdd:g}",
        pulse=" ".join(f"{value:.6e}" for value in stage.pulse(stage.RAMP, half, job.vdd)),
        stages=stage_lines(job.cell, wires, job.source_load),
        saves=spice.save_lines(["v(in)", *measured_nodes()]))


def chain_run(session, job):
    """Timing of every compared stage, edge and variant of one chain from one transient."""
    half = HALF_PERIOD_DELAYS * (STAGES + 1) * max(job.delays.values())
    step = min(job.delays.values()) / STEPS_PER_DELAY
    session.load(chain_deck(job, session.folder, half))
    stop = stage.RAMP + 2 * half
    session.run_tran(step, stop, max_step=step)
    nodes = measured_nodes()
    vectors = session.vectors(["time", *nodes])
    time, voltages = vectors["time"], {name: vectors[name] for name in nodes}

    def start(index, edge):
        return 0.0 if edge == first_edge(index) else stage.RAMP + half

    edges = []
    for variant in VARIANTS:
        for index in COMPARED_STAGES:
            for edge in EDGES:
                edges += [(f"v({variant}_in{index})", opposite(edge), start(index, edge)),
                          (f"v({variant}_in{index + 1})", edge, start(index, edge)),
                          (f"v({variant}_out{index})", edge, start(index, edge))]
    stage.check_waveform(time, voltages, job.vdd, (stage.RAMP + half, stop), edges, job.thresholds,
                         f"{job.cell} chain on {job.line.name}")

    found = {}
    thresholds = job.thresholds
    for variant in VARIANTS:
        for index in COMPARED_STAGES:
            driven, near = voltages[f"v({variant}_in{index})"], voltages[f"v({variant}_out{index})"]
            far = voltages[f"v({variant}_in{index + 1})"]
            for edge in EDGES:
                begin = start(index, edge)
                found[variant, index, edge] = Timing(
                    thresholds.delay(time, driven, far, edge, job.vdd, begin),
                    thresholds.slew(time, driven, opposite(edge), job.vdd, begin),
                    thresholds.slew(time, far, edge, job.vdd, begin),
                    thresholds.delay(time, driven, near, edge, job.vdd, begin),
                    thresholds.slew(time, near, edge, job.vdd, begin))
    return found


@dataclass(frozen=True)
class StageModel:
    """The stage model of one cell, edge and wire, with D2M of R_dr through the full RC netlist."""
    cell: str
    edge: str
    length: float
    structure: str
    resistance: float
    capacitance: float
    c_load: float
    bracket: stage.Bracket
    delay: float
    d2m: float


@dataclass(frozen=True)
class StageComparison(wiremodel.Judged):
    """One figure of one compared stage against the chain of full RC netlists."""
    cell: str
    edge: str
    length: float
    structure: str
    stage: int
    figure: str
    quantity: str
    value: float
    reference: float
    judged: bool = True

    def __post_init__(self):
        if self.judged and not math.isfinite(self.error_pct):
            raise StageError(f"{self.figure} of {self.cell} on {self.structure}, {self.edge}, stage {self.stage}: "
                             f"{self.quantity} {self.value!r} s against the chain's {self.reference!r} s gives no "
                             f"finite error, so it cannot be judged")


# the judged figures, with the rows that print them
MODEL_FIGURES = ("stage_model",)
PI_FIGURES = ("transfer_pi", "driving_pi")


def compare(model, timings):
    """Every figure of one cell, edge and structure against its compared stages."""
    rows = []

    def add(index, figure, quantity, value, reference, judged=True):
        rows.append(StageComparison(model.cell, model.edge, model.length, model.structure, index, figure,
                                    quantity, value, reference, judged))

    for index in COMPARED_STAGES:
        full = timings["full", index, model.edge]
        add(index, "stage_model", "stage delay", model.delay, full.delay)
        add(index, "d2m", "stage delay", model.d2m, full.delay, judged=False)
        add(index, "transfer_pi", "stage delay", timings["transfer", index, model.edge].delay, full.delay)
        driving = timings["driving", index, model.edge]
        add(index, "driving_pi", "near-end delay", driving.near_delay, full.near_delay)
        add(index, "driving_pi", "near-end slew", driving.near_slew, full.near_slew)
        add(index, "driving_pi", "stage delay", driving.delay, full.delay, judged=False)
    return rows


def stage_model(cell, edge, length, line, network, points, loads):
    pair, c_load = stage.stage_load(points, loads, line.capacitance)
    delay = stage.stage_delay(pair, line.resistance, line.capacitance, c_load)
    d2m = wiremodel.line_moments(network, pair.resistance, c_load).d2m
    return StageModel(cell, edge, length, line.name, line.resistance, line.capacitance, c_load, pair, delay, d2m)


@dataclass(frozen=True)
class CellCheck:
    """The driving cell on one grid load of the kit's table, against the table at the input slew it saw."""
    cell: str
    edge: str
    load: float
    input_slew: float
    delay: float
    table: float

    @property
    def error_pct(self):
        return 100 * (self.delay - self.table) / self.table


@dataclass(frozen=True)
class Result:
    drivers: list
    loads: dict
    load_checks: list
    models: list
    comparisons: list
    checks: list
    timings: dict
    notes: list
    jobs: list = ()


def pins(cell):
    """The one input and one output pin of an inverter in the Liberty."""
    inputs, outputs = cell.input_pins(), cell.output_pins()
    if len(inputs) != 1 or len(outputs) != 1:
        raise StageError(f"{cell.name} has {len(inputs)} inputs and {len(outputs)} outputs, not one of each")
    return inputs[0], outputs[0]


def check_load(cell):
    """The load of the cell check, on the grid of both delay tables."""
    pin, out = pins(cell)
    arc = cell.arc(out.name, pin.name)
    if list(arc.cell_rise.index_2) != list(arc.cell_fall.index_2):
        raise StageError(f"{cell.name}: cell_rise and cell_fall have different loads, so no load is on both grids")
    return float(arc.cell_rise.index_2[stage.CHECK_INDEX])


def cell_checks(cell, run):
    pin, out = pins(cell)
    arc = cell.arc(out.name, pin.name)
    tables = {"rise": arc.cell_rise, "fall": arc.cell_fall}
    checks = []
    for edge in EDGES:
        point = run.check[edge]
        checks.append(CellCheck(cell.name, edge, point.load, point.input_slew, point.delay,
                                tables[edge].at(point.input_slew, point.load)))
    return checks


def receiving_capacitance(cell):
    """The largest input capacitance that the Liberty gives the cell's input pin, the receiving cell's load."""
    pin, _ = pins(cell)
    values = [value for value in (pin.capacitance, pin.rise_capacitance, pin.fall_capacitance) if value is not None]
    if not values:
        raise StageError(f"{cell.name}: input pin {pin.name} has no capacitance in the Liberty")
    return max(values)


def check_inverter(cell):
    """Refuse a cell that is not an inverter, because the chain alternates edges from stage to stage."""
    pin, out = pins(cell)
    sense = cell.arc(out.name, pin.name).timing_sense
    if sense != "negative_unate":
        raise StageError(f"{cell.name} is not an inverter: its arc from {pin.name} to {out.name} is "
                         f"{sense or 'without a timing_sense'}, not negative_unate")


@dataclass(frozen=True)
class Drive:
    """A parallel-lines structure that a cell drives, or that is kept off because its load leaves the lumped loads
    of the driver runs, from the least of them to the max_capacitance of the output pin."""
    cell: str
    structure: str
    length: float
    light: float
    heavy: float
    least: float
    limit: float

    @property
    def under(self):
        return self.light < self.least

    @property
    def over(self):
        return self.heavy > self.limit

    @property
    def driven(self):
        return not self.under and not self.over


def output_limit(cell):
    limit = pins(cell)[1].max_capacitance
    if limit is None:
        raise StageError(f"{cell.name}: output pin has no max_capacitance in the Liberty")
    return limit


def drives(library, cells, structures, capacitance):
    """Each cell against each parallel-lines structure of the list, in list order, before the run.

    capacitance(structure) gives line A's whole capacitance C_w in F. The lightest load is taken as C_w alone and
    the heaviest as C_w with the largest input capacitance of the receiving cell's pin in the Liberty, which C_L
    stays under.
    """
    found = []
    for name in cells:
        cell = library.cells[name]
        limit, receiving = output_limit(cell), receiving_capacitance(cell)
        for structure in structures:
            if structure.kind == "parallel_lines":
                wire = capacitance(structure)
                found.append(Drive(name, structure.name, structure.length, wire, wire + receiving,
                                   stage.LEAST_LOAD, limit))
    return found


def drive_notes(found, cells, source):
    """A note for each cell with wires kept off, and for each cell left with none, source naming the loads used."""
    notes = []
    for name in cells:
        mine = [drive for drive in found if drive.cell == name]
        under = [drive for drive in mine if drive.under]
        over = [drive for drive in mine if drive.over]
        if under:
            loads = ", ".join(f"{drive.structure} ({drive.light * 1e15:.4g} fF)" for drive in under)
            notes.append(f"{name} has no chain on {loads}, whose load {source} is under the least lumped load of "
                         f"the driver runs, {under[0].least * 1e15:.4g} fF, where the stage model has no bracket")
        if over:
            loads = ", ".join(f"{drive.structure} ({drive.heavy * 1e15:.4g} fF)" for drive in over)
            notes.append(f"{name} has no chain on {loads}, whose load {source} passes its max_capacitance of "
                         f"{over[0].limit * 1e15:.4g} fF")
        if not any(drive.driven for drive in mine):
            notes.append(f"{name} drives no parallel lines of the list, so it has no chain")
    return notes


def with_extraction(found, wires, loads):
    """Each drive again with the stage model's own loads: the extracted C_w with C_L of the lightest lumped load
    for each edge, as stage.stage_load takes them."""
    checked = []
    for drive in found:
        first = [min(loads[drive.cell, edge])[1] for edge in EDGES]
        wire = wires[drive.structure]
        checked.append(dataclasses.replace(drive, light=wire + min(first), heavy=wire + max(first)))
    return checked


def lines_by_structure(structures, extractions):
    """Line A of each parallel-lines structure and its network, keyed by structure name."""
    found = {}
    for structure, extraction in zip(structures, extractions):
        if structure.kind != "parallel_lines":
            continue
        network = wiremodel.read_line(Path(extraction.rc_netlist).resolve())
        found[structure.name] = (wiremodel.line_models(network, structure.name), network)
    return found


@dataclass(frozen=True)
class Prepared:
    """The driver runs of every cell, and the stage models and chain jobs of every wire that a cell drives."""
    cells: list
    drivers: list
    loads: dict
    load_checks: list
    models: list
    jobs: list
    notes: list


def prepare(library, planned, structures, extractions, condition, runs, workers=None):
    """Driver runs of every cell of the plan, and the stage model and chain job of each wire that it drives.

    planned holds the drives chosen before the run. Each is checked again with the extracted C_w and the measured
    C_L, and one whose load now leaves the lumped loads gets no chain and a note.
    """
    thresholds = stage.Thresholds.of(library.header)
    names = list(dict.fromkeys(drive.cell for drive in planned))
    cells = [library.cells[name] for name in names]
    lines = lines_by_structure(structures, extractions)
    wanted = [drive for drive in planned if drive.driven]
    missing = sorted({drive.structure for drive in wanted if drive.structure not in lines})
    if missing:
        raise StageError(f"the chain drives {', '.join(missing)}, which the extracted parallel lines do not hold")

    jobs = [stage.DriverJob(cell.name, stage.lumped_loads(output_limit(cell)), check_load(cell),
                            condition.header, condition.vdd, thresholds) for cell in cells]
    drivers = spice.run_pool(stage.driver_run, jobs, workers, runs)
    loads = {(run.cell, edge): stage.receiving_loads(run.points[edge], run.received[edge])
             for run in drivers for edge in EDGES}
    load_checks = [stage.load_check(run.cell, edge, run.points[edge], loads[run.cell, edge], run.probe[edge],
                                    loads[run.cell, opposite(edge)]) for run in drivers for edge in EDGES]

    extracted = with_extraction(wanted, {name: line.capacitance for name, (line, _) in lines.items()}, loads)
    notes = drive_notes(extracted, [name for name in names if any(d.cell == name for d in wanted)],
                        "with C_w as extracted and C_L")

    runs_of = {run.cell: run for run in drivers}
    models, chain_jobs = [], []
    for drive in extracted:
        if not drive.driven:
            continue
        run = runs_of[drive.cell]
        line, network = lines[drive.structure]
        found = {edge: stage_model(drive.cell, edge, drive.length, line, network, run.points[edge],
                                   loads[drive.cell, edge]) for edge in EDGES}
        models += found.values()
        chain_jobs.append(ChainJob(drive.cell, drive.length, network, line, condition.header, condition.vdd,
                                   thresholds, {edge: model.delay for edge, model in found.items()},
                                   line.capacitance + max(run.pin_capacitance.values())))
    return Prepared(cells, drivers, loads, load_checks, models, chain_jobs, notes)


def measure(library, planned, structures, extractions, condition, runs, workers=None):
    """Driver runs of every cell of the plan, then one chain a cell and wire that it drives."""
    ready = prepare(library, planned, structures, extractions, condition, runs, workers)
    chains = spice.run_pool(chain_run, ready.jobs, workers, runs)

    timings = {(job.cell, job.line.name): found for job, found in zip(ready.jobs, chains)}
    comparisons = []
    for model in ready.models:
        comparisons += compare(model, timings[model.cell, model.structure])
    checks = [check for cell, run in zip(ready.cells, ready.drivers) for check in cell_checks(cell, run)]
    return Result(ready.drivers, ready.loads, ready.load_checks, ready.models, comparisons, checks, timings,
                  ready.notes, ready.jobs)


def load_check_misses(checks):
    """A line for each load check past its bound, which fails the run and the chain bench."""
    return [f"load check of {check.cell}, {check.edge}, on {check.load * 1e15:.4g} fF: the stage model reads "
            f"{check.error_pct:+.3f}% against the driving cell with its receiving cell "
            f"(limit {100 * stage.LOAD_CHECK_FRACTION:g}%)" for check in checks if not check.passed]


worst_of_each = factors.worst_of_each


def misses(comparisons):
    """Each judged figure, cell and structure over its bound, with its worst comparison."""
    worst = worst_of_each(comparisons, lambda comparison: (comparison.figure, comparison.cell, comparison.structure))
    return {key: comparison for key, comparison in worst.items() if comparison.bound_ratio > 1}


MISS_PREFIX = factors.MISS_PREFIX

# pending rows of the stage model and the pi playback: stage/CELL/STRUCTURE/CORNER and
# playback/MODEL/CELL/STRUCTURE/CORNER
MISS_NAMESPACES = ("stage", "playback")


def miss_key(comparison, corner):
    if comparison.figure in MODEL_FIGURES:
        return f"{MISS_PREFIX}stage/{comparison.cell}/{comparison.structure}/{corner}"
    return f"{MISS_PREFIX}playback/{comparison.figure}/{comparison.cell}/{comparison.structure}/{corner}"


def listed_misses(path, driven, corner):
    """(figure, cell, structure) of every stage and playback row of a pending list at the corner.

    driven holds the (cell, structure) pairs of the chain, and a row naming any other pair is refused.
    """
    listed = set()
    for where, parts, words in factors.miss_rows(path, StageError):
        if parts[0] not in MISS_NAMESPACES:
            continue
        if parts[0] == "stage":
            if len(parts) != 4:
                raise StageError(f"{where} is not {MISS_PREFIX}stage/CELL/STRUCTURE/CORNER")
            figure, cell, structure = "stage_model", parts[1], parts[2]
        else:
            if len(parts) != 5 or parts[1] not in PI_FIGURES:
                raise StageError(f"{where} is not {MISS_PREFIX}playback/MODEL/CELL/STRUCTURE/CORNER with MODEL one "
                                 f"of {', '.join(PI_FIGURES)}")
            figure, cell, structure = parts[1:4]
        if factors.row_corner(where, parts[-1], StageError) != corner:
            continue
        if (cell, structure) not in driven:
            raise StageError(f"{where}: {cell} drives no {structure} in this chain")
        if len(words) < 2:
            raise StageError(f"{where} gives no measured error")
        listed.add((figure, cell, structure))
    return listed
