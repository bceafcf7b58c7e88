import math
from pathlib import Path

import numpy as np
import pytest

from fimra import FimraError, chain, corners, liberty, spice, stage
from fimra.stage import EDGE_POINTS, Bracket, LoadPoint, StageError, Thresholds

CASES = Path(__file__).parent / "cases"
PS = 1e-12
FF = 1e-15
VDD = 1.2


def near(expected, rel=1e-9):
    # pytest.approx keeps its 1e-12 absolute tolerance beside rel, which passes any two values in F
    return pytest.approx(expected, rel=rel, abs=0)


# delays that bend upward, so each neighbouring pair has its own R_dr and C_int
LOADS = (10, 17, 29, 50, 85, 145, 300)
DELAYS = (21, 30, 44, 68, 110, 185, 390)


def points(loads=LOADS, delays=DELAYS):
    return [LoadPoint(load * FF, delay * PS, 0.0, 0.0) for load, delay in zip(loads, delays)]


def pair_loads(pair):
    return round(pair.low.load / FF), round(pair.high.load / FF)


# bracket

def test_pairs_have_their_own_line():
    pairs = [Bracket(low, high) for low, high in zip(points(), points()[1:])]
    assert len({round(pair.resistance, 6) for pair in pairs}) == len(pairs)
    assert len({round(pair.c_int / FF, 6) for pair in pairs}) == len(pairs)


@pytest.mark.parametrize("total, expected", [
    (LOADS[0] * FF * (1 + 1e-9), (10, 17)),
    (LOADS[-1] * FF * (1 - 1e-9), (145, 300)),
    (LOADS[-1] * FF, (145, 300)),
])
def test_bracket_at_the_ends(total, expected):
    assert pair_loads(stage.bracket(points(), total)) == expected


@pytest.mark.parametrize("index", range(1, len(LOADS) - 1))
def test_bracket_on_an_inner_load(index):
    pair = stage.bracket(points(), LOADS[index] * FF)
    assert pair_loads(pair) == (LOADS[index], LOADS[index + 1])
    assert stage.stage_delay(pair, 0.0, LOADS[index] * FF, 0.0) == near(DELAYS[index] * PS, rel=1e-12)


@pytest.mark.parametrize("total", [LOADS[0] * FF * (1 - 1e-9), LOADS[-1] * FF * (1 + 1e-9)])
def test_bracket_outside_the_loads(total):
    with pytest.raises(StageError, match="outside the lumped loads"):
        stage.bracket(points(), total)


@pytest.mark.parametrize("loads", [(10, 17, 17, 50), (10,), ()])
def test_bracket_needs_distinct_loads(loads):
    with pytest.raises(StageError):
        stage.bracket(points(loads, DELAYS[:len(loads)]), 12 * FF)


@pytest.mark.parametrize("total", [10.5, 29, 60, 299])
def test_bracket_sorts_its_points(total):
    shuffled = [points()[index] for index in (4, 0, 6, 2, 5, 1, 3)]
    assert stage.bracket(shuffled, total * FF) == stage.bracket(points(), total * FF)


def test_bracket_resistance_and_c_int():
    pair = Bracket(*points((10, 30), (20, 50)))
    # slope (50 - 20) ps / (30 - 10) fF = 1500 ohm, R_dr = 1500 / 0.69 = 2173.913 ohm
    assert pair.resistance == near(2173.913, rel=1e-6)
    # C_int = 20 ps / 1500 ohm - 10 fF = 13.333 - 10 fF
    assert pair.c_int == near(3.3333333 * FF, rel=1e-6)


# stage delay

def test_stage_delay_by_hand():
    # R_dr 2000 ohm and C_int 5 fF: 0.69 * 2000 * (5 + 10) fF = 20.7 ps, 0.69 * 2000 * (5 + 40) fF = 62.1 ps
    pair = Bracket(*points((10, 40), (20.7, 62.1)))
    r_w, c_w, c_load = 500.0, 80 * FF, 3 * FF

    # 0.69 * 2000 * 88 fF = 121.44 ps, R_w C_w = 40 ps and R_w C_L = 1.5 ps
    expected = (121.44 + 0.38 * 40 + 0.69 * 1.5) * PS
    assert stage.stage_delay(pair, r_w, c_w, c_load) == near(expected)

    # 0.69 and 0.38 swapped on the wire's own terms
    swapped = (121.44 + 0.69 * 40 + 0.38 * 1.5) * PS
    assert abs(swapped - expected) / expected > 0.05


