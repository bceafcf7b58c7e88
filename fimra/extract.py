import math
import shlex
import subprocess
from dataclasses import dataclass
from pathlib import Path

from fimra import FimraError, kit, wirecorners
from fimra.layout import COMB_FINGERS
from fimra.netlist import GROUND, NetlistError, read_netlist


class ExtractionError(FimraError):
    pass


def default_magicrc():
    return kit.path("libs.tech", "magic", "ihp-sg13g2.magicrc")


CAPACITANCE_LIMIT = 0.01
RESISTANCE_LIMIT = 0.10
DISTRIBUTED_LIMIT = 0.01

# distributed open-ended line, far end: first moment and 50% step delay over R_w C
FIRST_MOMENT_FACTOR = 0.5
DELAY_FACTOR = 0.377

SECTIONS = 20

# sections of each comb finger; symmetric sections give the exact first moment at any count
COMB_SECTIONS = 10

NEAR, FAR, NEIGHBOUR, SUBSTRATE = "A", "A_far", "B", "sub"


@dataclass(frozen=True)
class RCFigures:
    capacitance: float
    capacitance_reference: float
    resistance: float
    resistance_target: float
    first_moment: float
    delay: float

    @property
    def capacitance_ratio(self):
        return self.capacitance / self.capacitance_reference

    @property
    def resistance_ratio(self):
        return self.resistance / self.resistance_target

    # what the first moment is judged against, and whether the 50% delay is judged
    first_moment_basis = "R_w C / 2"
    delay_judged = True

    @property
    def first_moment_reference(self):
        return FIRST_MOMENT_FACTOR * self.resistance * self.capacitance

    @property
    def first_moment_ratio(self):
        return self.first_moment / self.first_moment_reference

    @property
    def delay_ratio(self):
        return self.delay / (DELAY_FACTOR * self.resistance * self.capacitance)

    def own_failures(self):
        return []

    def failures(self):
        found = []
        if abs(self.capacitance_ratio - 1) > CAPACITANCE_LIMIT:
            found.append(
                f"net {NEAR} capacitance {self.capacitance * 1e15:.4f} fF is "
                f"{self.capacitance_ratio:.4f} of the C-only {self.capacitance_reference * 1e15:.4f} fF "
                f"(limit 1 +/- {CAPACITANCE_LIMIT})")
        if abs(self.resistance_ratio - 1) > RESISTANCE_LIMIT:
            found.append(
                f"end-to-end resistance {self.resistance:.4f} ohm is {self.resistance_ratio:.4f} "
                f"of the target {self.resistance_target:.4f} ohm (limit 1 +/- {RESISTANCE_LIMIT})")
        found += self.own_failures()
        if abs(self.first_moment_ratio - 1) > DISTRIBUTED_LIMIT:
            found.append(
                f"far-end first moment {self.first_moment * 1e12:.6f} ps is {self.first_moment_ratio:.4f} "
                f"of {self.first_moment_basis} {self.first_moment_reference * 1e12:.6f} ps "
                f"(limit 1 +/- {DISTRIBUTED_LIMIT})")
        if self.delay_judged and abs(self.delay_ratio - 1) > DISTRIBUTED_LIMIT:
            found.append(
                f"far-end 50% delay {self.delay * 1e12:.6f} ps is {self.delay_ratio:.4f} "
                f"of {DELAY_FACTOR} R_w C (limit 1 +/- {DISTRIBUTED_LIMIT})")
        return found


@dataclass(frozen=True)
class CombFigures(RCFigures):
    coupling: float
    coupling_reference: float
    first_moment_estimate: float

    first_moment_basis = "the tree's hand Elmore estimate"

    # a tree has no closed-form 50% delay, so the comb's is reported and not judged
    delay_judged = False

    @property
    def coupling_ratio(self):
        return self.coupling / self.coupling_reference

    @property
    def first_moment_reference(self):
        return self.first_moment_estimate

    @property
    def delay_ratio(self):
        return math.nan

    def own_failures(self):
        if abs(self.coupling_ratio - 1) > CAPACITANCE_LIMIT:
            return [f"{NEAR} to {NEIGHBOUR} coupling {self.coupling * 1e15:.4f} fF is {self.coupling_ratio:.4f} "
                    f"of the C-only {self.coupling_reference * 1e15:.4f} fF (limit 1 +/- {CAPACITANCE_LIMIT})"]
        return []


