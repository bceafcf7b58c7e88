import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from fimra import spice
from fimra.extract import NEIGHBOUR
from fimra.netlist import read_netlist

DECKS = Path(__file__).resolve().parent.parent / "decks"

# SG13G2 Process Specification, sections 2.1 and 2.2, target values
JUNCTION_N = 0.95  # fF/um2, CJUNCTIONN
JUNCTION_P = 0.85  # fF/um2, CJUNCTIONP
MILLER_N = 0.36  # fF/um, CMILLERN
MILLER_P = 0.35  # fF/um, CMILLERP

ERROR_FRACTION = 0.02
ERROR_FLOOR = 0.05  # fF

START_PERIODS = 2
MEASURED_PERIODS = 5
POINTS_PER_EDGE = 10
POINTS_PER_WINDOW = 40
CAPPED_STEP = 0.05e-9
RAMP_TIME = 0.1e-9
TIME_CONSTANTS = 40

# charge reference against the netlist's own total
REFERENCE_LIMIT = 1e-4

# ideal switches of the second simulation
IDEAL_ON_RESISTANCE = 1e3
IDEAL_OFF_RESISTANCE = 1e15

# a device counts as conducting once its gate is this share of the supply past its off
# level, well below either threshold voltage, so subthreshold conduction is counted too
ON_FRACTION = 0.1

FREQUENCY = 10e6

# until the window planner sets each length's frequencies, the bench is run between these
FREQUENCY_SPAN = (1e6, 10e6)

# the free step must land within this share of the error bound of the capped run
STEP_AGREEMENT = 0.1


@dataclass(frozen=True)
class SwitchPair:
    # The kit's least lv width (wmin in its model cards), because the charge a switch leaves
    # on the midpoint at turn-off grows with its channel.
    nmos_width: float = 0.15
    pmos_width: float = 0.3
    length: float = 0.13
    # drain length of a single-finger device, the kit's own default (z1)
    drain_extension: float = 0.34

    def drain_area(self, width):
        return width * self.drain_extension

    def drain_perimeter(self, width):
        return 2 * (width + self.drain_extension)

    def fields(self):
        return {
            "wn": f"{self.nmos_width:g}",
            "wp": f"{self.pmos_width:g}",
            "l": f"{self.length:g}",
            "adn": f"{self.drain_area(self.nmos_width):g}",
            "adp": f"{self.drain_area(self.pmos_width):g}",
            "pdn": f"{self.drain_perimeter(self.nmos_width):g}",
            "pdp": f"{self.drain_perimeter(self.pmos_width):g}",
        }


def replica_hand_ff(pair):
    """Switch pair capacitance at the midpoint from the process specification's area figures."""
    junction = JUNCTION_N * pair.drain_area(pair.nmos_width) + JUNCTION_P * pair.drain_area(pair.pmos_width)

    # gate and drain swing in opposite senses, so each overlap is charged to twice the supply
    miller = 2 * (MILLER_N * pair.nmos_width + MILLER_P * pair.pmos_width)
    return junction + miller


@dataclass(frozen=True)
class Clock:
    frequency: float
    edge: float = 4e-9
    dead: float = 1e-9

    @property
    def period(self):
        return 1 / self.frequency

    @property
    def half(self):
        return self.period / 2

    @property
    def on_time(self):
        """Time a gate rests at its on level in each half period."""
        width = self.half - 2 * self.dead - 2 * self.edge
        if width <= 0:
            raise ValueError(f"no on time left at {self.frequency:g} Hz with {self.edge:g} s edges and {self.dead:g} s dead time")
        return width

    def phi1(self, vdd):
        return [vdd, 0, self.dead, self.edge, self.edge, self.on_time, self.period]

    def phi2(self, vdd):
        return [0, vdd, self.half + self.dead, self.edge, self.edge, self.on_time, self.period]

    def window(self):
        start = START_PERIODS * self.period
        return start, start + MEASURED_PERIODS * self.period

    @property
    def stop(self):
        # the window end, computed as start plus five periods, can fall one rounding step
        # past the last sample of a run that stops there, so the run goes on for a dead time
        return self.window()[1] + self.dead

    def steps(self, max_step=None):
        """Print step from points per edge; largest step from points per edge and per on time."""
        step, largest = spice.tran_steps(self.edge, POINTS_PER_EDGE, self.on_time, POINTS_PER_WINDOW)
        largest = min(step, largest)
        return step, largest if max_step is None else min(largest, max_step)


