import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fimra import FimraError, spice, sta, stage, wiremodel
from fimra.chain import COMPARED_STAGES, StageJob
from fimra.extract import NEIGHBOUR
from fimra.stage import EDGES

DECK = Path(__file__).resolve().parent.parent / "decks" / "ring.sp"

STAGES = 11
SETTLING_CYCLES = 2
MEASURED_CYCLES = 5

# The stop time is a count of periods of the stage model's estimate, so a ring up to about 1.6 times slower than
# the estimate still shows its settling and measured cycles, and the largest step is a fraction of the least
# stage delay of the model.
RUN_CYCLES = 12
STEPS_PER_DELAY = 40

# every measured cycle within this fraction of their mean
CYCLE_SPREAD = 0.01

# the stage whose input is started low and probed
PROBE = 0


class RingError(FimraError):
    pass


def input_node(index, stages=STAGES):
    return f"in{index % stages}"


def ring_lines(cell, wire, stages=STAGES):
    """Instances of an odd ring of cell, each stage's output on line A of wire and its far end on the next input."""
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 3 or stages % 2 == 0:
        raise RingError(f"a ring of inverters needs an odd count of at least 3 stages, not {stages!r}")
    lines = []
    for index in range(stages):
        lines.append(f"xcell{index} out{index} {input_node(index, stages)} vdd 0 {cell}")
        lines.append(f"xwire{index} out{index} {input_node(index + 1, stages)} 0 0 {wire}")
    return "\n".join(lines)


def saved_nodes(stages=STAGES):
    return [f"v({input_node(PROBE, stages)})", f"v({input_node(PROBE + 1, stages)})"]


@dataclass(frozen=True)
class RingJob(StageJob):
    # the cell netlist the deck includes, the kit's unless given
    cells: Path | None = None
    stages: int = STAGES


def ring_deck(job, folder):
    name = job.network.name
    grounded = job.network.write_grounded(Path(folder) / f"{name}.grounded.spice", NEIGHBOUR)
    return DECK.read_text().format(
        cell=job.cell, structure=name, stages=job.stages, header=f".include {job.header}",
        cells=job.cells if job.cells is not None else stage.cells_netlist(),
        netlist=grounded.resolve(), vdd=f"{job.vdd:g}", ring=ring_lines(job.cell, name, job.stages),
        start=input_node(PROBE, job.stages), saves=spice.save_lines(saved_nodes(job.stages)))


def loop_period(delays, stages=STAGES):
    """2N times the mean of the rise and fall stage delays, delays holding a list of delays in s for each edge."""
    if set(delays) != set(EDGES):
        raise RingError(f"stage delays are given for {sorted(delays)}, not for each of {', '.join(EDGES)}")
    means = []
    for edge in EDGES:
        values = [float(value) for value in delays[edge]]
        if not values:
            raise RingError(f"no {edge} stage delay is given")
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise RingError(f"{edge} stage delays {values!r} are not all positive and finite")
        means.append(sum(values) / len(values))
    return 2 * stages * sum(means) / len(means)


def timed_period(timings, stages=STAGES):
    """loop_period of chain.Timing-like sets, timings holding a list for each output edge."""
    return loop_period({edge: [timing.delay for timing in found] for edge, found in timings.items()}, stages)


def compared(timings, *prefix):
    """The compared stages of a chain's timings, keyed by output edge, prefix naming the variant of an ngspice chain
    ("full") or the calculator and analysis of OpenSTA's."""
    return {edge: [timings[(*prefix, index, edge)] for index in COMPARED_STAGES] for edge in EDGES}