@dataclass(frozen=True)
class Capacitances:
    substrate: float
    coupling: float
    neighbour_substrate: float
    total: float


@dataclass(frozen=True)
class Extraction:
    name: str
    rc_netlist: Path
    c_netlist: Path
    capacitance_substrate: float
    capacitance_coupling: float
    capacitance_neighbour_substrate: float
    resistance: float
    resistance_neighbour: float
    resistance_drawn: float
    sections: int
    figures: RCFigures


def resistance_target(length, width, layer="Metal2", corner=wirecorners.TYPICAL):
    """RSMET2 of the corner over the printed width, at the corner's temperature, for a path length um long."""
    return _ohm_a_square(width, layer, corner) * length / width


def _ohm_a_square(width, layer, corner):
    """Ohm a drawn square of the layer at the wire corner."""
    if layer != wirecorners.LAYER:
        raise ExtractionError(f"no sheet resistance or width delta is known for layer '{layer}'")
    try:
        return corner.resistance_per_square(width)
    except wirecorners.WireCornerError as error:
        raise ExtractionError(str(error)) from None


def measure_rc(rc_path, c_path, length, width, layer="Metal2", corner=wirecorners.TYPICAL):
    try:
        rc = read_netlist(rc_path)
        reference = read_netlist(c_path)
        capacitance = rc.net_capacitance(NEAR)
        capacitance_reference = reference.net_capacitance(NEAR)
        resistance = rc.resistance(NEAR, FAR)
        first_moment = rc.elmore_delay(NEAR, FAR)
        delay = rc.step_delay(NEAR, FAR, 0.5)
    except NetlistError as error:
        raise ExtractionError(str(error)) from error
    if capacitance_reference <= 0:
        raise ExtractionError(f"{c_path}: net {NEAR} has no capacitance")
    return RCFigures(
        capacitance=capacitance,
        capacitance_reference=capacitance_reference,
        resistance=resistance,
        resistance_target=resistance_target(length, width, layer, corner),
        first_moment=first_moment,
        delay=delay,
    )


def check_rc(rc_path, c_path, length, width, layer="Metal2", corner=wirecorners.TYPICAL):
    return _refuse_failed(rc_path, measure_rc(rc_path, c_path, length, width, layer, corner))


def _refuse_failed(rc_path, figures):
    failures = figures.failures()
    if failures:
        raise ExtractionError(f"{rc_path}: refused\n  " + "\n  ".join(failures))
    return figures


def comb_path_length(width, space, length):
    """Centre line from port A up spine A to its last finger and out to that finger's tip, in um."""
    return (COMB_FINGERS - 2) * (width + space) + length + width / 2


def comb_first_moment(resistance, substrate, coupling, width, space, length):
    """Hand Elmore delay at A_far of comb A, from R_w and net A's capacitance to the substrate and to B.

    Resistance and substrate capacitance are spread evenly along the centre lines, and the
    coupling evenly over the finger sides that face a finger of B (one on the bottom finger,
    two on the others).
    """
    count = COMB_FINGERS // 2
    spine, finger = 2 * (width + space), length + width / 2
    per_um = resistance / ((count - 1) * spine + finger)
    ground = substrate / ((count - 1) * spine + count * finger)
    side = coupling / (2 * count - 1)
    loads = [ground * finger + side * (1 if index == 0 else 2) for index in range(count)]

    moment = per_um * finger * loads[-1] / 2
    for index in range(1, count):
        beyond = sum(loads[index:]) + (count - 1 - index) * ground * spine
        moment += per_um * spine * (ground * spine / 2 + beyond)
    return moment