@dataclass(frozen=True)
class Bench:
    pair: SwitchPair = field(default_factory=SwitchPair)
    edge: float = 4e-9
    dead: float = 1e-9

    def clock(self, frequency):
        return Clock(frequency, self.edge, self.dead)


def pulse(vector):
    return " ".join(f"{value:.6g}" for value in vector)


def error_bound(c_ref):
    """The larger of 2% of the reference and 0.05 fF."""
    return max(ERROR_FRACTION * c_ref, ERROR_FLOOR)


def bound_ratio(c, c_ref):
    for value in (c, c_ref):
        if not math.isfinite(value):
            raise ValueError(f"non-finite capacitance {value}")
    if c_ref <= 0:
        raise ValueError(f"reference capacitance {c_ref} fF is not positive")
    return abs(c - c_ref) / error_bound(c_ref)


def check_reference(c_ref, c_netlist, where=""):
    """Charge integration must return the netlist's own total capacitance."""
    for value in (c_ref, c_netlist):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{where}: capacitance {value!r} fF is not a positive number")
    deviation = c_ref / c_netlist - 1
    if abs(deviation) > REFERENCE_LIMIT:
        raise ValueError(
            f"{where}: charge reference {c_ref:.6f} fF is {deviation:+.4%} off the netlist's "
            f"{c_netlist:.6f} fF (limit {REFERENCE_LIMIT:.2%})")
    return deviation


def on_intervals(time, wave, level, above):
    """Intervals in which wave is above (or below) level, exact for piecewise-linear samples."""
    time = np.asarray(time, dtype=float)
    sign = np.asarray(wave, dtype=float) - level
    if not above:
        sign = -sign
    if time.size < 2 or time.size != sign.size:
        raise ValueError("waveform needs two or more samples of equal length in time and value")
    if not np.all(np.isfinite(sign)) or np.any(np.diff(time) < 0):
        raise ValueError("waveform has non-finite values or time running backwards")

    intervals = []
    begin = time[0] if sign[0] > 0 else None
    for index in range(1, time.size):
        before, after = sign[index - 1], sign[index]
        if (before > 0) == (after > 0):
            continue
        t0, t1 = time[index - 1], time[index]
        crossing = t0 + (t1 - t0) * before / (before - after) if before != after else t1
        if after > 0:
            begin = crossing
        else:
            intervals.append((begin, crossing))
            begin = None
    if begin is not None:
        intervals.append((begin, time[-1]))
    return intervals


def overlap_time(time, phi1, phi2, vdd, start, stop):
    """Time within [start, stop] during which both devices of a pair conduct."""
    pmos = on_intervals(time, phi1, vdd * (1 - ON_FRACTION), above=False)
    nmos = on_intervals(time, phi2, vdd * ON_FRACTION, above=True)
    total = 0.0
    for p0, p1 in pmos:
        for n0, n1 in nmos:
            low = max(p0, n0, start)
            high = min(p1, n1, stop)
            if high > low:
                total += high - low
    return total


def charge_at(time, charge, when):
    time = np.asarray(time, dtype=float)
    if when < time[0] or when > time[-1]:
        raise ValueError(f"no sample spans t = {when:g} s")
    return float(np.interp(when, time, charge))


def average_current(time, charge, clock):
    """Average supply current over the measured periods from an integrator reading 1 V per pC."""
    start, stop = clock.window()
    rise = charge_at(time, charge, stop) - charge_at(time, charge, start)
    return rise * 1e-12 / (MEASURED_PERIODS * clock.period)


@dataclass(frozen=True)
class CbcmPoint:
    frequency: float
    current_meas: float  # A
    current_rep: float  # A
    c: float  # fF, line A
    c_replica: float  # fF
    overlap_ps: float  # per period


