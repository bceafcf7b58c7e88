import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fimra import spice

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
SETTLED_FRACTION = 0.999
RAMP_TIME = 0.1e-9
TIME_CONSTANTS = 40

# a device counts as conducting once its gate is this share of the supply past its off
# level, well below either threshold voltage, so subthreshold conduction is counted too
ON_FRACTION = 0.1


@dataclass(frozen=True)
class SwitchPair:
    nmos_width: float = 0.5
    pmos_width: float = 1.0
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

    def steps(self, max_step=None):
        """Print step from points per edge, largest step from points per on time."""
        step, largest = spice.tran_steps(self.edge, POINTS_PER_EDGE, self.on_time, POINTS_PER_WINDOW)
        return step, largest if max_step is None else max_step

    def window(self):
        start = START_PERIODS * self.period
        return start, start + MEASURED_PERIODS * self.period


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
    periods = MEASURED_PERIODS

    # integrators read 1 V per pC
    q_meas = (charge_at(time, vectors["q_meas"], stop) - charge_at(time, vectors["q_meas"], start)) * 1e-12
    q_rep = (charge_at(time, vectors["q_rep"], stop) - charge_at(time, vectors["q_rep"], start)) * 1e-12
    current_meas = q_meas / (periods * clock.period)
    current_rep = q_rep / (periods * clock.period)

    c = (current_meas - current_rep) / (vdd * clock.frequency) * 1e15
    c_replica = current_rep / (vdd * clock.frequency) * 1e15
    overlap = overlap_time(time, vectors["phi1"], vectors["phi2"], vdd, start, stop) / periods * 1e12
    return CbcmPoint(clock.frequency, current_meas, current_rep, c, c_replica, overlap)


def fill(deck, netlist, cell, condition, **fields):
    """A bench deck for one RC netlist at one condition."""
    return (DECKS / deck).read_text().format(
        header=f".include {condition.header}",
        netlist=Path(netlist).resolve(),
        cell=cell,
        vdd=f"{condition.vdd:g}",
        **fields,
    )


def cbcm_deck(netlist, cell, condition, clock, pair=SwitchPair()):
    return fill(
        "cbcm.sp", netlist, cell, condition,
        phi1=pulse(clock.phi1(condition.vdd)),
        phi2=pulse(clock.phi2(condition.vdd)),
        **pair.fields(),
    )


def charge_deck(netlist, cell, condition):
    return fill(
        "charge.sp", netlist, cell, condition,
        ramp=f"{RAMP_TIME:g}",
        settled=f"{SETTLED_FRACTION * condition.vdd:.6g}",
    )


FREQUENCY = 10e6

# the free step must land within this share of the error bound of the capped run
STEP_AGREEMENT = 0.1


@dataclass(frozen=True)
class CbcmResult:
    structure: str
    length: float
    point: CbcmPoint
    c_ref: float
    replica_hand: float
    c_capped: float | None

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
    def step_ratio(self):
        """Free step against the capped run, over a tenth of the error bound; None without a capped run."""
        if self.c_capped is None:
            return None
        return abs(self.point.c - self.c_capped) / (STEP_AGREEMENT * error_bound(self.c_ref))


def cbcm_run(session, netlist, cell, condition, frequency, capped=False):
    """One CBCM point, and with capped the same point again under the tight step cap."""
    clock = Clock(frequency)
    _, stop = clock.window()
    session.load(cbcm_deck(netlist, cell, condition, clock))

    points = []
    for max_step in [None, CAPPED_STEP] if capped else [None]:
        step, largest = clock.steps(max_step)
        session.run_tran(step, stop, max_step=largest)
        vectors = session.vectors(["time", "q_meas", "q_rep", "phi1", "phi2"])
        points.append(reduce_cbcm(vectors, clock, condition.vdd))
    return points


def charge_run(session, netlist, cell, condition, time_constant):
    """C_ref in fF from the charge drawn until the far end has settled."""
    stop = RAMP_TIME + TIME_CONSTANTS * time_constant
    session.load(charge_deck(netlist, cell, condition))
    measures = session.run_tran(RAMP_TIME / POINTS_PER_EDGE, stop, max_step=time_constant / POINTS_PER_WINDOW)
    return measures["charge"] * 1e-12 / condition.vdd * 1e15


RUNS = {"cbcm": cbcm_run, "charge": charge_run}


def run_job(session, job):
    kind, arguments = job
    return RUNS[kind](session, *arguments)


def shortest_of_each_kind(structures):
    """Index of the shortest structure of each kind."""
    shortest = {}
    for index, structure in enumerate(structures):
        if structure.kind not in shortest or structure.length < structures[shortest[structure.kind]].length:
            shortest[structure.kind] = index
    return shortest


def measure(structures, extractions, condition, run_root, workers=None):
    """CBCM and charge-integration capacitance of line A for every structure."""
    # the shortest structure of each kind is run again with a tight step cap
    capped = set(shortest_of_each_kind(structures).values())
    cbcm_jobs = [
        ("cbcm", (Path(e.rc_netlist).resolve(), s.name, condition, FREQUENCY, index in capped))
        for index, (s, e) in enumerate(zip(structures, extractions))
    ]
    charge_jobs = [
        ("charge", (Path(e.rc_netlist).resolve(), s.name, condition, e.figures.resistance * e.figures.capacitance))
        for s, e in zip(structures, extractions)
    ]
    outcomes = spice.run_pool(run_job, cbcm_jobs + charge_jobs, workers, run_root)

    hand = replica_hand_ff(SwitchPair())
    results = []
    for structure, points, c_ref in zip(structures, outcomes, outcomes[len(structures):]):
        c_capped = points[1].c if len(points) > 1 else None
        results.append(CbcmResult(structure.name, structure.length, points[0], c_ref, hand, c_capped))
    return results