def measure_comb(rc_path, c_path, length, width, space, layer="Metal2", corner=wirecorners.TYPICAL):
    try:
        rc = read_netlist(rc_path)
        reference = read_netlist(c_path)
        capacitance = rc.net_capacitance(NEAR)
        coupling = rc.capacitance_between(NEAR, NEIGHBOUR)
        substrate = rc.capacitance_between(NEAR, GROUND)
        capacitance_reference = reference.net_capacitance(NEAR)
        coupling_reference = reference.capacitance_between(NEAR, NEIGHBOUR)
        resistance = rc.resistance(NEAR, FAR)
        first_moment = rc.elmore_delay(NEAR, FAR)
        delay = rc.step_delay(NEAR, FAR, 0.5)
    except NetlistError as error:
        raise ExtractionError(str(error)) from error
    if capacitance_reference <= 0 or coupling_reference <= 0:
        raise ExtractionError(f"{c_path}: net {NEAR} has no capacitance, or none to {NEIGHBOUR}")
    return CombFigures(
        capacitance=capacitance,
        capacitance_reference=capacitance_reference,
        resistance=resistance,
        resistance_target=resistance_target(comb_path_length(width, space, length), width, layer, corner),
        first_moment=first_moment,
        delay=delay,
        coupling=coupling,
        coupling_reference=coupling_reference,
        first_moment_estimate=comb_first_moment(resistance, substrate, coupling, width, space, length),
    )


def check_comb(rc_path, c_path, length, width, space, layer="Metal2", corner=wirecorners.TYPICAL):
    return _refuse_failed(rc_path, measure_comb(rc_path, c_path, length, width, space, layer, corner))


def write_ladder(path, name, resistance, capacitance_substrate, capacitance_coupling,
                 resistance_neighbour, capacitance_neighbour_substrate, sections=SECTIONS):
    _refuse_missing(name, sections, resistance, resistance_neighbour, capacitance_substrate, capacitance_coupling,
                    capacitance_neighbour_substrate)

    def node(line, k):
        if k == 0:
            return line
        return f"{line}_far" if k == sections else f"{line}_{k}"

    def end_weight(k):
        return 0.5 if k in (0, sections) else 1.0

    lines = [
        f"* {name}: lines A and B, {sections} symmetric pi sections each",
        f".subckt {name} {NEAR} {FAR} {NEIGHBOUR} {SUBSTRATE}",
    ]
    for line, total in (("A", resistance), ("B", resistance_neighbour)):
        for k in range(1, sections + 1):
            lines.append(f"R{line}{k} {node(line, k - 1)} {node(line, k)} {total / sections:.9e}")
    for line, total in (("A", capacitance_substrate), ("B", capacitance_neighbour_substrate)):
        for k in range(sections + 1):
            lines.append(f"C{line}{k} {node(line, k)} {SUBSTRATE} {end_weight(k) * total / sections:.9e}")
    for k in range(sections + 1):
        lines.append(f"CAB{k} {node('A', k)} {node('B', k)} {end_weight(k) * capacitance_coupling / sections:.9e}")
    lines.append(".ends")

    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def _refuse_missing(name, sections, *values):
    if sections < 1:
        raise ExtractionError(f"{name}: {sections} sections")
    labels = ("R of A", "R of B", "C of A to sub", "C of A to B", "C of B to sub")
    for label, value in zip(labels, values, strict=True):
        if not (math.isfinite(value) and value > 0):
            raise ExtractionError(f"{name}: {label} is {value!r}")


