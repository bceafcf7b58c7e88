import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from fimra import FimraError, chain, factors, liberty, spef, wiremodel
from fimra.stage import EDGES, opposite

SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "chain.tcl"
DESIGN = "chain"

CALCULATORS = ("dmp_ceff_elmore", "arnoldi")
ANALYSES = ("max", "min")

NS = 1e-9

# sta's output is cut off past this many bytes, and the run fails
OUTPUT_LIMIT = 1_000_000

TRANSITIONS = {"^": "rise", "v": "fall"}


class StaError(FimraError):
    pass


class StaReadError(StaError):
    """OpenSTA printed a warning or an error."""


def node(index):
    """The net at the input of stage index, named as the ngspice chain names the node."""
    return f"in{index}"


def instance(index):
    return f"stage{index}"


def stages():
    """The stages in the Verilog netlist: the compared stages and the tail stages."""
    return range(chain.SHAPING, chain.STAGES)


def ports():
    return node(chain.SHAPING), node(chain.STAGES)


# netlist and parasitics

def write_verilog(path, cell, input_pin, output_pin):
    first, last = ports()
    inside = [node(index) for index in stages() if index != chain.SHAPING]
    lines = [f"// {cell} chain from the first compared stage's input, written by fimra.sta",
             f"module {DESIGN} ({first}, {last});",
             f"  input {first};",
             f"  output {last};",
             f"  wire {', '.join(inside)};",
             ""]
    for index in stages():
        if index == chain.STAGES - 1:
            # no load is set on the output port, so the last wire ends open as in the ngspice chain
            lines.append("  // the last wire ends open on the output port")
        lines.append(f"  {cell} {instance(index)} (.{input_pin}({node(index)}), .{output_pin}({node(index + 1)}));")
    lines += ["endmodule", ""]
    path = Path(path)
    path.write_text("\n".join(lines))
    return path


def chain_wires(network, input_pin, output_pin):
    wires = []
    for index in stages():
        load = f"{instance(index + 1)}:{input_pin}" if index + 1 < chain.STAGES else node(index + 1)
        wires.append(spef.Wire(node(index + 1), f"{instance(index)}:{output_pin}", load, network))
    return wires


def tcl_word(text):
    text = str(text)
    if any(character in text for character in '{}\\"[]$') or not text:
        raise StaError(f"{text!r} cannot be passed to Tcl as one braced word")
    return "{" + text + "}"


def write_script(path, liberty_path, verilog, parasitics, slews):
    """The run folder's script: the chain's variables, then sta/chain.tcl."""
    first, last = ports()
    values = {"liberty": tcl_word(Path(liberty_path).resolve()), "verilog": tcl_word(Path(verilog).resolve()),
              "spef": tcl_word(Path(parasitics).resolve()), "design": DESIGN, "input": first, "output": last,
              "rise_slew": f"{slews['rise'] / NS:.9g}", "fall_slew": f"{slews['fall'] / NS:.9g}",
              "calculators": tcl_word(" ".join(CALCULATORS)), "analyses": tcl_word(" ".join(ANALYSES))}
    lines = [f"set {name} {value}" for name, value in values.items()]
    lines += [f"source {tcl_word(SCRIPT)}", ""]
    path = Path(path)
    path.write_text("\n".join(lines))
    return path


# running

WARNING = re.compile(r"^\s*(warning|error)\b", re.I)


def read_check(output, where):
    """Raise with every line of OpenSTA's output that holds a warning or an error."""
    found = [line.strip() for line in output.splitlines() if WARNING.match(line)]
    if found:
        raise StaReadError(f"{where}: OpenSTA reports " + "; ".join(f"'{line}'" for line in found))


def run(script, folder):
    """Run sta on one script in its folder, with the read check, and return its output."""
    command = shutil.which("sta")
    if command is None:
        raise StaError("OpenSTA's sta command is not on the PATH")
    folder = Path(folder)
    with subprocess.Popen([command, "-no_init", "-no_splash", "-threads", "1", "-exit", str(Path(script).resolve())],
                          cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT) as process:
        output = process.stdout.read(OUTPUT_LIMIT + 1)
        if len(output) > OUTPUT_LIMIT:
            process.kill()
            process.wait()
            raise StaError(f"{script}: sta wrote more than {OUTPUT_LIMIT} bytes, and was stopped")
        status = process.wait()
    text = output.decode("utf-8", errors="replace")
    (folder / "sta.log").write_text(text)
    read_check(text, script)
    if status != 0:
        raise StaError(f"{script}: sta exited with status {status}:\n{text.strip()}")
    return text