# C_L

# C_L in fF at each of LOADS, different at every load
C_LOADS = (2.0, 2.2, 2.4, 2.6, 2.8, 3.0, 3.2)


def receiving(points, c_loads):
    """Delays with the receiving cell that give C_L = c_loads at each load on the bracket of that load."""
    found = []
    for point, c_load in zip(points, c_loads):
        pair = stage.bracket(points, point.load)
        found.append(LoadPoint(point.load, point.delay + 0.69 * pair.resistance * c_load * FF, 0.0, 0.0))
    return found


def test_receiving_loads_on_each_bracket():
    found = stage.receiving_loads(points(), receiving(points(), C_LOADS))
    assert [load for load, _ in found] == [near(load * FF) for load in LOADS]
    assert [c_load for _, c_load in found] == [near(c_load * FF) for c_load in C_LOADS]


def test_receiving_loads_by_hand():
    # slope (50 - 20) ps / (30 - 10) fF = 1500 ohm, so 3 ps more at 10 fF is C_L = 3 ps / 1500 ohm = 2 fF, and
    # 4.5 ps more at 30 fF, on the last pair, is 3 fF
    bare = points((10, 30), (20, 50))
    found = stage.receiving_loads(bare, points((10, 30), (23, 54.5)))
    assert [c_load for _, c_load in found] == [near(2 * FF), near(3 * FF)]


def test_receiving_loads_refuse_other_loads():
    with pytest.raises(StageError, match="not on the lumped loads"):
        stage.receiving_loads(points(), receiving(points(), C_LOADS)[:-1])


@pytest.mark.parametrize("extra", [0.0, -1 * PS])
def test_receiving_loads_refuse_no_load(extra):
    received = [LoadPoint(point.load, point.delay + extra, 0.0, 0.0) for point in points()]
    with pytest.raises(StageError, match="not a positive load"):
        stage.receiving_loads(points(), received)


def loads_of(c_loads=C_LOADS):
    return tuple((load * FF, c_load * FF) for load, c_load in zip(LOADS, c_loads))


@pytest.mark.parametrize("wire, expected, c_load", [
    # the bracket is chosen for C_w + 2 fF, C_L of the lightest load, and C_L is read at its lower load
    (17 - 2.0 - 1e-6, (10, 17), 2.0),
    (17 - 2.0, (17, 29), 2.2),
    (17 - 2.0 + 1e-6, (17, 29), 2.2),
    (300 - 2.0, (145, 300), 3.0),
])
def test_stage_load(wire, expected, c_load):
    pair, found = stage.stage_load(points(), loads_of(), wire * FF)
    assert pair_loads(pair) == expected
    assert found == near(c_load * FF)


def test_stage_load_sorts_its_loads():
    shuffled = tuple(loads_of()[index] for index in (3, 6, 0, 2, 5, 1, 4))
    assert stage.stage_load(points(), shuffled, 40 * FF) == stage.stage_load(points(), loads_of(), 40 * FF)


@pytest.mark.parametrize("wire", [10 - 2.0 - 1e-6, 300 - 2.0 + 1e-6])
def test_stage_load_outside_the_loads(wire):
    with pytest.raises(StageError, match="outside the lumped loads"):
        stage.stage_load(points(), loads_of(), wire * FF)


def test_stage_load_needs_c_load_at_the_bracket():
    with pytest.raises(StageError, match="no C_L"):
        stage.stage_load(points(), loads_of()[:3], 60 * FF)
    with pytest.raises(StageError, match="no C_L"):
        stage.stage_load(points(), (), 40 * FF)


# load check