def write_comb(path, name, width, space, length, resistance, resistance_neighbour, capacitances,
               sections=COMB_SECTIONS):
    """RC netlist of a comb pair: each comb a spine of single pi sections between its finger
    junctions and a ladder of symmetric pi sections a finger.

    The resistance of each comb is its whole net's (all fingers and the spine end to end), shared
    over the tree by centre-line length. The substrate capacitance is spread the same way and the
    coupling evenly over the facing finger sides.
    """
    _refuse_missing(name, sections, resistance, resistance_neighbour, capacitances.substrate, capacitances.coupling,
                    capacitances.neighbour_substrate)

    count = COMB_FINGERS // 2
    spine, finger = 2 * (width + space), length + width / 2
    tree = (count - 1) * spine + count * finger

    def node(comb, index, k):
        # k = 0 is the finger's junction on the spine and k = sections its tip
        if k == 0:
            return comb if index == 0 else f"{comb}_s{index}"
        if k == sections and index == count - 1:
            return f"{comb}_far"
        return f"{comb}_f{index}_{k}"

    def end_weight(k):
        return 0.5 if k in (0, sections) else 1.0

    resistors, grounded, coupled = [], {}, {}
    for comb, total, substrate in ((NEAR, resistance, capacitances.substrate),
                                   (NEIGHBOUR, resistance_neighbour, capacitances.neighbour_substrate)):
        for index in range(1, count):
            first, second = node(comb, index - 1, 0), node(comb, index, 0)
            resistors.append((f"R{comb}S{index}", first, second, total * spine / tree))
            for end in (first, second):
                grounded[end] = grounded.get(end, 0.0) + substrate * spine / tree / 2
        for index in range(count):
            for k in range(1, sections + 1):
                resistors.append((f"R{comb}F{index}_{k}", node(comb, index, k - 1), node(comb, index, k),
                                  total * finger / tree / sections))
            for k in range(sections + 1):
                end = node(comb, index, k)
                grounded[end] = grounded.get(end, 0.0) + end_weight(k) * substrate * finger / tree / sections

    # A's finger i lies between B's fingers i - 1 and i; a node of A faces the node of B that
    # sits as far from B's spine as the A node sits from A's tip
    side = capacitances.coupling / (2 * count - 1)
    for index in range(count):
        for facing in (index - 1, index):
            if facing < 0:
                continue
            for k in range(sections + 1):
                pair = (node(NEAR, index, k), node(NEIGHBOUR, facing, sections - k))
                coupled[pair] = coupled.get(pair, 0.0) + end_weight(k) * side / sections

    lines = [
        f"* {name}: combs A and B, {COMB_FINGERS // 2} fingers each of {sections} symmetric pi sections",
        f".subckt {name} {NEAR} {FAR} {NEIGHBOUR} {SUBSTRATE}",
    ]
    lines += [f"{label} {first} {second} {value:.9e}" for label, first, second, value in resistors]
    lines += [f"CG{number} {end} {SUBSTRATE} {value:.9e}" for number, (end, value) in enumerate(grounded.items())]
    lines += [f"CC{number} {first} {second} {value:.9e}"
              for number, ((first, second), value) in enumerate(coupled.items())]
    lines.append(".ends")

    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


# loads one cell of a GDS file, and quits with a message where the file has none of that name
LOAD_SCRIPT = """\
gds read {gds}
if {{[lsearch -exact [cellname list allcells] {name}] < 0}} {{
    puts "fimra: no cell {name} in {gds}"
    quit -noprompt
}}
load {name}
select top cell
"""

MAGIC_SCRIPT = LOAD_SCRIPT + """\
extract path .
extract do resistance
extract all
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice extresist off
ext2spice cthresh 0
ext2spice -o {name}.c.spice
puts "fimra: magic done"
quit -noprompt
"""

DONE_MARKER = "fimra: magic done"


def run_magic(gds_path, run_folder, magicrc=None, magic="magic"):
    gds_path = Path(gds_path).resolve()
    run_folder = Path(run_folder)
    magicrc = (Path(magicrc) if magicrc is not None else default_magicrc()).resolve()
    if not gds_path.is_file():
        raise ExtractionError(f"{gds_path}: GDS not found")
    if not magicrc.is_file():
        raise ExtractionError(f"{magicrc}: magicrc not found")

    name = gds_path.stem
    run_folder.mkdir(parents=True, exist_ok=True)
    for stale in (f"{name}.ext", f"{name}.res.ext", f"{name}.c.spice", f"{name}.rc.spice", "magic.log"):
        (run_folder / stale).unlink(missing_ok=True)
    log_path = run_batch(magic, magicrc, run_folder, MAGIC_SCRIPT.format(gds=_tcl_word(gds_path), name=_tcl_word(name)),
                         str(gds_path))
    for output in (f"{name}.ext", f"{name}.c.spice"):
        if not (run_folder / output).is_file():
            raise ExtractionError(f"magic wrote no {output} in {run_folder} (see {log_path})")
    return run_folder / f"{name}.ext", run_folder / f"{name}.c.spice"