# report

SECTION = re.compile(r"^== (\S+)(?: (\S+) (\S+))?$")
UNIT = re.compile(r"^ (\w+) (\S+)$")
PIN = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\((.+)\)$")
EXTERNAL = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+input external delay$")
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time$")
NO_PATHS = "No paths found."
FIXED = re.compile(r"^(Startpoint|Endpoint): (\S+) \((input|output) port\)$|^Path Group: unconstrained$"
                   r"|^Path Type: (max|min)$|^\s*Slew\s+Delay\s+Time\s+Description$|^-+$"
                   r"|^\(Path is unconstrained\)$")


@dataclass(frozen=True)
class Point:
    """One pin of a reported path: its arrival and slew, in s."""
    pin: str
    transition: str
    time: float
    slew: float


def parse_report(text, where="OpenSTA report"):
    """Every path of the chain's report, keyed by (calculator, analysis, edge of the input port)."""
    paths, units, key, points, ended = {}, {}, None, None, False

    def fail(number, line, message):
        raise StaError(f"{where}:{number}: {message}: '{line}'")

    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        section = SECTION.match(line)
        if section:
            if ended:
                fail(number, line, "a section after the end")
            name, analysis, edge = section.groups()
            if name == "end":
                ended = True
                key = None
            elif name == "units" and analysis is None:
                key = "units"
            elif name in CALCULATORS and analysis in ANALYSES and edge in EDGES:
                key = (name, analysis, edge)
                if key in paths:
                    fail(number, line, "a path reported twice")
                points = paths[key] = []
            else:
                fail(number, line, "an unknown section")
            continue
        if key is None:
            fail(number, line, "a line outside every section")
        if key == "units":
            unit = UNIT.match(line)
            if not unit:
                fail(number, line, "an unparsed line")
            units[unit.group(1)] = unit.group(2)
            continue

        if line.strip() == NO_PATHS:
            if points:
                fail(number, line, "a section with a path and no path")
            paths[key] = points = None
            continue
        if points is None:
            fail(number, line, "a line after a section's report of no path")
        pin = PIN.match(line)
        if pin:
            slew, delay, time, mark, name, _ = pin.groups()
            points.append(Point(name, TRANSITIONS[mark], float(time) * NS, float(slew) * NS))
            continue
        external = EXTERNAL.match(line)
        if external:
            if TRANSITIONS[external.group(3)] != key[2]:
                fail(number, line, f"the path of a {key[2]} input starts on another edge")
            continue
        if ARRIVAL.match(line):
            continue
        fixed = FIXED.match(line)
        if not fixed:
            fail(number, line, "an unparsed line")
        if fixed.group(4) and fixed.group(4) != key[1]:
            fail(number, line, f"a path in the {key[1]} section")

    if not ended:
        raise StaError(f"{where}: the report has no end line, so it is cut short")
    if units.get("time") != "1ns":
        raise StaError(f"{where}: the report's time unit is {units.get('time')!r}, not 1ns")
    missing = [f"{calculator} {analysis} {edge}" for calculator in CALCULATORS for analysis in ANALYSES
               for edge in EDGES if (calculator, analysis, edge) not in paths]
    if missing:
        raise StaError(f"{where}: no path for {', '.join(missing)}")

    # a printed calculator may find no path where the judged one finds it, as on a far heavier wire
    unfound = [edge for edge in EDGES if paths[(*JUDGED, edge)] is None]
    if unfound:
        raise StaError(f"{where}: OpenSTA found no path for the judged {' '.join(JUDGED)} {', '.join(unfound)}")
    return paths


@dataclass(frozen=True)
class ChainTiming:
    """OpenSTA's timing of one chain.

    arrivals[calculator, analysis, index, edge] is the time at which stage index's output edge reaches the next
    stage's input, counted from the input port's own transition. A calculator and analysis for which OpenSTA found
    no path has no entries. Index 0 is the shaping stage, whose output is
    the input port. timings[calculator, analysis, index, edge] is a chain.Timing that compares one to one with
    the ngspice chain's timing of stage index and edge.
    """
    arrivals: dict
    timings: dict
    folder: Path


