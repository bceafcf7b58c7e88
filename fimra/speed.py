import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fimra import FimraError, cbcm, corners, kit, spice, window
from fimra.run import PACKAGE_ROOT, Run
from fimra.tables import table, write_csv
from fimra.netlist import read_netlist

LADDER = str(PACKAGE_ROOT / "tests" / "cases" / "ladder_symmetric_20.spice")

# the process's capacitance against the session's, as a share
AGREEMENT = 1e-4

# budget of a session sweep's wall time over its summed analysis time
WALL_OVER_ANALYSIS = 1.25

ANALYSIS_LABEL = "Total analysis time"
ANALYSIS_LINE = re.compile(r"^(?:stdout\s+)?Total analysis time \(seconds\) = (\S+)\s*$")
RAW_FILE = "cbcm.raw"
DECK_FILE = "cbcm.sp"
LOG_FILE = "cbcm.log"


class SpeedError(FimraError, ValueError):
    pass


@dataclass(frozen=True)
class Timing:
    frequency: float
    wall: float  # s
    analysis: float  # s, ngspice's own
    c: float  # fF
    c_replica: float  # fF


@dataclass(frozen=True)
class SessionSweep:
    load: float  # s
    wall: float  # s, load and every point
    points: tuple
    load_count: int


@dataclass(frozen=True)
class Comparison:
    session: SessionSweep
    processes: tuple

    @property
    def saved(self):
        return saved_per_point([point.wall for point in self.processes], [point.wall for point in self.session.points])

    @property
    def session_ratio(self):
        return wall_over_analysis(self.session.wall, [point.analysis for point in self.session.points])

    @property
    def process_ratio(self):
        return wall_over_analysis(sum(point.wall for point in self.processes),
                                  [point.analysis for point in self.processes])

    def figures(self):
        session, processes = self.session.points, self.processes
        return [
            ("session load (s)", f"{self.session.load:.3f}"),
            ("session run a point (s)", f"{mean(point.wall for point in session):.3f}"),
            ("process wall a point (s)", f"{mean(point.wall for point in processes):.3f}"),
            ("session analysis a point (s)", f"{mean(point.analysis for point in session):.3f}"),
            ("process analysis a point (s)", f"{mean(point.analysis for point in processes):.3f}"),
            ("load time saved a point (s)", f"{self.saved:.3f}"),
            ("session sweep wall (s)", f"{self.session.wall:.3f}"),
            ("session sweep wall over analysis", f"{self.session_ratio:.3f}"),
            ("process sweep wall over analysis", f"{self.process_ratio:.3f}"),
        ]


def _positive(values, what):
    values = [float(value) for value in values]
    if not values:
        raise SpeedError(f"no {what}")
    for value in values:
        if not (math.isfinite(value) and value >= 0):
            raise SpeedError(f"{what} {value!r} s is not a time")
    return values


def mean(values):
    values = list(values)
    if not values:
        raise SpeedError("no value to average")
    return sum(values) / len(values)


def saved_per_point(process_walls, session_walls):
    """Mean process wall time a point less the session's mean run time a point, in s."""
    process_walls = _positive(process_walls, "process wall time")
    session_walls = _positive(session_walls, "session run time")
    if len(process_walls) != len(session_walls):
        raise SpeedError(f"{len(process_walls)} process points against {len(session_walls)} session points")
    return mean(process_walls) - mean(session_walls)


def wall_over_analysis(wall, analyses):
    """Wall time of a sweep over its summed analysis time."""
    (wall,) = _positive([wall], "sweep wall time")
    total = sum(_positive(analyses, "analysis time"))
    if total <= 0:
        raise SpeedError("the sweep's analysis time sums to zero")
    return wall / total


def within_budget(ratio):
    return ratio <= WALL_OVER_ANALYSIS


