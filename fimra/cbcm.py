import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from fimra import fit, spice, window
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

# leaky variant: leakage as a share of the signal at the window's centre
LEAK_FRACTION = 0.02

# the leaky intercept against V / (2 R_leak) (hand calculation)
INTERCEPT_LIMIT = 0.1

# the free step must land within this share of the error bound of the capped run
STEP_AGREEMENT = 0.1


# models of the NMOS and the PMOS of a switch pair, as the decks name them
SWITCH_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


@dataclass(frozen=True)
class SwitchPair:
    # The NMOS at the kit's least lv width (wmin of its subcircuit) and the PMOS at twice that, because
    # the charge a switch leaves on the midpoint at turn-off grows with its channel.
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

    def on_ends(self):
        """End of each PMOS (phi1) and NMOS (phi2) on time in the measured periods, in time order."""
        ends = []
        for period in range(START_PERIODS, START_PERIODS + MEASURED_PERIODS):
            start = period * self.period + self.dead + self.edge + self.on_time
            ends += [("phi1", start), ("phi2", start + self.half)]
        return ends

    @property
    def stop(self):
        # the run spans every time that is read and goes on for a dead time past the last, because
        # the window end, computed as start plus five periods, can fall one rounding step past the
        # last sample of a run that stops there
        return max(self.window()[1], self.on_ends()[-1][1]) + self.dead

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
    vdd: float
    current_meas: float  # A
    current_rep: float  # A
    current: float  # A, line A's share
    c: float  # fF, line A
    c_replica: float  # fF
    overlap_ps: float  # per period
    residual: float  # V, far end from the rail at the end of the worst conduction window

    @property
    def charge_margin(self):
        return window.charge_margin(self.residual, self.vdd)


def window_ends(clock, vdd):
    """End of each PMOS and NMOS conduction window in the measured periods, with the rail it charges to."""
    rails = {"phi1": vdd, "phi2": 0.0}
    return [(when, rails[phase]) for phase, when in clock.on_ends()]


def far_residual(time, far, clock, vdd):
    """Largest distance of line A's far end from its rail at the end of a conduction window."""
    time = np.asarray(time, dtype=float)
    far = np.asarray(far, dtype=float)
    worst = -math.inf
    for when, rail in window_ends(clock, vdd):
        if when < time[0] or when > time[-1]:
            raise ValueError(f"no sample spans the window end at t = {when:g} s")
        worst = max(worst, abs(rail - float(np.interp(when, time, far))))
    return worst


def reduce_cbcm(vectors, clock, vdd):
    """CBCM figures from the integrator, clock and far-end vectors of one run."""
    time = vectors["time"]
    start, stop = clock.window()
    current_meas = average_current(time, vectors["q_meas"], clock)
    current_rep = average_current(time, vectors["q_rep"], clock)

    current = current_meas - current_rep
    c = current / (vdd * clock.frequency) * 1e15
    c_replica = current_rep / (vdd * clock.frequency) * 1e15
    overlap = overlap_time(time, vectors["phi1"], vectors["phi2"], vdd, start, stop) / MEASURED_PERIODS * 1e12
    residual = far_residual(time, vectors["a_far"], clock, vdd)
    return CbcmPoint(clock.frequency, vdd, current_meas, current_rep, current, c, c_replica, overlap, residual)


def reduce_ideal(vectors, clock, vdd):
    """Capacitance in fF that the ideal switches charge a period, and the far end's worst residual in V."""
    c = average_current(vectors["time"], vectors["q_meas"], clock) / (vdd * clock.frequency) * 1e15
    return c, far_residual(vectors["time"], vectors["a_far"], clock, vdd)


def fill(deck, netlist, cell, condition, **fields):
    """A bench deck for one RC netlist at one condition."""
    return (DECKS / deck).read_text().format(
        header=f".include {condition.header}",
        netlist=Path(netlist).resolve(),
        cell=cell,
        vdd=f"{condition.vdd:g}",
        **fields,
    )