def reduce_cbcm(vectors, clock, vdd):
    """CBCM figures from the integrator and clock vectors of one run."""
    time = vectors["time"]
    start, stop = clock.window()
    current_meas = average_current(time, vectors["q_meas"], clock)
    current_rep = average_current(time, vectors["q_rep"], clock)

    c = (current_meas - current_rep) / (vdd * clock.frequency) * 1e15
    c_replica = current_rep / (vdd * clock.frequency) * 1e15
    overlap = overlap_time(time, vectors["phi1"], vectors["phi2"], vdd, start, stop) / MEASURED_PERIODS * 1e12
    return CbcmPoint(clock.frequency, current_meas, current_rep, c, c_replica, overlap)


def reduce_ideal(vectors, clock, vdd):
    """Capacitance in fF that the ideal switches charge a period."""
    return average_current(vectors["time"], vectors["q_meas"], clock) / (vdd * clock.frequency) * 1e15


def fill(deck, netlist, cell, condition, **fields):
    """A bench deck for one RC netlist at one condition."""
    return (DECKS / deck).read_text().format(
        header=f".include {condition.header}",
        netlist=Path(netlist).resolve(),
        cell=cell,
        vdd=f"{condition.vdd:g}",
        **fields,
    )


def cbcm_deck(netlist, cell, condition, clock, pair):
    return fill(
        "cbcm.sp", netlist, cell, condition,
        phi1=pulse(clock.phi1(condition.vdd)),
        phi2=pulse(clock.phi2(condition.vdd)),
        **pair.fields(),
    )


def ideal_deck(netlist, cell, condition, clock):
    return fill(
        "cbcm_ideal.sp", netlist, cell, condition,
        phi1=pulse(clock.phi1(condition.vdd)),
        phi2=pulse(clock.phi2(condition.vdd)),
        up_threshold=f"{-condition.vdd / 2:g}",
        down_threshold=f"{condition.vdd / 2:g}",
        ron=f"{IDEAL_ON_RESISTANCE:g}",
        roff=f"{IDEAL_OFF_RESISTANCE:g}",
    )


def charge_stop(time_constant):
    """End of the reference run, rounded as the deck prints it.

    The measures read at the printed time, and a time rounded up past the end of the
    run would lie outside it, so the run ends at the printed time as well.
    """
    return float(f"{RAMP_TIME + TIME_CONSTANTS * time_constant:.9g}")


def charge_deck(netlist, cell, condition, stop):
    return fill("charge.sp", netlist, cell, condition, ramp=f"{RAMP_TIME:g}", stop=f"{stop:.9g}")


def cbcm_run(session, netlist, cell, condition, bench, frequency, capped=False):
    """One CBCM point, and with capped the same point again under the tight step cap."""
    clock = bench.clock(frequency)
    session.load(cbcm_deck(netlist, cell, condition, clock, bench.pair))

    points = []
    for max_step in [None, CAPPED_STEP] if capped else [None]:
        step, largest = clock.steps(max_step)
        session.run_tran(step, clock.stop, max_step=largest)
        vectors = session.vectors(["time", "q_meas", "q_rep", "phi1", "phi2"])
        points.append(reduce_cbcm(vectors, clock, condition.vdd))
    return points


def ideal_run(session, netlist, cell, condition, bench, frequency):
    """The CBCM point again with ideal switches on the same clocks, in fF."""
    clock = bench.clock(frequency)
    session.load(ideal_deck(netlist, cell, condition, clock))
    step, largest = clock.steps()
    session.run_tran(step, clock.stop, max_step=largest)
    return reduce_ideal(session.vectors(["time", "q_meas"]), clock, condition.vdd)


def charge_run(session, netlist, cell, condition, time_constant):
    """C_ref in fF: the charge drawn 40 R_w C after the ramp, over the far end's voltage then."""
    grounded = read_netlist(netlist).write_grounded(session.folder / f"{cell}.grounded.spice", NEIGHBOUR)
    stop = charge_stop(time_constant)
    session.load(charge_deck(grounded, cell, condition, stop))
    measures = session.run_tran(RAMP_TIME / POINTS_PER_EDGE, stop, max_step=time_constant / POINTS_PER_WINDOW)
    if not measures["far"] > 0:
        raise spice.SimulationError(f"far end of {cell} at {measures['far']!r} V at the end of the run", session.deck)
    return measures["charge"] / measures["far"] * 1e3