def analysis_time(text):
    """ngspice's 'Total analysis time (seconds) = X' from its output, exactly one such line."""
    lines = [line for line in text.splitlines() if ANALYSIS_LABEL in line]
    if not lines:
        raise SpeedError(f"no '{ANALYSIS_LABEL}' line in the ngspice output")
    if len(lines) > 1:
        raise SpeedError(f"{len(lines)} '{ANALYSIS_LABEL}' lines in the ngspice output")
    match = ANALYSIS_LINE.match(lines[0].strip())
    if match is None:
        raise SpeedError(f"unparsed analysis time line: {lines[0].strip()}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise SpeedError(f"unparsed analysis time line: {lines[0].strip()}") from None
    if not (math.isfinite(value) and value >= 0):
        raise SpeedError(f"analysis time {value!r} s is not a time")
    return value


def check_agreement(c_session, c_process, frequency):
    """Both sides must read the same capacitance within AGREEMENT."""
    for value in (c_session, c_process):
        if not (math.isfinite(value) and value > 0):
            raise SpeedError(f"{frequency:g} Hz: capacitance {value!r} fF is not a positive number")
    deviation = c_process / c_session - 1
    if abs(deviation) > AGREEMENT:
        raise SpeedError(f"{frequency:g} Hz: the process reads {c_process:.6f} fF and the session {c_session:.6f} fF "
                         f"({deviation:+.4%}, limit {AGREEMENT:.2%})")
    return deviation


class TimedSession:
    """A session that times its load and each point of a sweep, and reads ngspice's analysis time a point."""

    def __init__(self, session):
        self.session = session
        self.load_seconds = None
        self.points = []
        self._start = None
        self._analysis = None

    def __getattr__(self, name):
        return getattr(self.session, name)

    def _total_analysis(self):
        return analysis_time("\n".join(self.session.command("rusage time")))

    def _open(self):
        if self._start is None:
            self._start = time.perf_counter()

    def load(self, deck):
        start = time.perf_counter()
        self.session.load(deck)
        self.load_seconds = time.perf_counter() - start
        self._analysis = self._total_analysis()

    def alter_pulse(self, source, values):
        self._open()
        self.session.alter_pulse(source, values)

    def run_tran(self, *arguments, **options):
        self._open()
        return self.session.run_tran(*arguments, **options)

    def vectors(self, names):
        result = self.session.vectors(names)
        wall = time.perf_counter() - self._start
        self._start = None

        # ngspice sums the analysis time of its circuit, so each run is the rise since the last
        total = self._total_analysis()
        analysis = total - self._analysis
        if not analysis > 0:
            raise SpeedError(f"analysis time rose by {analysis!r} s over a run")
        self._analysis = total
        self.points.append((wall, analysis))
        return result


def session_job(session, job):
    """The project's sweep in one session, timed."""
    netlist, cell, condition, bench, frequencies = job
    timed = TimedSession(session)
    start = time.perf_counter()
    points = cbcm.sweep_run(timed, netlist, cell, condition, bench, frequencies)
    wall = time.perf_counter() - start

    if session.load_count != 1:
        raise SpeedError(f"the sweep loaded its circuit {session.load_count} times")
    if len(timed.points) != len(points):
        raise SpeedError(f"{len(timed.points)} timed runs for {len(points)} points")
    timings = tuple(Timing(point.frequency, run_wall, analysis, point.c, point.c_replica)
                    for point, (run_wall, analysis) in zip(points, timed.points))
    return SessionSweep(timed.load_seconds, wall, timings, session.load_count)


def _number(value):
    return repr(float(value))


def batch_deck(deck, clock, vectors=cbcm.CBCM_VECTORS):
    """The bench deck as one batch run: the session's transient, thread count and point limit, and a raw file."""
    lines = deck.rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise SpeedError("the bench deck does not end with .end")
    step, largest = clock.steps()
    saved = " ".join(name for name in vectors if name != "time")
    control = [
        f".tran {_number(step)} {_number(clock.stop)} 0 {_number(largest)}",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"stop after {spice.POINT_LIMIT + 1}",
        "run",
        "rusage time",
        f"write {RAW_FILE} {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines[:-1] + control) + "\n"


def read_raw(path):
    """Vectors of a binary ngspice raw file with real data, by name."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpeedError(f"{path}: no binary section")
    header = data[:marker].decode("latin-1").splitlines()
    fields, names = {}, []
    for index, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [entry.split()[1] for entry in header[index + 1:] if entry.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpeedError(f"{path}: no variable or point count in the header") from None
    if fields.get("Flags") != "real":
        raise SpeedError(f"{path}: flags {fields.get('Flags')!r}, not real")
    if len(names) != count or points < 1:
        raise SpeedError(f"{path}: {len(names)} variables named for {count}, {points} points")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise SpeedError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def bench_vectors(raw, names=cbcm.CBCM_VECTORS):
    """The session's vector names from a raw file's, where node voltages are written v(node)."""
    result = {}
    for name in names:
        for key in (name, f"v({name})"):
            if key in raw:
                result[name] = raw[key]
                break
        else:
            raise SpeedError(f"vector {name} is missing from the raw file")
    return result


def process_point(netlist, cell, condition, bench, frequency, folder):
    """One point as its own ngspice -b process in a run folder of its own."""
    program = shutil.which("ngspice")
    if program is None:
        raise kit.KitError("ngspice is not installed")
    spiceinit = kit.spiceinit()

    # run folder
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=False)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    clock = bench.clock(frequency)
    deck = batch_deck(cbcm.cbcm_deck(netlist, cell, condition, clock, bench.pair), clock)
    (folder / DECK_FILE).write_text(deck)
    environment = dict(os.environ, PDK=spice.KIT)

    # timed run
    start = time.perf_counter()
    result = subprocess.run([program, "-b", DECK_FILE], cwd=folder, env=environment, capture_output=True, text=True)
    wall = time.perf_counter() - start

    log = result.stdout + result.stderr
    (folder / LOG_FILE).write_text(log)
    if result.returncode != 0:
        raise spice.SimulationError(f"ngspice -b exited with {result.returncode} at {frequency:g} Hz", deck, log)
    for line in log.splitlines():
        for pattern in (spice.LOAD_ERRORS, spice.NONCONVERGENCE, spice.RUN_ERRORS):
            if pattern.search(line):
                raise spice.SimulationError(f"ngspice -b at {frequency:g} Hz: {line.strip()}", deck, log)
    analysis = analysis_time(result.stdout)

    # same reduction as the session's
    if not (folder / RAW_FILE).is_file():
        raise spice.SimulationError(f"ngspice -b wrote no {RAW_FILE} at {frequency:g} Hz", deck, log)
    point = cbcm.reduce_cbcm(bench_vectors(read_raw(folder / RAW_FILE)), clock, condition.vdd)
    return Timing(frequency, wall, analysis, point.c, point.c_replica)


def measure(netlist, cell, condition, bench, frequencies, folder, run_root):
    """The session sweep in a fresh worker, then each point as its own process, one at a time."""
    netlist = Path(netlist).resolve()
    frequencies = tuple(frequencies)
    job = (netlist, cell, condition, bench, frequencies)
    (session,) = spice.run_pool(session_job, [job], workers=1, runs=run_root)
    processes = tuple(process_point(netlist, cell, condition, bench, frequency, Path(folder) / f"p{index}")
                      for index, frequency in enumerate(frequencies))
    for ours, theirs in zip(session.points, processes):
        check_agreement(ours.c, theirs.c, ours.frequency)
    return Comparison(session, processes)


COLUMNS = [
    ("side", "{}", lambda side, index, timing: side),
    ("point", "{}", lambda side, index, timing: index),
    ("frequency_hz", "{:.6g}", lambda side, index, timing: timing.frequency),
    ("wall_s", "{:.4f}", lambda side, index, timing: timing.wall),
    ("analysis_s", "{:.4f}", lambda side, index, timing: timing.analysis),
    ("c_ff", "{:.5f}", lambda side, index, timing: timing.c),
    ("c_replica_ff", "{:.5f}", lambda side, index, timing: timing.c_replica),
]

FIGURE_COLUMNS = [
    ("figure", "{}", lambda name, value: name),
    ("value", "{}", lambda name, value: value),
]


def rows(comparison):
    return ([("session", index, timing) for index, timing in enumerate(comparison.session.points)]
            + [("process", index, timing) for index, timing in enumerate(comparison.processes)])


def write(folder, command, comparison, condition, netlist, cell, plan, machine):
    folder = Path(folder)
    write_csv(folder / "speed.csv", COLUMNS, rows(comparison))
    budget = "within" if within_budget(comparison.session_ratio) else "over"
    summary = [
        f"# Run {folder.name}",
        "",
        f"`{command}` at {condition.corner}, {condition.vdd:g} V, {condition.temp:g} C, on subcircuit {cell} of "
        f"{netlist} (R_w {plan.r_wire:.2f} ohm, C {plan.c * 1e15:.3f} fF, R_sw {plan.r_switch:.0f} ohm).",
        "",
        f"The session ran the sweep in one worker process from one load (load count "
        f"{comparison.session.load_count}). Each point then ran as its own `ngspice -b` process in "
        f"build/work/{folder.name}/pN, one at a time, after the session had finished. The session's run time a point "
        f"covers the clock alters, the transient and the vector read. A process's wall time covers its whole "
        f"life, from start-up and the circuit load to the raw file. Analysis times are ngspice's own "
        f"'{ANALYSIS_LABEL}'.",
        "",
        f"Machine: {machine}.",
        "",
        "## Figures",
        "",
        table(FIGURE_COLUMNS, comparison.figures()),
        "",
        f"The session sweep's wall time over its summed analysis time is {budget} the budget of "
        f"{WALL_OVER_ANALYSIS:g}.",
        "",
        "## Points",
        "",
        table(COLUMNS, rows(comparison)),
        "",
    ]
    (folder / "summary.md").write_text("\n".join(summary))


def machine_text(start_load, end_load):
    cores = len(os.sched_getaffinity(0))
    return (f"{cores} cores, load average over one minute {start_load:.2f} at the start and {end_load:.2f} "
            f"at the end")


def add_arguments(parser):
    parser.add_argument("--netlist", default=LADDER, help="RC netlist of a line pair, ports A A_far B sub")
    parser.add_argument("--cell", default="lines", help="subcircuit of the netlist")
    parser.add_argument("--corner", default="typ", choices=sorted(corners.CORNERS))


def run(arguments):
    command = arguments.command_line
    bench = cbcm.Bench()
    with Run(Path("build"), command, progress=sys.stderr) as this:
        start_load = os.getloadavg()[0]
        with this.stage("corner header and window plan"):
            condition = corners.condition(this.work / "headers", arguments.corner)
            lines = read_netlist(arguments.netlist)
            r_switch = cbcm.switch_resistance(condition, this.work / "runs", bench)
            plan = window.plan(arguments.cell, r_switch, lines.resistance("A", "A_far"),
                               lines.net_capacitance("A"), bench.edge, bench.dead)
        with this.stage("session sweep and one process a point"):
            comparison = measure(arguments.netlist, arguments.cell, condition, bench, plan.frequencies, this.work,
                                 this.work / "runs")
        machine = machine_text(start_load, os.getloadavg()[0])
        with this.stage("report"):
            write(this.folder, command, comparison, condition, arguments.netlist, arguments.cell, plan, machine)
    this.show()
    return comparison