def timings_of(paths, input_pin, output_pin, where="OpenSTA report"):
    """Arrivals and chain.Timing of every stage in the netlist from the parsed paths."""
    arrivals, timings = {}, {}
    first, last = ports()
    for calculator in CALCULATORS:
        for analysis in ANALYSES:
            if any(paths[calculator, analysis, edge] is None for edge in EDGES):
                continue
            seen = {}
            for edge in EDGES:
                for point in paths[calculator, analysis, edge]:
                    if (point.pin, point.transition) in seen:
                        raise StaError(f"{where}: {point.pin} {point.transition} is reported twice for "
                                       f"{calculator} {analysis}")
                    seen[point.pin, point.transition] = point

            def at(pin, transition, stage):
                if (pin, transition) not in seen:
                    raise StaError(f"{where}: {calculator} {analysis} has no {transition} at {pin}, so stage "
                                   f"{stage} is missing")
                return seen[pin, transition]

            for edge in EDGES:
                arrivals[calculator, analysis, chain.SHAPING - 1, edge] = at(first, edge, chain.SHAPING - 1).time
            for index in stages():
                load = node(index + 1) if index + 1 == chain.STAGES else f"{instance(index + 1)}/{input_pin}"
                for edge in EDGES:
                    driven = at(f"{instance(index)}/{input_pin}", opposite(edge), index)
                    near = at(f"{instance(index)}/{output_pin}", edge, index)
                    far = at(load, edge, index)
                    arrivals[calculator, analysis, index, edge] = far.time
                    timings[calculator, analysis, index, edge] = chain.Timing(
                        far.time - driven.time, driven.slew, far.slew, near.time - driven.time, near.slew)
    for key, value in arrivals.items():
        if not math.isfinite(value):
            raise StaError(f"{where}: arrival {value!r} for {key}")
    return arrivals, timings


def port_slews(timings, variant="full"):
    """Slews of the input port's rise and fall from the ngspice chain's timings of its first compared stage.

    The port's rise is the input of the first compared stage when that stage's output falls.
    """
    first = chain.COMPARED_STAGES[0]
    return {edge: timings[variant, first, opposite(edge)].input_slew for edge in EDGES}


@dataclass(frozen=True)
class ChainFiles:
    script: Path
    verilog: Path
    parasitics: Path
    input_pin: str
    output_pin: str


def write_chain(cell, network, liberty_path, slews, folder):
    """The Verilog, SPEF and script of a chain of cell on the wires of network, in folder."""
    if set(slews) != set(EDGES) or not all(math.isfinite(value) and value > 0 for value in slews.values()):
        raise StaError(f"input slews {slews!r} are not a positive rise and fall in s")
    cells = liberty.read(liberty_path, [cell]).cells
    chain.check_inverter(cells[cell])
    input_pin, output_pin = (pin.name for pin in chain.pins(cells[cell]))

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    verilog = write_verilog(folder / f"{DESIGN}.v", cell, input_pin, output_pin)
    parasitics = spef.write(folder / f"{DESIGN}.spef", DESIGN, chain_wires(network, input_pin, output_pin))
    script = write_script(folder / "run.tcl", liberty_path, verilog, parasitics, slews)
    return ChainFiles(script, verilog, parasitics, input_pin, output_pin)


def time_chain(cell, network, liberty_path, slews, folder):
    """OpenSTA's timing of a chain of cell on the wires of network, in a folder of its own.

    network is a structure's RC netlist as wiremodel.read_line gives it, and slews holds the table slew in s of
    the input port's rise and fall, as port_slews gives them.
    """
    files = write_chain(cell, network, liberty_path, slews, folder)
    log = Path(folder) / "sta.log"
    output = run(files.script, folder)
    arrivals, timings = timings_of(parse_report(output, log), files.input_pin, files.output_pin, log)
    return ChainTiming(arrivals, timings, Path(folder))


# the judged calculator and analysis; the others are printed beside
JUDGED = ("dmp_ceff_elmore", "max")