RUNS = {"cbcm": cbcm_run, "ideal": ideal_run, "charge": charge_run}


def run_job(session, job):
    kind, arguments = job
    return RUNS[kind](session, *arguments)


def ends_of_each_kind(structures):
    """Indices of the shortest and the longest structure of each kind, in list order."""
    shortest, longest = {}, {}
    for index, structure in enumerate(structures):
        kind = structure.kind
        if kind not in shortest or structure.length < structures[shortest[kind]].length:
            shortest[kind] = index
        if kind not in longest or structure.length > structures[longest[kind]].length:
            longest[kind] = index
    return sorted(set(shortest.values()) | set(longest.values()))


@dataclass(frozen=True)
class CbcmResult:
    structure: str
    length: float
    point: CbcmPoint
    c_ideal: float
    c_ref: float
    c_netlist: float
    replica_hand: float

    @property
    def error_pct(self):
        return (self.point.c - self.c_ref) / self.c_ref * 100

    @property
    def bound_ratio(self):
        return bound_ratio(self.point.c, self.c_ref)

    @property
    def replica_ratio(self):
        return self.point.c_replica / self.replica_hand

    @property
    def switch_charge(self):
        """What the MOS switches add to line A over ideal switches, in fF."""
        return self.point.c - self.c_ideal

    @property
    def reference_deviation(self):
        return self.c_ref / self.c_netlist - 1


@dataclass(frozen=True)
class StepResult:
    structure: str
    length: float
    frequency: float
    c: float
    c_capped: float
    c_replica: float

    @property
    def step_ratio(self):
        """Free step against the capped run, over a tenth of the capped run's error bound."""
        return abs(self.c - self.c_capped) / (STEP_AGREEMENT * error_bound(self.c_capped))




def measure(structures, extractions, condition, run_root, workers=None, bench=None):
    """CBCM, ideal-switch and charge-integration capacitance of line A for every structure."""
    bench = bench or Bench()
    pairs = list(zip(structures, extractions))
    jobs = [(kind, (_netlist(extraction), structure.name, condition, bench, FREQUENCY))
            for kind in ("cbcm", "ideal") for structure, extraction in pairs]
    jobs += [("charge", (_netlist(extraction), structure.name, condition,
                         extraction.figures.resistance * extraction.figures.capacitance))
             for structure, extraction in pairs]
    outcomes = spice.run_pool(run_job, jobs, workers, run_root)

    count = len(structures)
    hand = replica_hand_ff(bench.pair)
    results = []
    for index, (structure, extraction) in enumerate(pairs):
        points, c_ideal, c_ref = outcomes[index], outcomes[count + index], outcomes[2 * count + index]
        c_netlist = extraction.figures.capacitance * 1e15
        check_reference(c_ref, c_netlist, structure.name)
        results.append(CbcmResult(structure.name, structure.length, points[0], c_ideal, c_ref, c_netlist, hand))
    return results


def check_steps(structures, extractions, condition, run_root, workers=None, bench=None):
    """Free step against the capped one at both ends of the frequency span, on both ends of each kind."""
    bench = bench or Bench()
    chosen = [(structures[index], extractions[index]) for index in ends_of_each_kind(structures)]
    cases = [(structure, extraction, frequency) for structure, extraction in chosen for frequency in FREQUENCY_SPAN]
    jobs = [("cbcm", (_netlist(extraction), structure.name, condition, bench, frequency, True))
            for structure, extraction, frequency in cases]
    outcomes = spice.run_pool(run_job, jobs, workers, run_root)
    return [
        StepResult(structure.name, structure.length, frequency, free.c, capped.c, free.c_replica)
        for (structure, _, frequency), (free, capped) in zip(cases, outcomes)
    ]


def _netlist(extraction):
    return Path(extraction.rc_netlist).resolve()