def run_batch(magic, magicrc, folder, text, what, refuse=None):
    """Run Magic in batch mode on the script text in folder, and return its log's path.

    refuse(log) may raise on the log first, and then a non-zero exit or a script that did not reach its end
    raises.
    """
    script = Path(folder) / "extract.tcl"
    script.write_text(text)
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc), script.name]
    log_path = Path(folder) / "magic.log"
    try:
        with log_path.open("w") as log:
            result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=log,
                                    stderr=subprocess.STDOUT)
    except OSError as error:
        raise ExtractionError(f"cannot run {shlex.join(command)}: {error}") from error

    log = log_path.read_text(errors="replace")
    if refuse is not None:
        refuse(log)
    if result.returncode != 0:
        raise ExtractionError(f"magic exited with {result.returncode} on {what} "
                              f"(negative is a signal; see {log_path})\n{_tail(log)}")
    if DONE_MARKER not in log:
        raise ExtractionError(f"magic stopped before the end of {script} (see {log_path})\n{_tail(log)}")
    return log_path


def read_ext_resistance(ext_path):
    """Lumped resistance of every named node of a Magic .ext file, in ohms.

    Magic prints each node's resistance rounded to its resistance unit, so it
    is recomputed here from the node's area and perimeter with Magic's own
    rectangle formula, then held to the printed value.
    """
    ext_path = Path(ext_path)
    resistance_scale, classes, nodes = None, None, {}
    for number, text in enumerate(ext_path.read_text().splitlines(), start=1):
        fields = _ext_fields(text)
        if not fields:
            continue
        try:
            if fields[0] == "scale":
                resistance_scale = float(fields[1])
            elif fields[0] == "resistclasses":
                classes = [float(value) for value in fields[1:]]
            elif fields[0] == "node":
                if resistance_scale is None or classes is None:
                    raise ValueError("node before scale and resistclasses")
                pairs = [float(value) for value in fields[7:]]
                if len(pairs) != 2 * len(classes):
                    raise ValueError(f"{len(pairs)} area and perimeter fields for {len(classes)} classes")
                printed = float(fields[2]) * resistance_scale / 1000.0
                computed = 0.0
                for sheet, area, perimeter in zip(classes, pairs[0::2], pairs[1::2]):
                    if area > 0 and perimeter > 0:
                        root = math.sqrt(max(perimeter * perimeter - 16.0 * area, 0.0))
                        computed += (perimeter + root) / (perimeter - root) * sheet / 1000.0
                if abs(computed - printed) > resistance_scale / 1000.0:
                    raise ValueError(f"node {fields[1]}: {computed:.4f} ohm from its geometry, "
                                     f"{printed:g} ohm printed")
                nodes[fields[1]] = computed
        except (ValueError, IndexError) as error:
            raise ExtractionError(f"{ext_path}:{number}: {error}") from error
    return nodes


def read_capacitances(c_path):
    """Line A to substrate, A to B, B to substrate and A's total from a C-only netlist, in F."""
    try:
        reference = read_netlist(c_path)
        found = Capacitances(
            substrate=reference.capacitance_between(NEAR, GROUND),
            coupling=reference.capacitance_between(NEAR, NEIGHBOUR),
            neighbour_substrate=reference.capacitance_between(NEIGHBOUR, GROUND),
            total=reference.net_capacitance(NEAR),
        )
    except NetlistError as error:
        raise ExtractionError(str(error)) from error
    if abs(found.substrate + found.coupling - found.total) > 1e-6 * found.total:
        raise ExtractionError(
            f"{c_path}: net {NEAR} has {found.total * 1e15:.4f} fF, of which only "
            f"{(found.substrate + found.coupling) * 1e15:.4f} fF is to {NEIGHBOUR} or the substrate")
    return found


def magic_figures(gds_path, run_folder, magicrc=None, magic="magic"):
    """C-only netlist, its capacitances and the lumped resistance of nets A and B from one Magic run."""
    ext_path, c_path = run_magic(gds_path, run_folder, magicrc, magic)
    found = read_capacitances(c_path)
    resistances = read_ext_resistance(ext_path)
    for net in (NEAR, NEIGHBOUR):
        if net not in resistances:
            raise ExtractionError(f"{ext_path}: no node {net}")
    return c_path, found, resistances