def cbcm_deck(netlist, cell, condition, clock, pair, leak=None):
    """The bench deck; leak is the leaky variant's resistor from line A's far end to ground, in ohm."""
    if leak is None:
        leak_line = "* leak-free: no resistor on line A's far end"
    elif math.isfinite(leak) and leak > 0:
        leak_line = f"rleak a_far 0 {leak:.9g}"
    else:
        raise ValueError(f"leak resistance {leak!r} ohm is not a positive number")
    return fill(
        "cbcm.sp", netlist, cell, condition,
        phi1=pulse(clock.phi1(condition.vdd)),
        phi2=pulse(clock.phi2(condition.vdd)),
        leak=leak_line,
        **pair.fields(),
    )


def ideal_deck(netlist, cell, condition, clock, on_resistance=IDEAL_ON_RESISTANCE):
    return fill(
        "cbcm_ideal.sp", netlist, cell, condition,
        phi1=pulse(clock.phi1(condition.vdd)),
        phi2=pulse(clock.phi2(condition.vdd)),
        up_threshold=f"{-condition.vdd / 2:g}",
        down_threshold=f"{condition.vdd / 2:g}",
        ron=f"{on_resistance:g}",
        roff=f"{IDEAL_OFF_RESISTANCE:g}",
    )


def charge_stop(time_constant):
    """Time of the reference's measures, rounded as the deck prints it."""
    return float(f"{RAMP_TIME + TIME_CONSTANTS * time_constant:.9g}")


def charge_deck(netlist, cell, condition, stop):
    return fill("charge.sp", netlist, cell, condition, ramp=f"{RAMP_TIME:g}", stop=f"{stop:.9g}")


CBCM_VECTORS = ["time", "q_meas", "q_rep", "phi1", "phi2", "a_far"]


def cbcm_point(session, clock, vdd, max_step=None):
    step, largest = clock.steps(max_step)
    session.run_tran(step, clock.stop, max_step=largest)
    return reduce_cbcm(session.vectors(CBCM_VECTORS), clock, vdd)


def cbcm_run(session, netlist, cell, condition, bench, frequency, capped=False):
    """One CBCM point, and with capped the same point again under the tight step cap."""
    clock = bench.clock(frequency)
    session.load(cbcm_deck(netlist, cell, condition, clock, bench.pair))
    caps = [None, CAPPED_STEP] if capped else [None]
    return [cbcm_point(session, clock, condition.vdd, max_step) for max_step in caps]


def sweep_run(session, netlist, cell, condition, bench, frequencies, leak=None, max_step=None):
    """CBCM points at each frequency from one circuit load, the clocks set with alter, and with max_step the
    largest step capped."""
    frequencies = list(frequencies)
    if not frequencies:
        raise ValueError(f"{cell}: a sweep needs a frequency")
    session.load(cbcm_deck(netlist, cell, condition, bench.clock(frequencies[0]), bench.pair, leak))

    points = []
    for index, frequency in enumerate(frequencies):
        clock = bench.clock(frequency)
        if index:
            session.alter_pulse("vphi1", clock.phi1(condition.vdd))
            session.alter_pulse("vphi2", clock.phi2(condition.vdd))
        points.append(cbcm_point(session, clock, condition.vdd, max_step))
    return points


def switch_run(session, condition, pair):
    """On-resistance of the NMOS and the PMOS of a pair, in ohm, at full gate drive and half the supply."""
    half = condition.vdd / 2
    session.load((DECKS / "switch_op.sp").read_text().format(
        header=f".include {condition.header}", vdd=f"{condition.vdd:g}", half=f"{half:g}", **pair.fields()))
    session.run_op()
    currents = session.vectors(["i(vdrain_n)", "i(vdrain_p)"])
    resistances = []
    for name in ("i(vdrain_n)", "i(vdrain_p)"):
        current = abs(float(currents[name][0]))
        if not (math.isfinite(current) and current > 0):
            raise spice.SimulationError(f"{name} is {current!r} A at the operating point", session.deck)
        resistances.append(half / current)
    return tuple(resistances)


def ideal_run(session, netlist, cell, condition, bench, frequency, on_resistance=IDEAL_ON_RESISTANCE):
    """The CBCM point again with ideal switches on the same clocks: C in fF and the far end's residual in V."""
    clock = bench.clock(frequency)
    session.load(ideal_deck(netlist, cell, condition, clock, on_resistance))
    step, largest = clock.steps()
    session.run_tran(step, clock.stop, max_step=largest)
    return reduce_ideal(session.vectors(["time", "q_meas", "a_far"]), clock, condition.vdd)