def test_load_check_by_hand():
    # R_dr 2000 ohm and C_int 5 fF from the first pair, C_L 2 fF at 10 fF: at 15 fF the model reads
    # 0.69 * 2000 * (5 + 15 + 2) fF = 30.36 ps
    bare = points((10, 40), (20.7, 62.1))
    loads = ((10 * FF, 2 * FF), (40 * FF, 2.5 * FF))
    # the other edge's 1 fF gives 0.69 * 2000 * 21 fF = 28.98 ps
    other = ((10 * FF, 1 * FF), (40 * FF, 1.5 * FF))
    probe = LoadPoint(15 * FF, 30.36 * PS * 1.0099, 0.0, 0.0)
    check = stage.load_check("cell", "rise", bare, loads, probe, other)
    assert check.model == near(30.36 * PS)
    assert check.swapped == near(28.98 * PS)
    assert check.c_load == near(2 * FF)
    assert check.passed
    for delay in (30.36 * PS * 0.9899, 30.36 * PS / 0.9899):
        assert not stage.load_check("cell", "rise", bare, loads, LoadPoint(15 * FF, delay, 0, 0), other).passed


# crossings

TIME = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
WAVE = [0.0, 0.8, 1.0, 0.2, 0.0, 0.6]


@pytest.mark.parametrize("edge, start, expected", [
    ("rise", 0.0, 0.5),
    ("fall", 0.0, 2.75),
    ("rise", 1.0, 4 + 0.4 / 0.6),
])
def test_crossing(edge, start, expected):
    assert stage.crossing(TIME, WAVE, 0.4, edge, start) == near(expected, rel=1e-12)