def resistance_scale(width, layer="Metal2", corner=wirecorners.TYPICAL):
    """The corner's resistance over Magic's: Magic counts squares on the drawn width at the typical sheet
    resistance, and the line prints at the corner's width, sheet resistance and temperature."""
    return _ohm_a_square(width, layer, corner) / wirecorners.MAGIC_SHEET_RESISTANCE


def extract(gds_path, run_folder, length, width, layer="Metal2", magicrc=None,
            sections=SECTIONS, magic="magic", corner=wirecorners.TYPICAL):
    run_folder = Path(run_folder)
    scale = resistance_scale(width, layer, corner)
    c_path, found, resistances = magic_figures(gds_path, run_folder, magicrc, magic)
    name = Path(gds_path).stem
    rc_path = write_ladder(
        run_folder / f"{name}.rc.spice", name,
        resistances[NEAR] * scale, found.substrate, found.coupling,
        resistances[NEIGHBOUR] * scale, found.neighbour_substrate, sections)
    figures = check_rc(rc_path, c_path, length, width, layer, corner)
    return _extraction(name, rc_path, c_path, found, resistances[NEAR] * scale, resistances[NEIGHBOUR] * scale,
                       resistances[NEAR], sections, figures)


def _extraction(name, rc_path, c_path, found, resistance, resistance_neighbour, resistance_drawn, sections, figures):
    return Extraction(
        name=name,
        rc_netlist=rc_path,
        c_netlist=c_path,
        capacitance_substrate=found.substrate,
        capacitance_coupling=found.coupling,
        capacitance_neighbour_substrate=found.neighbour_substrate,
        resistance=resistance,
        resistance_neighbour=resistance_neighbour,
        resistance_drawn=resistance_drawn,
        sections=sections,
        figures=figures,
    )


def extract_comb(gds_path, run_folder, length, width, space, layer="Metal2", magicrc=None,
                 sections=COMB_SECTIONS, magic="magic", corner=wirecorners.TYPICAL):
    run_folder = Path(run_folder)
    scale = resistance_scale(width, layer, corner)
    c_path, found, resistances = magic_figures(gds_path, run_folder, magicrc, magic)
    name = Path(gds_path).stem

    # magic's lumped resistance of a comb net is its area over the width squared, so every
    # finger and the spine in series; the tree shares it out by length
    rc_path = write_comb(run_folder / f"{name}.rc.spice", name, width, space, length,
                         resistances[NEAR] * scale, resistances[NEIGHBOUR] * scale, found, sections)
    figures = check_comb(rc_path, c_path, length, width, space, layer, corner)
    try:
        resistance_neighbour = read_netlist(rc_path).resistance(NEIGHBOUR, f"{NEIGHBOUR}_far")
    except NetlistError as error:
        raise ExtractionError(str(error)) from error
    return _extraction(name, rc_path, c_path, found, figures.resistance, resistance_neighbour,
                       figures.resistance / scale, sections, figures)


def extract_structure(structure, gds_folder, extract_folder="build/extract", magicrc=None,
                      corner=wirecorners.TYPICAL):
    gds_path = Path(gds_folder) / f"{structure.name}.gds"
    run_folder = Path(extract_folder) / structure.name
    if structure.kind == "parallel_lines":
        return extract(gds_path, run_folder, structure.length, structure.width, structure.layer, magicrc,
                       corner=corner)
    if structure.kind == "comb":
        return extract_comb(gds_path, run_folder, structure.length, structure.width, structure.space,
                            structure.layer, magicrc, corner=corner)
    raise ExtractionError(f"{structure.name}: no extraction for kind '{structure.kind}'")


def _ext_fields(text):
    try:
        return shlex.split(text)
    except ValueError:
        return text.split()


def _tcl_word(value):
    text = str(value)
    if any(character in text for character in ' {}[]$"\\;'):
        raise ExtractionError(f"'{text}' cannot be passed to magic's Tcl unquoted")
    return text


def _tail(text, count=20):
    return "\n".join(text.splitlines()[-count:])