def rising_crossings(time, voltage, level):
    """Every time voltage rises through level, by linear interpolation."""
    below = voltage < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], voltage[index], voltage[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


@dataclass(frozen=True)
class Period:
    """The mean period over the measured cycles, which run from first to last, and the whole cycles seen."""
    period: float
    first: float
    last: float
    cycles: int


def measure_period(time, voltage, level, node, settling=SETTLING_CYCLES, measured=MEASURED_CYCLES):
    """The period of node from its rises through level, over measured cycles after the first settling ones.

    Cycles are counted between rises, so a run needs settling + measured + 1 of them.
    """
    time, voltage = np.asarray(time, dtype=float), np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.ndim != 1 or len(time) < 2:
        raise RingError(f"{node}: a waveform needs matching time and voltage vectors, not {time.shape} and "
                        f"{voltage.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise RingError(f"{node}: the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise RingError(f"{node}: waveform time does not increase")

    rises = rising_crossings(time, voltage, level)
    seen = max(len(rises) - 1, 0)
    if len(rises) == 0:
        raise RingError(f"{node} never rises through {level:.4g} V, so the ring does not oscillate (0 cycles seen)")
    if seen < settling + measured:
        raise RingError(f"{node} shows {seen} whole cycles through {level:.4g} V up to {time[-1]:.4g} s, fewer than "
                        f"the {settling} settling and {measured} measured cycles asked")

    window = rises[settling:settling + measured + 1]
    period = float(window[-1] - window[0]) / measured
    spread = float(np.max(np.abs(np.diff(window) - period))) / period
    if spread > CYCLE_SPREAD:
        raise RingError(f"{node}: a measured cycle is {100 * spread:.3g}% off their mean of {period:.4g} s, more "
                        f"than {100 * CYCLE_SPREAD:g}%, so the ring has not settled")
    return Period(period, float(window[0]), float(window[-1]), seen)


def check_swing(time, voltage, vdd, first, last, node):
    """Raise unless the node reaches within stage.SETTLED of each rail between first and last.

    The coupling of each cell's input to its output carries the node past a rail by a little on each edge, so
    only the side towards the other rail is bounded.
    """
    inside = voltage[(time >= first) & (time <= last)]
    if len(inside) == 0:
        raise RingError(f"{node} holds no point between {first:.4g} and {last:.4g} s")
    low, high = float(np.min(inside)) / vdd, float(np.max(inside)) / vdd
    if low > stage.SETTLED or high < 1 - stage.SETTLED:
        raise RingError(f"{node} swings from {low:.3f} to {high:.3f} of the supply over the measured cycles, not "
                        f"within {stage.SETTLED:g} of each rail")


@dataclass(frozen=True)
class Ring:
    """The period of one ring, with the slew of each edge at a stage input and the delay of each output edge from
    that input to the next, the mean over the measured cycles.

    input_slews is keyed by the input's own edge, as sta.time_chain takes the slews of its input port.
    """
    cell: str
    structure: str
    length: float
    stages: int
    period: float
    cycles: int
    input_slews: dict
    delays: dict

    @property
    def frequency(self):
        return 1 / self.period

    @property
    def stage_delay(self):
        return self.period / (2 * self.stages)


def measure(time, voltages, job):
    """Period, input slews and delays of the ring from the probed input and the next stage's input."""
    where = f"{job.cell} ring on {job.line.name}"
    probe, following = (voltages[name] for name in saved_nodes(job.stages))
    node = saved_nodes(job.stages)[0]
    for name, values in voltages.items():
        if not np.all(np.isfinite(values)):
            raise RingError(f"{where}: {name} holds a value that is not finite")
    found = measure_period(time, probe, job.thresholds.input["rise"] * job.vdd, f"{where}, {node}")
    for name, values in voltages.items():
        check_swing(time, values, job.vdd, found.first, found.last, f"{where}, {name}")

    # each measured cycle is read from a quarter period before its rise, well ahead of the rise's lower threshold
    starts = [found.first + index * found.period - found.period / 4 for index in range(MEASURED_CYCLES)]
    edges = [(name, edge, start) for start in starts for name in saved_nodes(job.stages) for edge in EDGES]
    stage.check_waveform(time, voltages, job.vdd, (), edges, job.thresholds, where)

    thresholds = job.thresholds
    slews = {edge: float(np.mean([thresholds.slew(time, probe, edge, job.vdd, start) for start in starts]))
             for edge in EDGES}
    delays = {edge: float(np.mean([thresholds.delay(time, probe, following, edge, job.vdd, start)
                                   for start in starts])) for edge in EDGES}
    return Ring(job.cell, job.line.name, job.length, job.stages, found.period, found.cycles, slews, delays)


def estimated_period(job):
    return loop_period({edge: [delay] for edge, delay in job.delays.items()}, job.stages)


def ring_run(session, job):
    """One ring from a transient of RUN_CYCLES periods of the stage model's estimate."""
    stop = RUN_CYCLES * estimated_period(job)
    step = min(job.delays.values()) / STEPS_PER_DELAY
    session.load(ring_deck(job, session.folder))
    session.run_tran(step, stop, max_step=step)
    nodes = saved_nodes(job.stages)
    vectors = session.vectors(["time", *nodes])
    return measure(vectors["time"], {name: vectors[name] for name in nodes}, job)


def jobs_of(chain_jobs, cells=None):
    """A ring job for each chain job, on the same cell, wire and stage-model delays, with the cell netlist cells."""
    return [RingJob(job.cell, job.length, job.network, job.line, job.header, job.vdd, job.thresholds, job.delays,
                    cells) for job in chain_jobs]


# the ring's period against OpenSTA, in percent
PERIOD_LIMIT_PCT = 10.0


@dataclass(frozen=True)
class PeriodComparison:
    """A ring's ngspice period against 2N times OpenSTA's mean compared-stage delay of the same cell and wire,
    timed with the slews that ngspice shows in the ring."""
    cell: str
    structure: str
    length: float
    period: float
    timed: float

    def __post_init__(self):
        if not (math.isfinite(self.period) and math.isfinite(self.timed) and self.period > 0):
            raise RingError(f"{self.cell} on {self.structure}: ring period {self.period!r} s against OpenSTA "
                            f"{self.timed!r} s")

    @property
    def error_pct(self):
        return 100 * (self.timed - self.period) / self.period


def against_sta(rings, networks, liberty_path, folder):
    """Each ring against OpenSTA's chain of the same cell and wire, networks holding each structure's RC netlist."""
    found = []
    for ring in rings:
        timed = sta.time_chain(ring.cell, networks[ring.structure], liberty_path, ring.input_slews,
                               Path(folder) / f"{ring.cell}_{ring.structure}")
        found.append(PeriodComparison(ring.cell, ring.structure, ring.length, ring.period,
                                      timed_period(compared(timed.timings, *sta.JUDGED), ring.stages)))
    return found


worst = wiremodel.worst_error


def stage_delays(rings):
    """(length, stage delay) of every ring, by cell."""
    found = {}
    for ring in rings:
        found.setdefault(ring.cell, []).append((ring.length, ring.stage_delay))
    return found
