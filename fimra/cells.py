import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

from fimra import chain, kit, spice, stage
from fimra.extract import LOAD_SCRIPT, ExtractionError, _tcl_word, default_magicrc, run_batch
from fimra.netlist import parse_value
from fimra.stage import EDGES, opposite

GDS_FILE = ("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
CHARGE_DECK = stage.DECKS / "cell_charge.sp"

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
INPUT = "A"

# swing of each pin of an inverter over a full swing of its input, as a fraction of that swing
SWINGS = {"a": 1.0, "y": -1.0, "vdd": 0.0, "vss": 0.0}

# Magic prints widths and lengths to the layout grid, the kit's netlist to 10 pm
SIZE_TOLERANCE = 1e-4

MAGIC_SCRIPT = LOAD_SCRIPT + """\
extract style ngspice()
extract path .
extract all
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {name}.magic.spice
puts "fimra: magic done"
quit -noprompt
"""

NO_CELL_MARKER = "fimra: no cell"


def gds_path():
    found = kit.path(*GDS_FILE)
    if not found.is_file():
        raise kit.KitError(f"the kit has no {found}")
    return found


@dataclass(frozen=True)
class Device:
    """One MOS instance, with its width and fingers over every finger and multiple."""
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    fingers: int
    tokens: tuple

    @property
    def key(self):
        return self.model, self.gate, frozenset((self.drain, self.source)), self.bulk


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    value: float
    tokens: tuple


@dataclass(frozen=True)
class CellNetlist:
    path: Path
    name: str
    ports: tuple
    devices: tuple
    capacitors: tuple

    def capacitors_on(self, node):
        node = node.lower()
        return [capacitor for capacitor in self.capacitors if node in (capacitor.first, capacitor.second)]


def _statements(path):
    try:
        lines = Path(path).read_text(encoding="latin-1").splitlines()
    except OSError as error:
        raise ExtractionError(f"{path}: {error.strerror}") from None
    statements = []
    for number, text in enumerate(lines, start=1):
        text = text.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not statements:
                raise ExtractionError(f"{path}:{number}: continuation line with nothing to continue")
            statements[-1][1].extend(text[1:].split())
            continue
        statements.append((number, text.split()))
    return statements


def read_cell(path, name):
    """The subcircuit name of a SPICE file, with its ports as written and its MOS devices and capacitors, their node
    names in lower case."""
    path = Path(path)
    body, ports, start, inside = [], None, None, False
    for number, tokens in _statements(path):
        card = tokens[0].lower()
        if card == ".subckt":
            if inside:
                raise ExtractionError(f"{path}:{start}: .subckt {name} has no .ends")
            if len(tokens) > 1 and tokens[1].lower() == name.lower():
                if start is not None:
                    raise ExtractionError(f"{path}:{number}: a second .subckt {name}")
                ports, start, inside = tuple(tokens[2:]), number, True
        elif card == ".ends":
            inside = False
        elif inside:
            body.append((number, tokens))
    if start is None:
        raise ExtractionError(f"{path}: no .subckt {name}")
    if inside:
        raise ExtractionError(f"{path}:{start}: .subckt {name} has no .ends")

    devices, capacitors = [], []
    for number, tokens in body:
        try:
            card = tokens[0][0].lower()
            if card == "x":
                devices.append(_device(tokens))
            elif card == "c":
                capacitors.append(_capacitor(tokens))
            else:
                raise ValueError(f"unknown element '{tokens[0]}'")
        except ValueError as error:
            raise ExtractionError(f"{path}:{number}: {error}") from None
    return CellNetlist(path, name, ports, tuple(devices), tuple(capacitors))


def _device(tokens):
    nodes = [token for token in tokens[1:] if "=" not in token]
    if len(nodes) != 5 or nodes[4].lower() not in MOS_MODELS:
        raise ValueError(f"'{' '.join(tokens)}' is not 'NAME D G S B MODEL' with MODEL one of {', '.join(MOS_MODELS)}")
    values = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise ValueError(f"{tokens[0]} has no {key}")
    width, length = parse_value(values["w"]), parse_value(values["l"])
    fingers, multiple = (parse_value(values.get(key, "1")) for key in ("ng", "m"))
    for key, value in (("w", width), ("l", length), ("ng", fingers), ("m", multiple)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{tokens[0]}: {key} is {value!r}, not positive")
    if fingers != round(fingers) or multiple != round(multiple):
        raise ValueError(f"{tokens[0]}: ng={fingers:g} and m={multiple:g} must be whole")
    drain, gate, source, bulk = (node.lower() for node in nodes[:4])
    return Device(tokens[0], nodes[4].lower(), drain, gate, source, bulk, width * multiple, length,
                  round(fingers * multiple), tuple(tokens))


def _capacitor(tokens):
    if len(tokens) != 4:
        raise ValueError(f"'{' '.join(tokens)}' is not 'NAME NODE NODE VALUE'")
    value = parse_value(tokens[3], "c")
    if not (math.isfinite(value) and value >= 0):
        raise ValueError(f"{tokens[0]} is {tokens[3]}, not a capacitance")
    return Capacitor(tokens[0], tokens[1].lower(), tokens[2].lower(), value, tuple(tokens))


def reference_cell(name):
    return read_cell(stage.cells_netlist(), name)


def _describe(key):
    model, gate, ends, bulk = key
    return f"{model} with gate {gate}, drain and source {' and '.join(sorted(ends))}, bulk {bulk}"


def _near(value, reference):
    return abs(value - reference) <= SIZE_TOLERANCE * abs(reference)


def cell_failures(extracted, reference, pin=INPUT):
    """What the extracted cell lacks against the kit's netlist: ports, devices by connection with their fingers,
    total width and length, and any capacitance on the input."""
    if not extracted.devices:
        return [f"{extracted.path}: {extracted.name} holds no devices, so the extraction is empty"]
    found = []
    if {port.lower() for port in extracted.ports} != {port.lower() for port in reference.ports}:
        found.append(f"ports {' '.join(extracted.ports)} against the kit's {' '.join(reference.ports)}")

    groups, kit_groups = {}, {}
    for device in extracted.devices:
        groups.setdefault(device.key, []).append(device)
    for device in reference.devices:
        kit_groups.setdefault(device.key, []).append(device)

    for key, kit_devices in kit_groups.items():
        label = _describe(key)
        fingers = sum(device.fingers for device in kit_devices)
        width = sum(device.width for device in kit_devices)
        mine = groups.get(key, [])
        if not mine:
            found.append(f"no {label}, where the kit's netlist has {fingers} fingers")
            continue
        count = sum(device.fingers for device in mine)
        total = sum(device.width for device in mine)
        if count != fingers:
            found.append(f"{label}: {count} fingers against the kit's {fingers}")
        if not _near(total, width):
            found.append(f"{label}: total width {total * 1e6:.4f} um against the kit's {width * 1e6:.4f} um")
        lengths = {device.length for device in kit_devices}
        for device in mine:
            if not any(_near(device.length, length) for length in lengths):
                found.append(f"{label}: {device.name} is {device.length * 1e6:.4f} um long against the kit's "
                             f"{', '.join(f'{length * 1e6:.4f}' for length in sorted(lengths))} um")
    for key in groups.keys() - kit_groups.keys():
        found.append(f"{_describe(key)} ({', '.join(device.name for device in groups[key])}) is not in the "
                     f"kit's netlist")

    if not extracted.capacitors_on(pin):
        found.append(f"no parasitic capacitance on {pin}")
    return found


@dataclass(frozen=True)
class ExtractedCell:
    name: str
    path: Path
    bare: Path
    netlist: CellNetlist
    reference: CellNetlist


def run_magic(name, folder, gds=None, magicrc=None, magic="magic"):
    """Magic's SPICE netlist of one cell of a GDS library, extracted with the kit's tech."""
    gds = Path(gds if gds is not None else gds_path()).resolve()
    magicrc = Path(magicrc if magicrc is not None else default_magicrc()).resolve()
    folder = Path(folder)
    if not gds.is_file():
        raise ExtractionError(f"{gds}: GDS not found")
    if not magicrc.is_file():
        raise ExtractionError(f"{magicrc}: magicrc not found")

    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{name}.magic.spice"
    for stale in (output, folder / f"{name}.ext", folder / "magic.log"):
        stale.unlink(missing_ok=True)
    def refuse(log):
        if f"{NO_CELL_MARKER} {name} " in log:
            raise ExtractionError(f"{gds} has no cell {name}")

    log_path = run_batch(magic, magicrc, folder, MAGIC_SCRIPT.format(gds=_tcl_word(gds), name=_tcl_word(name)),
                         f"{name} of {gds}", refuse)
    if not output.is_file():
        raise ExtractionError(f"magic wrote no {output.name} in {folder} (see {log_path})")
    return output


def write_cell(cell, ports, path, drop=None):
    """The cell as a subcircuit with the given port order, without the capacitors on node drop if named."""
    dropped = cell.capacitors_on(drop) if drop is not None else []
    kept = [capacitor for capacitor in cell.capacitors if capacitor not in dropped]
    title = f"* {cell.name} extracted by Magic from the kit's layout (fimra/cells.py)"
    if drop is not None:
        title += f", without its {len(dropped)} capacitors on {drop}"
    lines = [title, f".subckt {cell.name} {' '.join(ports)}"]
    lines += [" ".join(device.tokens) for device in cell.devices]
    lines += [" ".join(capacitor.tokens) for capacitor in kept]
    lines.append(".ends")
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def extract_cell(name, folder, gds=None, magicrc=None, magic="magic"):
    """Extract one cell of the kit's layouts, check it against the kit's netlist, and write it with the kit's port
    order, once whole and once without the capacitors on its input."""
    folder = Path(folder) / name
    raw = run_magic(name, folder, gds, magicrc, magic)
    reference = reference_cell(name)
    netlist = read_cell(raw, name)
    failures = cell_failures(netlist, reference)
    if failures:
        raise ExtractionError(f"{raw}: {name} refused against {reference.path}\n  " + "\n  ".join(failures))

    path = write_cell(netlist, reference.ports, folder / f"{name}.spice")
    bare = write_cell(netlist, reference.ports, folder / f"{name}.bare.spice", drop=INPUT)
    return ExtractedCell(name, path.resolve(), bare.resolve(), read_cell(path, name), reference)


def coupling_charge(cell, pin=INPUT, swings=SWINGS):
    """Charge that the capacitors on pin take over a full swing of pin, over that swing, in F.

    Each capacitor counts with the swing across it, so one to a node that swings the other way counts twice.
    Over a full swing every node settles, so this holds whatever the edges' timing.
    """
    total, pin = 0.0, pin.lower()
    for capacitor in cell.capacitors_on(pin):
        other = capacitor.second if capacitor.first == pin else capacitor.first
        if other not in swings:
            raise ExtractionError(f"{cell.path}: {capacitor.name} joins {pin} to {other}, whose swing is not known")
        total += capacitor.value * (1 - swings[other])
    return total


@dataclass(frozen=True)
class ChargeJob:
    cell: str
    netlist: Path
    header: Path
    vdd: float


def charge_deck(job, half):
    return CHARGE_DECK.read_text().format(
        cell=job.cell, cells=job.netlist, header=f".include {job.header}", vdd=f"{job.vdd:g}",
        pulse=" ".join(f"{value:.6e}" for value in stage.pulse(stage.RAMP, half, job.vdd)))


def charge_run(session, job):
    """Input capacitance of a lone cell over a full swing of its input, keyed by the input's edge, read as in the
    driver runs of the stage model."""
    half = stage.FIRST_HALF_PERIOD_RAMPS * stage.RAMP
    step = stage.RAMP / stage.STEPS_PER_SLEW
    stop = stage.RAMP + 2 * half
    session.load(charge_deck(job, half))
    session.run_tran(step, stop, max_step=step)
    vectors = session.vectors(["time", "v(pin)", "v(pin_out)", "i(vpin)"])
    time = vectors["time"]
    voltages = {name: vectors[name] for name in ("v(pin)", "v(pin_out)")}
    stage.check_waveform(time, voltages, job.vdd, (stage.RAMP + half, stop), [], None,
                         f"lone {job.cell} of {job.netlist}")
    full, _ = stage.pin_charges(time, vectors["i(vpin)"], voltages["v(pin)"], stage.RAMP + half, job.vdd, job.cell)
    return full


@dataclass(frozen=True)
class InputCharge:
    """Full-swing input charge of one cell and input edge over the supply: the kit's netlist, the extracted cell,
    the extracted cell without its capacitors on the input, and the sum of those capacitors, each weighted by the
    swing across it."""
    cell: str
    edge: str
    kit: float
    extracted: float
    bare: float
    hand: float

    @property
    def difference(self):
        return self.extracted - self.kit

    @property
    def traced(self):
        return self.extracted - self.bare

    @property
    def share(self):
        return traced_share(self.traced, self.difference, self.cell)

    @property
    def hand_share(self):
        return traced_share(self.hand, self.difference, self.cell)


def traced_share(traced, difference, cell=""):
    if not (math.isfinite(traced) and math.isfinite(difference)) or difference == 0:
        raise ExtractionError(f"{cell}: a traced {traced!r} F of a difference of {difference!r} F gives no share")
    return traced / difference


def input_charges(cells, condition, runs, workers=None):
    """InputCharge of each extracted cell and input edge, from three lone-cell runs a cell."""
    jobs = []
    for cell in cells:
        jobs += [ChargeJob(cell.name, netlist, condition.header, condition.vdd)
                 for netlist in (stage.cells_netlist().resolve(), cell.path, cell.bare)]
    found = spice.run_pool(charge_run, jobs, workers, runs)
    charges = []
    for number, cell in enumerate(cells):
        kit_run, extracted, bare = found[3 * number:3 * number + 3]
        hand = coupling_charge(cell.netlist)
        charges += [InputCharge(cell.name, edge, kit_run[edge], extracted[edge], bare[edge], hand)
                    for edge in EDGES]
    return charges


@dataclass(frozen=True)
class CellChainJob:
    chain: chain.ChainJob
    netlist: Path


def cell_chain_run(session, job):
    """Timing of the full RC variant of the chain with the cells of job.netlist, keyed as chain.chain_run keys it."""
    found = chain.chain_run(session, dataclasses.replace(job.chain, cells=job.netlist))
    return {key: timing for key, timing in found.items() if key[0] == "full"}


def chain_delays(timings, variant="full"):
    """Delay over the compared stages of one variant, keyed by the edge at the first compared input."""
    found = {}
    for edge in EDGES:
        total = 0.0
        for index in chain.COMPARED_STAGES:
            output = opposite(edge) if (index - chain.SHAPING) % 2 == 0 else edge
            key = (variant, index, output)
            if key not in timings:
                raise ExtractionError(f"the chain has no {output} at the output of stage {index} ({variant})")
            total += timings[key].delay
        found[edge] = total
    return found


@dataclass(frozen=True)
class ChainDifference:
    """The chain of extracted cells against the chain of the kit's netlists, for one input edge."""
    cell: str
    structure: str
    edge: str
    netlist: float
    extracted: float

    @property
    def error_pct(self):
        return 100 * (self.extracted - self.netlist) / self.netlist


def chain_differences(cell, structure, netlist_timings, extracted_timings):
    netlist, extracted = chain_delays(netlist_timings), chain_delays(extracted_timings)
    return [ChainDifference(cell, structure, edge, netlist[edge], extracted[edge]) for edge in EDGES]