# stage and whole-chain delays against the ngspice chain, in percent
ERROR_LIMIT_PCT = 10.0


@dataclass(frozen=True)
class StaComparison:
    """One OpenSTA delay against the ngspice chain of full RC netlists: a compared stage, or the sum of the
    compared stages on the path whose first compared stage's output has edge."""
    cell: str
    structure: str
    length: float
    calculator: str
    analysis: str
    stage: str
    edge: str
    value: float
    reference: float

    def __post_init__(self):
        if not (math.isfinite(self.value) and math.isfinite(self.reference) and self.reference > 0):
            raise StaError(f"{self.cell} on {self.structure}, {self.calculator} {self.analysis}, stage {self.stage} "
                           f"{self.edge}: OpenSTA {self.value!r} s against ngspice {self.reference!r} s")

    @property
    def error_pct(self):
        return 100 * (self.value - self.reference) / self.reference

    @property
    def judged(self):
        return (self.calculator, self.analysis) == JUDGED


def path_edges(first):
    """Output edge of each compared stage on the path whose first compared stage's output has edge first."""
    return [first if offset % 2 == 0 else opposite(first) for offset in range(len(chain.COMPARED_STAGES))]


def compare(cell, structure, length, found, reference):
    """OpenSTA's timings of one chain against the ngspice timings of its chain of full RC netlists."""
    rows = []
    for calculator in CALCULATORS:
        for analysis in ANALYSES:
            if (calculator, analysis, chain.COMPARED_STAGES[0], EDGES[0]) not in found.timings:
                continue

            def add(stage, edge, value, measured):
                rows.append(StaComparison(cell, structure, length, calculator, analysis, stage, edge, value, measured))

            for index in chain.COMPARED_STAGES:
                for edge in EDGES:
                    add(str(index), edge, found.timings[calculator, analysis, index, edge].delay,
                        reference["full", index, edge].delay)
            for first in EDGES:
                edges = path_edges(first)
                add("chain", first,
                    sum(found.timings[calculator, analysis, index, edge].delay
                        for index, edge in zip(chain.COMPARED_STAGES, edges)),
                    sum(reference["full", index, edge].delay for index, edge in zip(chain.COMPARED_STAGES, edges)))
    return rows


worst = wiremodel.worst_error


def misses(rows):
    """(cell, structure) of each chain whose judged stage or chain delay misses the limit, with its worst row."""
    found = {}
    for row in rows:
        if row.judged and abs(row.error_pct) > ERROR_LIMIT_PCT:
            key = (row.cell, row.structure)
            if key not in found or abs(row.error_pct) > abs(found[key].error_pct):
                found[key] = row
    return found


def miss_key(cell, structure, corner):
    return f"{chain.MISS_PREFIX}chain/{cell}/{structure}/{corner}"


def listed_misses(path, driven, corner):
    """(cell, structure) of every chain row of a pending list at the corner; a row naming a chain that is not run is
    refused."""
    listed = set()
    for where, parts, words in factors.miss_rows(path, StaError):
        if parts[0] != "chain":
            continue
        if len(parts) != 4:
            raise StaError(f"{where} is not {chain.MISS_PREFIX}chain/CELL/STRUCTURE/CORNER")
        if factors.row_corner(where, parts[3], StaError) != corner:
            continue
        if (parts[1], parts[2]) not in driven:
            raise StaError(f"{where}: {parts[1]} drives no {parts[2]} in this chain")
        if len(words) < 2:
            raise StaError(f"{where} gives no measured error")
        listed.add((parts[1], parts[2]))
    return listed


@dataclass(frozen=True)
class Result:
    chains: dict
    comparisons: list


def measure(liberty_path, result, folder):
    """OpenSTA on every chain of a chain.Result, on the RC netlists its chain jobs simulated, each in a folder of
    its own under folder, against its ngspice timings."""
    chains, comparisons = {}, []
    for job in result.jobs:
        cell, structure = job.cell, job.line.name
        reference = result.timings[cell, structure]
        found = time_chain(cell, job.network, liberty_path, port_slews(reference), Path(folder) / f"{cell}_{structure}")
        chains[cell, structure] = found
        comparisons += compare(cell, structure, job.length, found, reference)
    return Result(chains, comparisons)