def test_crossing_is_never_before_start():
    assert stage.crossing([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, "rise", start=0.0) == 0.5
    with pytest.raises(StageError, match="at or after"):
        stage.crossing([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, "rise", start=0.6)


@pytest.mark.parametrize("time, voltage, level, edge, start", [
    (TIME, WAVE, 1.1, "rise", 0.0),
    (TIME, WAVE, 0.4, "fall", 3.0),
    (TIME[:-1], WAVE, 0.4, "rise", 0.0),
    ([0.0, 1.0, 1.0, 3.0, 4.0, 5.0], WAVE, 0.4, "rise", 0.0),
    ([0.0, 2.0, 1.0, 3.0, 4.0, 5.0], WAVE, 0.4, "rise", 0.0),
    (TIME, WAVE, 0.4, "up", 0.0),
])
def test_crossing_fails(time, voltage, level, edge, start):
    with pytest.raises(StageError):
        stage.crossing(time, voltage, level, edge, start)


# thresholds

UNEQUAL = Thresholds({"rise": 0.4, "fall": 0.6}, {"rise": 0.45, "fall": 0.55}, {"rise": 0.1, "fall": 0.3},
                     {"rise": 0.9, "fall": 0.7}, 0.6)
MIDPOINT = Thresholds({"rise": 0.5, "fall": 0.5}, {"rise": 0.5, "fall": 0.5}, {"rise": 0.2, "fall": 0.2},
                      {"rise": 0.8, "fall": 0.8}, 1.0)
GRID = np.linspace(0.0, 100 * PS, 1001)


def ramp(start, stop, rising):
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return np.interp(GRID, [0.0, start * PS, stop * PS, 100 * PS], [low, low, high, high])


# output rise: input falls over 10-30 ps, through 60% at 18 ps; output rises over 20-60 ps, through 45% at 38 ps
# output fall: input rises over 10-40 ps, through 40% at 22 ps; output falls over 25-75 ps, through 55% at 47.5 ps
WAVES = {"rise": (ramp(10, 30, False), ramp(20, 60, True)), "fall": (ramp(10, 40, True), ramp(25, 75, False))}


@pytest.mark.parametrize("edge, expected", [("rise", 38 - 18), ("fall", 47.5 - 22)])
def test_delay_uses_the_thresholds_of_each_edge(edge, expected):
    driven, driving = WAVES[edge]
    assert UNEQUAL.delay(GRID, driven, driving, edge, VDD) == near(expected * PS)


@pytest.mark.parametrize("edge, expected", [
    # 10% to 90% of 40 ps = 32 ps, over the derate 0.6
    ("rise", 32 / 0.6),
    # 70% to 30% of 50 ps = 20 ps, over the derate 0.6
    ("fall", 20 / 0.6),
])
def test_slew_uses_the_thresholds_of_each_edge(edge, expected):
    assert UNEQUAL.slew(GRID, WAVES[edge][1], edge, VDD) == near(expected * PS)


def test_input_slew_of_each_edge():
    # input fall of 20 ps between 70% and 30%, input rise of 30 ps between 10% and 90%
    assert UNEQUAL.slew(GRID, WAVES["rise"][0], "fall", VDD) == near(0.4 * 20 / 0.6 * PS)
    assert UNEQUAL.slew(GRID, WAVES["fall"][0], "rise", VDD) == near(0.8 * 30 / 0.6 * PS)


# an RC step in ngspice

def rc_step(session, deck):
    session.load(deck)
    session.run_tran(0.5 * PS, 600 * PS, max_step=0.5 * PS)
    return session.vectors(["time", "v(in)", "v(out)"])


def test_rc_step_against_lumped_factor(tmp_path):
    deck = (CASES / "stage_rc_step.sp").read_text()
    [vectors] = spice.run_pool(rc_step, [deck], workers=1, runs=tmp_path / "runs")
    time, source, out = vectors["time"], vectors["v(in)"], vectors["v(out)"]
    rc = 1e3 * 100 * FF

    # Thresholds.delay expects an inverting cell, so the source is given inverted. At 50% both ways that moves
    # no crossing, and the delay and its edge handling are the ones the driver runs use.
    delay = MIDPOINT.delay(time, VDD - source, out, "rise", VDD)
    assert delay == near(0.69 * rc, rel=0.01)
    assert MIDPOINT.slew(time, out, "rise", VDD) == near(math.log(4) * rc, rel=0.01)


# waveform checks

@pytest.mark.parametrize("level, settled", [(0.0099, True), (0.0101, False), (0.9901, True), (0.9899, False),
                                            (-0.0101, False), (1.0101, False)])
def test_check_waveform_settling(level, settled):
    time = np.linspace(0.0, 1.0, 11)
    voltages = {"v(out)": np.full(len(time), level * VDD)}
    if settled:
        stage.check_waveform(time, voltages, VDD, (0.5, 1.0), [], MIDPOINT, "case")
    else:
        with pytest.raises(StageError, match="not settled"):
            stage.check_waveform(time, voltages, VDD, (0.5, 1.0), [], MIDPOINT, "case")


def test_check_waveform_refuses_an_end_outside_the_run():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(StageError, match="outside the run"):
        stage.check_waveform(time, {"v(a)": np.zeros(11)}, VDD, (1.5,), [], MIDPOINT, "case")


def sparse_edge(count):
    # count points between the 20% and 80% crossings at 0.2 and 0.8
    time = np.concatenate([[-1.0, 0.0], np.linspace(0.25, 0.75, count), [1.0, 2.0]])
    return time, {"v(out)": np.clip(time, 0.0, 1.0) * VDD}


def test_check_waveform_edge_points():
    stage.check_waveform(*sparse_edge(EDGE_POINTS), VDD, (-1.0, 2.0), [("v(out)", "rise", -1.0)], MIDPOINT, "case")
    with pytest.raises(StageError, match=f"holds {EDGE_POINTS - 1} points"):
        stage.check_waveform(*sparse_edge(EDGE_POINTS - 1), VDD, (-1.0, 2.0), [("v(out)", "rise", -1.0)], MIDPOINT,
                             "case")


# input charge

PIN = np.interp(GRID, np.array([0, 10, 20, 60, 70, 100]) * PS, [0, 0, VDD, VDD, 0, 0])
# -1 mA over 12-16 ps with 1 ps ramps (3 fC, 2.5 fC by the rising midpoint at 15 ps),
# then +2 mA over 60-64 ps (6 fC, all of it by the falling midpoint at 65 ps)
CURRENT = np.interp(GRID, np.array([0, 12, 13, 15, 16, 60, 61, 63, 64, 100]) * PS,
                    [0, 0, -1e-3, -1e-3, 0, 0, 2e-3, 2e-3, 0, 0])


def test_pin_charges():
    full, half = stage.pin_charges(GRID, CURRENT, PIN, 40 * PS, VDD, "case")
    assert full["rise"] == near(3 * FF / VDD)
    assert full["fall"] == near(6 * FF / VDD)
    assert half["rise"] == near(2.5 * FF / (VDD / 2))
    assert half["fall"] == near(6 * FF / (VDD / 2))


def test_pin_charges_of_the_wrong_sign():
    with pytest.raises(StageError, match="not positive"):
        stage.pin_charges(GRID, -CURRENT, PIN, 40 * PS, VDD, "case")


# lumped loads

def test_lumped_loads():
    loads = stage.lumped_loads(300 * FF)
    assert len(loads) == 7
    assert loads[0] == near(10e-15, rel=1e-12)
    assert loads[-1] == near(300 * FF, rel=1e-12)
    ratios = np.array(loads[1:]) / np.array(loads[:-1])
    assert ratios == near(np.full(6, 30 ** (1 / 6)), rel=1e-12)


def test_lumped_loads_just_above_the_least():
    assert stage.lumped_loads(10e-15 * (1 + 1e-9))[-1] > 10e-15


@pytest.mark.parametrize("max_capacitance", [10e-15, 9e-15, math.nan])
def test_lumped_loads_need_room(max_capacitance):
    with pytest.raises(StageError, match="not above the least load"):
        stage.lumped_loads(max_capacitance)


def test_lumped_loads_without_max_capacitance():
    with pytest.raises(StageError, match="max_capacitance"):
        stage.lumped_loads(None)


# a driver run of the kit's sg13g2_inv_1

def test_driver_run_against_the_kit(tmp_path):
    library = liberty.read(liberty.library_path(corners.CORNERS["typ"]), ["sg13g2_inv_1"])
    cell = library.cells["sg13g2_inv_1"]
    condition = corners.condition(tmp_path, "typ")
    job = stage.DriverJob(cell.name, (10 * FF, 30 * FF), chain.check_load(cell), condition.header, condition.vdd,
                          Thresholds.of(library.header))
    [run] = spice.run_pool(stage.driver_run, [job], workers=1, runs=tmp_path / "runs")

    pin = cell.pin("A")
    for edge, listed in (("rise", pin.rise_capacitance), ("fall", pin.fall_capacitance)):
        assert 1 / 1.35 < run.pin_capacitance[edge] / listed < 1.35
        light, heavy = run.points[edge]
        assert (light.load, heavy.load) == (10 * FF, 30 * FF)
        assert heavy.delay > light.delay
        # the receiving cell adds less than its input charge up to the midpoint would
        for _, c_load in stage.receiving_loads(run.points[edge], run.received[edge]):
            assert 0 < c_load < run.pin_half[edge]


# driver runs on made-up waveforms

class Waves:
    """Stands in for the simulator session on the driver deck, with inverters of made-up delays.

    A stage delays its input by 10 ps plus 1 ps/fF of its load, and the driving cell with its receiving cell by
    a further 1 ps/fF of the extra load of its output edge, so that C_L is that extra load exactly. Every edge
    is a 20 ps ramp.
    """
    SLOPE = 1e3
    EDGE = 20 * PS

    def __init__(self, extra, drop=None, stuck=None, garble=None):
        self.extra, self.drop, self.stuck, self.garble = extra, drop, stuck, garble

    def load(self, deck):
        self.half = stage.FIRST_HALF_PERIOD_RAMPS * stage.RAMP
        self.value = float(next(line.split()[-1] for line in deck.splitlines() if line.startswith("cdrive ")))

    def alter(self, name, value):
        self.value = value

    def alter_pulse(self, name, values):
        self.half = values[5] + values[2]

    def run_tran(self, step, stop, max_step=None):
        self.time = np.linspace(0.0, stop, int(np.ceil(stop / step)) + 1)

    def square(self, first, second, high_first):
        """Edges centred at first and half a period after second; high between them when high_first."""
        start = np.interp(self.time, [first - self.EDGE / 2, first + self.EDGE / 2], [0.0, VDD])
        end = np.interp(self.time, [self.half + second - self.EDGE / 2, self.half + second + self.EDGE / 2],
                        [0.0, VDD])
        return start - end if high_first else VDD - start + end

    def vectors(self, names):
        delay = 10 * PS + self.SLOPE * self.value
        # the driving cell's output falls first, then rises
        fall, rise = self.SLOPE * self.extra["fall"], self.SLOPE * self.extra["rise"]
        middle = stage.RAMP * 1.5
        waves = {"v(in)": self.square(middle, middle, True), "v(pin)": self.square(middle, middle, True)}
        for prefix in ("", "with_"):
            waves[f"v({prefix}feed_in)"] = self.square(middle + delay, middle + delay, False)
            waves[f"v({prefix}drive_in)"] = self.square(middle + 2 * delay, middle + 2 * delay, True)
        waves["v(out)"] = self.square(middle + 3 * delay, middle + 3 * delay, False)
        waves["v(with_out)"] = self.square(middle + 3 * delay + fall, middle + 3 * delay + rise, False)
        waves["v(with_next)"] = self.square(middle + 4 * delay + fall, middle + 4 * delay + rise, True)
        waves["v(pin_out)"] = self.square(middle + delay, middle + delay, False)
        waves["i(vpin)"] = -3 * FF * np.gradient(waves["v(pin)"], self.time)
        if self.stuck:
            waves[self.stuck] = np.full(len(self.time), VDD)
        if self.garble:
            waves[self.garble] = waves[self.garble].copy()
            waves[self.garble][len(self.time) // 3] = math.nan
        waves["time"] = self.time
        for name in names:
            if name == self.drop or name not in waves:
                raise spice.SimulationError(f"vector {name} is missing from plot tran1")
        return {name: waves[name] for name in names}


def waves_job():
    return stage.DriverJob("sg13g2_inv_1", (10 * FF, 20 * FF, 40 * FF), 30 * FF, Path("header.lib"), VDD, MIDPOINT)


@pytest.mark.parametrize("rise, fall", [(1.8, 1.5), (1.5, 1.8)])
def test_driver_run_reads_each_edge(rise, fall):
    run = stage.driver_run(Waves({"rise": rise * FF, "fall": fall * FF}), waves_job())
    for edge, expected in (("rise", rise), ("fall", fall)):
        loads = stage.receiving_loads(run.points[edge], run.received[edge])
        assert [load for load, _ in loads] == [near(10 * FF), near(20 * FF), near(40 * FF)]
        assert [c_load for _, c_load in loads] == [near(expected * FF, rel=1e-6)] * 3
        assert run.probe[edge].load == near(math.sqrt(200) * FF)
        assert run.check[edge].load == 30 * FF
        other = stage.receiving_loads(run.points[stage.opposite(edge)], run.received[stage.opposite(edge)])
        check = stage.load_check("case", edge, run.points[edge], loads, run.probe[edge], other)
        assert check.error_pct == pytest.approx(0.0, abs=1e-6)
        assert check.swapped_error_pct != pytest.approx(0.0, abs=0.5)


@pytest.mark.parametrize("fault, match", [
    ({"drop": "v(with_next)"}, "missing"),
    ({"garble": "v(with_out)"}, "not finite"),
    ({"stuck": "v(with_next)"}, "no (rise|fall)"),
])
def test_driver_run_fails(fault, match):
    with pytest.raises(FimraError, match=match):
        stage.driver_run(Waves({"rise": 1.8 * FF, "fall": 1.5 * FF}, **fault), waves_job())


# the load check on the kit's sg13g2_inv_4

def test_load_check_against_the_kit(tmp_path):
    library = liberty.read(liberty.library_path(corners.CORNERS["typ"]), ["sg13g2_inv_4"])
    cell = library.cells["sg13g2_inv_4"]
    condition = corners.condition(tmp_path, "typ")
    lightest = stage.lumped_loads(chain.pins(cell)[1].max_capacitance)[:2]
    job = stage.DriverJob(cell.name, lightest, lightest[1], condition.header, condition.vdd,
                          Thresholds.of(library.header))
    [run] = spice.run_pool(stage.driver_run, [job], workers=1, runs=tmp_path / "runs")

    edge = "rise"
    loads = stage.receiving_loads(run.points[edge], run.received[edge])
    other = stage.receiving_loads(run.points["fall"], run.received["fall"])
    check = stage.load_check(cell.name, edge, run.points[edge], loads, run.probe[edge], other)
    assert check.load == near(math.sqrt(lightest[0] * lightest[1]))
    assert check.passed, check.error_pct

    # C_L of the other edge in its place
    swapped = stage.load_check(cell.name, edge, run.points[edge], other, run.probe[edge], loads)
    assert not swapped.passed, swapped.error_pct
    assert swapped.error_pct == pytest.approx(check.swapped_error_pct, abs=1e-9)