def charge_run(session, netlist, cell, condition, time_constant):
    """C_ref in fF: the charge drawn 40 R_w C after the ramp, over the far end's voltage then."""
    grounded = read_netlist(netlist).write_grounded(session.folder / f"{cell}.grounded.spice", NEIGHBOUR)
    stop = charge_stop(time_constant)
    session.load(charge_deck(grounded, cell, condition, stop))

    # the run's last point can fall a rounding step short of its stop, which leaves a measure
    # there out of the run, so the run goes one print step past the measures
    step = RAMP_TIME / POINTS_PER_EDGE
    measures = session.run_tran(step, stop + step, max_step=time_constant / POINTS_PER_WINDOW)
    if not measures["far"] > 0:
        raise spice.SimulationError(f"far end of {cell} at {measures['far']!r} V at the end of the run", session.deck)
    return measures["charge"] / measures["far"] * 1e3


RUNS = {"cbcm": cbcm_run, "sweep": sweep_run, "ideal": ideal_run, "charge": charge_run, "switch": switch_run}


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
class SweepResult:
    structure: str
    kind: str
    length: float
    plan: window.Plan
    points: tuple
    fit: fit.FrequencyFit
    c_netlist: float  # fF
    replica_hand: float  # fF
    c_ref: float = math.nan  # fF
    c_ideal: float = math.nan  # fF, at the middle point
    leak: float = None  # ohm, the leaky variant's resistor

    @property
    def point(self):
        """The middle point of the sweep, at which the ideal switches are run."""
        return self.points[len(self.points) // 2]

    @property
    def c(self):
        return self.fit.c

    @property
    def error_pct(self):
        return (self.fit.c - self.c_ref) / self.c_ref * 100

    @property
    def bound_ratio(self):
        return bound_ratio(self.fit.c, self.c_ref)

    @property
    def point_bound_ratios(self):
        return [bound_ratio(point.c, self.c_ref) for point in self.points]

    @property
    def dividing_error_pct(self):
        return [(point.c - self.c_ref) / self.c_ref * 100 for point in self.points]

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

    @property
    def charge_margin(self):
        return min(point.charge_margin for point in self.points)

    def signal_margin(self):
        return window.signal_margin(self.fit.c, self.fit.vdd, self.plan.lowest, self.fit.leakage_bound())

    @property
    def intercept_hand(self):
        """The leaky variant's intercept from its hand calculation, V / (2 R_leak), in A."""
        return self.fit.vdd / (2 * self.leak)

    @property
    def intercept_ratio(self):
        return self.fit.leakage / self.intercept_hand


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




def switch_resistance(condition, run_root, bench=None):
    """R_sw of the window: the larger on-resistance of the pair at the corner being run."""
    bench = bench or Bench()
    nmos, pmos = spice.run_pool(run_job, [("switch", (condition, bench.pair))], 1, run_root)[0]
    return max(nmos, pmos)


def plan_sweeps(structures, extractions, r_switch, bench=None):
    """The window plan of each structure, refused where a transient of the sweep or of the step check would pass
    the session's point limit."""
    bench = bench or Bench()
    plans = [window.plan(structure.name, r_switch, extraction.figures.resistance, extraction.figures.capacitance,
                         bench.edge, bench.dead)
             for structure, extraction in zip(structures, extractions)]
    checked = set(ends_of_each_kind(structures))
    for index, plan in enumerate(plans):
        refuse_long_transients(plan, bench, capped=index in checked)
    return plans


def transient_points(clock, max_step=None):
    """The fewest points a CBCM transient can take: its stop over its largest step."""
    _, largest = clock.steps(max_step)
    return clock.stop / largest


def refuse_long_transients(plan, bench, capped=False, limit=spice.POINT_LIMIT):
    """Refuse a plan before it is simulated where one of its transients would pass the point limit."""
    runs = [(frequency, None) for frequency in plan.frequencies]
    if capped:
        runs += [(plan.lowest, CAPPED_STEP), (plan.highest, CAPPED_STEP)]
    for frequency, max_step in runs:
        points = transient_points(bench.clock(frequency), max_step)
        if points > limit:
            step = " with the step capped" if max_step else ""
            raise window.WindowError(
                f"{plan.structure}: the transient at {frequency:g} Hz{step} takes at least {points:.4g} points, "
                f"over the limit of {limit}, with {bench.edge * 1e9:g} ns clock edges")


def leak_conduction_time(clock):
    """Time a period during which the PMOS holds line A at the supply, from the middle of one gate edge to the
    middle of the next."""
    return clock.half - 2 * clock.dead - clock.edge


def leak_resistance(plan, bench=None):
    """The leaky variant's resistor: its current is LEAK_FRACTION of C V f at the plan's centre."""
    bench = bench or Bench()
    return leak_conduction_time(bench.clock(plan.centre)) / (LEAK_FRACTION * plan.c)


def leak_slope_bias(leak, bench=None):
    """Capacitance in fF that the leak adds to the slope, because its conduction time falls as the period does.

    The leak current averaged over a period is (V / R) (1/2 - (2 t_dead + t_edge) f), so its intercept is V / (2 R)
    and its slope over V is -(2 t_dead + t_edge) / R.
    """
    bench = bench or Bench()
    return -(2 * bench.dead + bench.edge) / leak * 1e15


def measure(structures, extractions, condition, run_root, plans, workers=None, bench=None,
            leaky=False, ideal=True, reference=True):
    """A CBCM sweep of line A on every structure at its planned frequencies, leak-free or leaky, with the
    ideal-switch run at the middle point and the charge-integration reference where asked."""
    bench = bench or Bench()
    cases = list(zip(structures, extractions, plans))
    leaks = [leak_resistance(plan, bench) if leaky else None for plan in plans]
    jobs = [("sweep", (_netlist(extraction), structure.name, condition, bench, plan.frequencies, leak))
            for (structure, extraction, plan), leak in zip(cases, leaks)]
    if ideal:
        jobs += [("ideal", (_netlist(extraction), structure.name, condition, bench,
                            plan.frequencies[len(plan.frequencies) // 2]))
                 for structure, extraction, plan in cases]
    if reference:
        jobs += [("charge", (_netlist(extraction), structure.name, condition,
                             extraction.figures.resistance * extraction.figures.capacitance))
                 for structure, extraction, _ in cases]
    outcomes = iter(spice.run_pool(run_job, jobs, workers, run_root))
    sweeps = [next(outcomes) for _ in cases]
    ideals = [next(outcomes)[0] if ideal else math.nan for _ in cases]
    references = [next(outcomes) if reference else math.nan for _ in cases]

    hand = replica_hand_ff(bench.pair)
    results = []
    for (structure, extraction, plan), points, leak, c_ideal, c_ref in zip(cases, sweeps, leaks, ideals, references):
        c_netlist = extraction.figures.capacitance * 1e15
        if reference:
            check_reference(c_ref, c_netlist, structure.name)
        fitted = fit.fit_frequency([point.frequency for point in points], [point.current for point in points],
                                   condition.vdd)
        results.append(SweepResult(structure.name, structure.kind, structure.length, plan, tuple(points), fitted,
                                   c_netlist, hand, c_ref, c_ideal, leak))
    return results


def check_steps(structures, extractions, condition, run_root, plans, workers=None, bench=None):
    """Free step against the capped one at the lowest and highest planned frequency, on both ends of each kind."""
    bench = bench or Bench()
    chosen = [(structures[index], extractions[index], plans[index]) for index in ends_of_each_kind(structures)]
    cases = [(structure, extraction, frequency) for structure, extraction, plan in chosen
             for frequency in (plan.lowest, plan.highest)]
    jobs = [("cbcm", (_netlist(extraction), structure.name, condition, bench, frequency, True))
            for structure, extraction, frequency in cases]
    outcomes = spice.run_pool(run_job, jobs, workers, run_root)
    return [
        StepResult(structure.name, structure.length, frequency, free.c, capped.c, free.c_replica)
        for (structure, _, frequency), (free, capped) in zip(cases, outcomes)
    ]


def _netlist(extraction):
    return Path(extraction.rc_netlist).resolve()
