from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fimra import FimraError, kit
from fimra.wiremodel import LUMPED_FACTOR, STEP_FACTOR

DECKS = Path(__file__).resolve().parent.parent / "decks"
CELLS_FILE = ("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

DRIVER_CELLS = ("sg13g2_inv_1", "sg13g2_inv_4")
EDGES = ("rise", "fall")

# lumped loads of the driver runs, log-spaced from LEAST_LOAD to the cell's max_capacitance
LOAD_COUNT = 7
LEAST_LOAD = 10e-15

# The input ramp of the driver runs, which two cells shape before the driving cell. Loads run from the lightest.
# The half period and largest step come from the ramp on the first load, and from the delay and slews measured
# on the load before on every later one, the half period scaled up by the ratio of the loads. Every run is
# checked for settling and for points on each edge.
RAMP = 20e-12
FIRST_HALF_PERIOD_RAMPS = 100
HALF_PERIOD_TIMES = 10
STEPS_PER_SLEW = 16
EDGE_POINTS = 8
SETTLED = 0.01

# the cell check sits at this load index of the kit's table
CHECK_INDEX = 1


class StageError(FimraError):
    pass


def cells_netlist():
    found = kit.path(*CELLS_FILE)
    if not found.is_file():
        raise kit.KitError(f"the kit has no {found}")
    return found


def netlist_cells(path=None):
    """Names of the subcircuits of the kit's cell netlist, in lower case as SPICE reads them."""
    path = Path(path) if path is not None else cells_netlist()
    try:
        text = path.read_text(encoding="latin-1")
    except OSError as error:
        raise kit.KitError(f"{path}: {error.strerror}") from None
    return {line.split()[1].lower() for line in text.splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def opposite(edge):
    return {"rise": "fall", "fall": "rise"}[edge]


def crossing(time, voltage, level, edge, start=0.0):
    """Time of the first crossing of level in the direction of edge at or after start, by linear interpolation."""
    time, voltage = np.asarray(time, dtype=float), np.asarray(voltage, dtype=float)
    if edge not in EDGES:
        raise StageError(f"'{edge}' is not an edge ({', '.join(EDGES)})")
    if time.shape != voltage.shape or time.ndim != 1 or len(time) < 2:
        raise StageError(f"a waveform needs matching time and voltage vectors, not {time.shape} and {voltage.shape}")
    if np.any(np.diff(time) <= 0):
        raise StageError("waveform time does not increase")
    sign = 1 if edge == "rise" else -1
    above = sign * (voltage - level) >= 0
    for index in np.nonzero(~above[:-1] & above[1:] & (time[1:] >= start))[0]:
        t0, t1, v0, v1 = time[index], time[index + 1], voltage[index], voltage[index + 1]
        found = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if found >= start:
            return found
    raise StageError(f"no {edge} through {level:.4g} V at or after {start:.4g} s")


@dataclass(frozen=True)
class Thresholds:
    """Delay and slew thresholds of a Liberty header as fractions of the supply."""
    input: dict
    output: dict
    lower: dict
    upper: dict
    derate: float

    @classmethod
    def of(cls, header):
        return cls(header.input_threshold, header.output_threshold, header.slew_lower, header.slew_upper,
                   header.slew_derate)

    def delay(self, time, driven, driving, edge, vdd, start=0.0):
        """Delay from the input's crossing to the output's, edge naming the output's direction (inverting cell)."""
        before = opposite(edge)
        t_in = crossing(time, driven, self.input[before] * vdd, before, start)
        return crossing(time, driving, self.output[edge] * vdd, edge, t_in) - t_in

    def edge_times(self, time, voltage, edge, vdd, start=0.0):
        """Times of the lower and upper slew thresholds of the first edge after start, in the edge's order."""
        first, second = (self.lower, self.upper) if edge == "rise" else (self.upper, self.lower)
        t_first = crossing(time, voltage, first[edge] * vdd, edge, start)
        return t_first, crossing(time, voltage, second[edge] * vdd, edge, t_first)

    def slew(self, time, voltage, edge, vdd, start=0.0):
        """Slew of the first edge after start, as the library's tables state it."""
        t_first, t_second = self.edge_times(time, voltage, edge, vdd, start)
        return (t_second - t_first) / self.derate


def edge_points(time, first, second):
    return int(np.count_nonzero((time >= first) & (time <= second)))


def check_waveform(time, voltages, vdd, ends, edges, thresholds, where):
    """Raise if a waveform is not finite, a node has not settled to a rail at each end time, or an edge holds too
    few points."""
    for name, values in (("time", time), *voltages.items()):
        if not np.all(np.isfinite(values)):
            raise StageError(f"{where}: {name} holds a value that is not finite")
    for end in ends:
        # the simulator's last point can fall a rounding short of the stop time
        if not time[0] <= end <= time[-1] * (1 + 1e-9):
            raise StageError(f"{where}: end time {end:.4g} s is outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
        index = np.searchsorted(time, end, side="right") - 1
        for name, voltage in voltages.items():
            level = voltage[index] / vdd
            if min(abs(level), abs(1 - level)) > SETTLED:
                raise StageError(f"{where}: {name} is at {level:.3f} of the supply at {end:.4g} s, not settled")
    for name, edge, start in edges:
        first, second = thresholds.edge_times(time, voltages[name], edge, vdd, start)
        count = edge_points(time, first, second)
        if count < EDGE_POINTS:
            raise StageError(f"{where}: the {edge} of {name} after {start:.4g} s holds {count} points, "
                             f"fewer than {EDGE_POINTS}")


def lumped_loads(max_capacitance, count=LOAD_COUNT, least=LEAST_LOAD):
    if max_capacitance is None:
        raise StageError("the output pin has no max_capacitance")
    if not max_capacitance > least:
        raise StageError(f"max_capacitance {max_capacitance!r} F is not above the least load {least!r} F")
    return tuple(float(load) for load in np.geomspace(least, max_capacitance, count))


def pulse(ramp, half, vdd):
    """PULSE values of one period: a rise after one ramp, and a fall starting half a period later."""
    return [0.0, vdd, ramp, ramp, ramp, half - ramp, 2 * half]


@dataclass(frozen=True)
class LoadPoint:
    """The driving cell's delay and output slew on one lumped load, with its input slew."""
    load: float
    delay: float
    slew: float
    input_slew: float


@dataclass(frozen=True)
class DriverJob:
    cell: str
    loads: tuple
    check_load: float
    header: Path
    vdd: float
    thresholds: Thresholds


@dataclass(frozen=True)
class DriverRun:
    """Bare and receiving delays on each lumped load, the cell check, the load check's point and the input charge.

    The load check's point is the driving cell with its receiving cell at the geometric mean of the two lightest
    loads, a load that neither the brackets nor C_L are taken on.
    """
    cell: str
    points: dict
    received: dict
    check: dict
    probe: dict
    pin_capacitance: dict
    pin_half: dict


def driver_deck(job, half, load):
    return (DECKS / "driver.sp").read_text().format(
        cell=job.cell, header=f".include {job.header}", cells=cells_netlist(), vdd=f"{job.vdd:g}",
        pulse=" ".join(f"{value:.6e}" for value in pulse(RAMP, half, job.vdd)), load=f"{load:.9e}")


# (input, output) of the bare and the receiving driving cell
DRIVEN = {"bare": ("v(drive_in)", "v(out)"), "with": ("v(with_drive_in)", "v(with_out)")}
DRIVER_NODES = ("v(in)", "v(feed_in)", "v(drive_in)", "v(out)", "v(with_feed_in)", "v(with_drive_in)",
                "v(with_out)", "v(with_next)", "v(pin)", "v(pin_out)")
LOAD_CAPACITORS = ("cshape", "cfeed", "cdrive", "cwith_shape", "cwith_feed", "cwith_drive", "cwith_receive")


def probe_load(loads):
    """The load of the load check, the geometric mean of the two lightest lumped loads."""
    lightest = sorted(loads)[:2]
    if len(lightest) < 2:
        raise StageError(f"the load check needs two lumped loads, not {len(lightest)}")
    return float(np.sqrt(lightest[0] * lightest[1]))


def driver_run(session, job):
    """Delay and slew of the driving cell, bare and with its receiving cell, on each load, the check load and the
    load check's load, and the lone cell's input charge.

    The first edge at the driving cell's output is a fall, the second a rise.
    """
    probe = probe_load(job.loads)
    loads = sorted({*job.loads, job.check_load, probe})
    half, scale = FIRST_HALF_PERIOD_RAMPS * RAMP, RAMP
    session.load(driver_deck(job, half, loads[0]))
    found = {path: {edge: [] for edge in EDGES} for path in DRIVEN}
    check, probed, charges = {}, {}, None
    for index, load in enumerate(loads):
        if index:
            for name in LOAD_CAPACITORS:
                session.alter(name, load)
            for name in ("vin", "vpin"):
                session.alter_pulse(name, pulse(RAMP, half, job.vdd))
        step = scale / STEPS_PER_SLEW
        stop = RAMP + 2 * half
        session.run_tran(step, stop, max_step=step)
        vectors = session.vectors(["time", *DRIVER_NODES, "i(vpin)"])
        time = vectors["time"]
        voltages = {name: vectors[name] for name in DRIVER_NODES}
        starts = {"fall": 0.0, "rise": RAMP + half}
        where = f"{job.cell} on {load * 1e15:.4g} fF"
        edges = [(node, edge if node in ("v(out)", "v(with_out)") else opposite(edge), starts[edge])
                 for node in ("v(out)", "v(drive_in)", "v(with_out)", "v(with_drive_in)") for edge in EDGES]
        edges += [("v(with_next)", opposite(edge), starts[edge]) for edge in EDGES]
        check_waveform(time, voltages, job.vdd, (RAMP + half, stop), edges, job.thresholds, where)

        measured = {}
        for path, (driven, driving) in DRIVEN.items():
            measured[path] = {edge: LoadPoint(
                load,
                job.thresholds.delay(time, voltages[driven], voltages[driving], edge, job.vdd, starts[edge]),
                job.thresholds.slew(time, voltages[driving], edge, job.vdd, starts[edge]),
                job.thresholds.slew(time, voltages[driven], opposite(edge), job.vdd, starts[edge]))
                for edge in EDGES}
        if load == job.check_load:
            check = measured["bare"]
        if load == probe:
            probed = measured["with"]
        if load in job.loads:
            for path in DRIVEN:
                for edge in EDGES:
                    found[path][edge].append(measured[path][edge])
        if charges is None:
            charges = pin_charges(time, vectors["i(vpin)"], voltages["v(pin)"], RAMP + half, job.vdd, job.cell)
        scale = min(min(point.slew, point.input_slew) for points in measured.values() for point in points.values())
        if index + 1 < len(loads):
            half = HALF_PERIOD_TIMES * loads[index + 1] / load * max(
                point.delay + point.slew + point.input_slew
                for points in measured.values() for point in points.values())
    bare, received = ({edge: tuple(points) for edge, points in found[path].items()} for path in ("bare", "with"))
    return DriverRun(job.cell, bare, received, check, probed, *charges)


def pin_charges(time, current, pin, middle, vdd, cell):
    """Input capacitance of the lone cell for a rising and a falling input, from the charge over each swing,
    and from the charge up to the input's midpoint over half the supply.

    ngspice's source current flows from its positive node through the source, so a charging input draws
    a negative current.
    """
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    at_middle = np.interp(middle, time, charge)
    full = {"rise": -at_middle / vdd, "fall": (charge[-1] - at_middle) / vdd}
    half = {}
    for edge, start, before, sign in (("rise", 0.0, 0.0, -1), ("fall", middle, at_middle, 1)):
        crossed = crossing(time, pin, vdd / 2, edge, start)
        half[edge] = sign * (np.interp(crossed, time, charge) - before) / (vdd / 2)
    if not all(value > 0 for value in [*full.values(), *half.values()]):
        raise StageError(f"{cell}: input charge gives {full} over the swings and {half} to the midpoints, "
                         f"not positive capacitances")
    return full, half


@dataclass(frozen=True)
class Bracket:
    """The two lumped loads around a total load, and the R_dr and C_int of the line through them."""
    low: LoadPoint
    high: LoadPoint

    @property
    def slope(self):
        return (self.high.delay - self.low.delay) / (self.high.load - self.low.load)

    @property
    def resistance(self):
        return self.slope / LUMPED_FACTOR

    @property
    def c_int(self):
        return self.low.delay / self.slope - self.low.load


def bracket(points, total):
    """The pair of neighbouring loads whose lower one is the greatest load at or under total.

    A total exactly on the last load takes the last pair, and one outside the loads raises.
    """
    points = sorted(points, key=lambda point: point.load)
    if len(points) < 2:
        raise StageError(f"a bracket needs two lumped loads, not {len(points)}")
    loads = [point.load for point in points]
    if len(set(loads)) != len(loads):
        raise StageError("the lumped loads repeat")
    if not loads[0] <= total <= loads[-1]:
        raise StageError(f"total load {total * 1e15:.6g} fF is outside the lumped loads, "
                         f"{loads[0] * 1e15:.6g} to {loads[-1] * 1e15:.6g} fF")
    index = min(int(np.searchsorted(loads, total, side="right")) - 1, len(points) - 2)
    return Bracket(points[index], points[index + 1])


def stage_delay(pair, resistance, capacitance, c_load):
    """0.69 R_dr (C_int + C_w + C_L) + 0.38 R_w C_w + 0.69 R_w C_L."""
    return (LUMPED_FACTOR * pair.resistance * (pair.c_int + capacitance + c_load)
            + STEP_FACTOR * resistance * capacitance + LUMPED_FACTOR * resistance * c_load)


def receiving_loads(points, received):
    """(load, C_L) at each lumped load of one edge, with C_L = (t_with - t_bare) / (0.69 R_dr) and R_dr of the
    bracket whose lower load is that load, the last load taking the last pair."""
    points = sorted(points, key=lambda point: point.load)
    with_cell = {point.load: point for point in received}
    if sorted(with_cell) != [point.load for point in points]:
        raise StageError("the runs with a receiving cell are not on the lumped loads of the bare runs")
    found = []
    for point in points:
        c_load = (with_cell[point.load].delay - point.delay) / (LUMPED_FACTOR * bracket(points, point.load).resistance)
        if not c_load > 0:
            raise StageError(f"the receiving cell adds {c_load * 1e15:.4g} fF at {point.load * 1e15:.4g} fF, "
                             f"not a positive load")
        found.append((point.load, c_load))
    return tuple(found)


def stage_load(points, loads, capacitance):
    """The bracket of C_w + C_L, chosen with C_L of the lightest load, and C_L read at that bracket's lower load."""
    loads = dict(sorted(loads))
    if not loads:
        raise StageError("no C_L is given")
    pair = bracket(points, capacitance + next(iter(loads.values())))
    if pair.low.load not in loads:
        raise StageError(f"no C_L is given at the bracket's lower load, {pair.low.load * 1e15:.4g} fF")
    return pair, loads[pair.low.load]


# the load check's bound on the model against the driving cell with its receiving cell
LOAD_CHECK_FRACTION = 0.01


@dataclass(frozen=True)
class LoadCheck:
    """The driving cell with its receiving cell on a lumped load between two lumped loads, against the model, and
    the model with the other edge's C_L, printed to show how far a swapped edge would read."""
    cell: str
    edge: str
    load: float
    c_load: float
    bracket: Bracket
    delay: float
    model: float
    swapped: float

    @property
    def error_pct(self):
        return 100 * (self.model - self.delay) / self.delay

    @property
    def swapped_error_pct(self):
        return 100 * (self.swapped - self.delay) / self.delay

    @property
    def passed(self):
        return abs(self.model - self.delay) <= LOAD_CHECK_FRACTION * self.delay


def load_check(cell, edge, points, loads, probe, other_loads):
    """0.69 R_dr (C_int + L + C_L) against the delay with the receiving cell on the lumped load L of probe, and
    the same with other_loads, the other edge's C_L, in place of loads."""
    pair, c_load = stage_load(points, loads, probe.load)
    other_pair, other = stage_load(points, other_loads, probe.load)
    return LoadCheck(cell, edge, probe.load, c_load, pair, probe.delay, stage_delay(pair, 0.0, probe.load, c_load),
                     stage_delay(other_pair, 0.0, probe.load, other))
