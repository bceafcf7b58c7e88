import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from fimra import FimraError, chain, cli, corners, liberty, ring, spice, stage, wiremodel
from fimra.chain import COMPARED_STAGES, Timing
from fimra.ring import CYCLE_SPREAD, MEASURED_CYCLES, SETTLING_CYCLES, STAGES, RingError
from fimra.stage import EDGES, Thresholds

CASES = Path(__file__).parent / "cases"
LADDER = CASES / "ladder_symmetric_20.spice"
PS = 1e-12
NS = 1e-9
FF = 1e-15
VDD = 1.2
MIDPOINT = Thresholds({"rise": 0.5, "fall": 0.5}, {"rise": 0.5, "fall": 0.5}, {"rise": 0.2, "fall": 0.2},
                      {"rise": 0.8, "fall": 0.8}, 1.0)


def near(expected, rel=1e-9):
    # pytest.approx keeps its 1e-12 absolute tolerance beside rel, which passes any two values in s
    return pytest.approx(expected, rel=rel, abs=0)


def trapezoid(time, ups, downs, up_width, down_width):
    """A node that rises through the midpoint at each time of ups and falls at each of downs, by linear ramps."""
    events = sorted([(centre, up_width, 0.0, VDD) for centre in ups] +
                    [(centre, down_width, VDD, 0.0) for centre in downs])
    if not events:
        return np.zeros(len(time))
    knees, levels = [], []
    for centre, width, start, end in events:
        knees += [centre - width / 2, centre + width / 2]
        levels += [start, end]
    return np.interp(time, knees, levels, left=levels[0], right=levels[-1])


def rises_of(period, count, offset=0.3):
    return [(offset + index) * period for index in range(count)]


def probe_wave(rises, period, time=None):
    time = np.linspace(0.0, rises[-1] + period / 2, 20001) if time is None else time
    return time, trapezoid(time, rises, [rise + period / 2 for rise in rises], period / 40, period / 30)


# period measure

@pytest.mark.parametrize("period", [1 * NS, 17.5 * NS])
def test_period_of_a_known_wave(period):
    time, voltage = probe_wave(rises_of(period, 10), period)
    found = ring.measure_period(time, voltage, VDD / 2, "v(in0)")
    assert found.period == near(period, rel=1e-9)
    assert found.cycles == 9
    assert found.first == near(2.3 * period)
    assert found.last == near(7.3 * period)


def test_period_skips_the_settling_cycles():
    # the first two cycles are 30% long, the ones measured exact
    period = 1 * NS
    rises = [0.3 * period, 1.6 * period, 2.9 * period] + [(2.9 + index) * period for index in range(1, 7)]
    time, voltage = probe_wave(rises, period)
    assert ring.measure_period(time, voltage, VDD / 2, "v(in0)").period == near(period)


def test_period_with_just_the_cycles_asked():
    rises = rises_of(1 * NS, SETTLING_CYCLES + MEASURED_CYCLES + 1)
    time, voltage = probe_wave(rises, 1 * NS)
    assert ring.measure_period(time, voltage, VDD / 2, "v(in0)").cycles == SETTLING_CYCLES + MEASURED_CYCLES


def test_period_with_one_cycle_too_few():
    rises = rises_of(1 * NS, SETTLING_CYCLES + MEASURED_CYCLES)
    time, voltage = probe_wave(rises, 1 * NS)
    with pytest.raises(RingError, match=r"v\(in3\) shows 6 whole cycles .* fewer than the 2 settling and 5"):
        ring.measure_period(time, voltage, VDD / 2, "v(in3)")


@pytest.mark.parametrize("level", [0.0, VDD / 2, VDD])
def test_period_without_a_crossing(level):
    time = np.linspace(0.0, 10 * NS, 1001)
    with pytest.raises(RingError, match=r"v\(in0\) never rises .* does not oscillate \(0 cycles seen\)"):
        ring.measure_period(time, np.full(len(time), level), VDD / 2, "v(in0)")


def test_period_of_one_rise_has_no_cycle():
    time = np.linspace(0.0, 10 * NS, 1001)
    voltage = trapezoid(time, [5 * NS], [], 0.1 * NS, 0.1 * NS)
    with pytest.raises(RingError, match="shows 0 whole cycles"):
        ring.measure_period(time, voltage, VDD / 2, "v(in0)")


def spread_rises(spread, position, sign=1):
    """Rises whose measured cycle at position is off the mean of the measured cycles by spread of that mean."""
    # one cycle of P (1 + x) among MEASURED_CYCLES - 1 of P is off their mean by (1 - 1/M) x / (1 + x/M)
    count = MEASURED_CYCLES
    x = sign * spread / ((1 - 1 / count) - sign * spread / count)
    cycles = [1.0] * SETTLING_CYCLES + [1.0 + x if index == position else 1.0 for index in range(count)] + [1.0]
    return list((0.3 + np.concatenate([[0.0], np.cumsum(cycles)])) * NS)


@pytest.mark.parametrize("position", [0, MEASURED_CYCLES - 1])
@pytest.mark.parametrize("sign", [1, -1])
def test_cycle_spread_just_inside_and_past_the_limit(position, sign):
    inside = spread_rises(CYCLE_SPREAD * (1 - 1e-6), position, sign)
    time, voltage = probe_wave(inside, 1 * NS, np.linspace(0.0, inside[-1] + 0.5 * NS, 200001))
    ring.measure_period(time, voltage, VDD / 2, "v(in0)")

    past = spread_rises(CYCLE_SPREAD * (1 + 1e-6), position, sign)
    time, voltage = probe_wave(past, 1 * NS, np.linspace(0.0, past[-1] + 0.5 * NS, 200001))
    with pytest.raises(RingError, match="has not settled"):
        ring.measure_period(time, voltage, VDD / 2, "v(in0)")


@pytest.mark.parametrize("time, voltage, match", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], "matching"),
    ([0.0], [0.0], "matching"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "does not increase"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], "not finite"),
])
def test_period_refuses_a_garbled_waveform(time, voltage, match):
    with pytest.raises(RingError, match=match):
        ring.measure_period(time, voltage, VDD / 2, "v(in0)")


# swing

@pytest.mark.parametrize("low, high, passed", [
    (stage.SETTLED * (1 - 1e-6), 1 - stage.SETTLED * (1 - 1e-6), True),
    (stage.SETTLED * (1 + 1e-6), 1.0, False),
    (0.0, 1 - stage.SETTLED * (1 + 1e-6), False),
    (-0.02, 1.02, True),
])
def test_swing_just_inside_and_past_each_rail(low, high, passed):
    time = np.linspace(0.0, 4.0, 5)
    voltage = np.array([0.5, low, high, low, 0.5]) * VDD
    if passed:
        ring.check_swing(time, voltage, VDD, 1.0, 3.0, "v(in0)")
    else:
        with pytest.raises(RingError, match=r"v\(in0\) swings"):
            ring.check_swing(time, voltage, VDD, 1.0, 3.0, "v(in0)")


# 2N times the stage delay

def test_loop_period_is_2n_times_the_mean_edge():
    # rise 100 and 102 ps, fall 90 ps: 2 x 11 x (101 + 90) / 2
    assert ring.loop_period({"rise": [100 * PS, 102 * PS], "fall": [90 * PS]}) == near(2101 * PS)
    assert ring.loop_period({"rise": [100 * PS], "fall": [90 * PS]}, stages=5) == near(950 * PS)


@pytest.mark.parametrize("delays, match", [
    ({"rise": [100 * PS]}, "not for each"),
    ({"rise": [100 * PS], "fall": [90 * PS], "high": [1 * PS]}, "not for each"),
    ({"rise": [100 * PS], "fall": []}, "no fall"),
    ({"rise": [0.0], "fall": [90 * PS]}, "not all positive"),
    ({"rise": [100 * PS], "fall": [np.nan]}, "not all positive"),
])
def test_loop_period_refuses_a_missing_or_garbled_set(delays, match):
    with pytest.raises(RingError, match=match):
        ring.loop_period(delays)


def chain_timings(rise, fall, prefix=("full",)):
    found = {}
    for index in COMPARED_STAGES:
        found[(*prefix, index, "rise")] = Timing(rise + index * PS, 40 * PS, 50 * PS, 30 * PS, 45 * PS)
        found[(*prefix, index, "fall")] = Timing(fall, 90 * PS, 120 * PS, 80 * PS, 110 * PS)
    return found


@pytest.mark.parametrize("rise, fall", [(100 * PS, 60 * PS), (60 * PS, 100 * PS)])
def test_timed_period_of_the_compared_stages(rise, fall):
    mean_rise = rise + np.mean(COMPARED_STAGES) * PS
    for prefix in (("full",), ("dmp_ceff_elmore", "max")):
        timings = chain_timings(rise, fall, prefix)
        assert ring.timed_period(ring.compared(timings, *prefix)) == near(STAGES * (mean_rise + fall))


def test_compared_refuses_a_missing_stage():
    timings = chain_timings(100 * PS, 60 * PS)
    del timings["full", COMPARED_STAGES[-1], "fall"]
    with pytest.raises(KeyError):
        ring.compared(timings, "full")


# deck

@pytest.mark.parametrize("stages", [3, 5, STAGES])
def test_ring_lines_close_an_odd_ring(stages):
    lines = ring.ring_lines("made_inv", "lines", stages).splitlines()
    cells = [line.split() for line in lines if line.startswith("xcell")]
    wires = [line.split() for line in lines if line.startswith("xwire")]
    assert len(cells) == len(wires) == stages
    assert all(fields[-1] == "made_inv" for fields in cells)
    assert all(fields[-1] == "lines" and fields[3:5] == ["0", "0"] for fields in wires)

    # each stage's output drives line A of its own wire, whose far end is the next stage's input
    inputs = [fields[2] for fields in cells]
    assert sorted(inputs) == sorted(f"in{index}" for index in range(stages))
    for index, (cell, wire) in enumerate(zip(cells, wires)):
        assert cell[1] == wire[1] == f"out{index}"
        assert wire[2] == inputs[(index + 1) % stages]
    assert wires[-1][2] == "in0"


@pytest.mark.parametrize("stages", [10, 2, 1, True, 11.0])
def test_ring_lines_refuse_a_ring_that_cannot_oscillate(stages):
    with pytest.raises(RingError, match="odd count"):
        ring.ring_lines("made_inv", "lines", stages)


def ladder_job(delays=None, stages=STAGES, thresholds=MIDPOINT):
    network = wiremodel.read_line(LADDER.resolve())
    line = wiremodel.line_models(network)
    delays = delays or {"rise": 50 * PS, "fall": 40 * PS}
    return ring.RingJob("made_inv", 100.0, network, line, Path("header.spice"), VDD, thresholds, delays,
                        cells=Path("cells.spice"), stages=stages)


@pytest.mark.parametrize("stages", [5, STAGES])
def test_deck_stage_count_against_the_netlist_it_writes(tmp_path, stages):
    deck = ring.ring_deck(ladder_job(stages=stages), tmp_path)
    title = deck.splitlines()[0]
    assert title == f"* ring: {stages} stages of made_inv on line A of lines, as its full RC netlist, line B at ground"
    assert len(re.findall(r"^xcell\d+ .* made_inv$", deck, re.MULTILINE)) == stages
    assert len(re.findall(r"^xwire\d+ .* lines$", deck, re.MULTILINE)) == stages
    assert re.findall(r"^\.ic .*$", deck, re.MULTILINE) == [".ic v(in0)=0"]
    assert ".include cells.spice" in deck and ".include header.spice" in deck

    written = tmp_path / "lines.grounded.spice"
    assert f".include {written.resolve()}" in deck
    assert re.search(r"^\.subckt lines A A_far B sub$", written.read_text(), re.MULTILINE)


# ring runs on made-up waveforms

class Waves:
    """Stands in for the simulator session on the ring deck.

    The probed input rises through the midpoint every PERIOD from OFFSET periods on, and falls half a period
    after each rise, taking RISE and FALL from rail to rail. The next input falls DELAY_FALL after each rise and
    rises DELAY_RISE after each fall.
    """
    PERIOD = 2 * NS
    OFFSET = 0.3
    RISE, FALL = 120 * PS, 90 * PS
    DELAY_RISE, DELAY_FALL = 95 * PS, 85 * PS

    def __init__(self, folder, flat=None, drop=None):
        self.folder, self.flat, self.drop = folder, flat, drop

    def load(self, deck):
        self.deck = deck

    def run_tran(self, step, stop, max_step=None):
        self.step, self.stop = step, stop
        self.time = np.arange(0.0, stop * (1 + 1e-12), step)

    def vectors(self, names):
        count = int(self.stop / self.PERIOD - self.OFFSET) + 1
        rises = rises_of(self.PERIOD, count, self.OFFSET)
        falls = [rise + self.PERIOD / 2 for rise in rises]
        probe = trapezoid(self.time, rises, falls, self.RISE, self.FALL)
        following = trapezoid(self.time, [fall + self.DELAY_RISE for fall in falls],
                              [rise + self.DELAY_FALL for rise in rises], self.FALL, self.RISE)
        if self.flat is not None:
            probe = np.full(len(self.time), self.flat)
        waves = {"time": self.time, "v(in0)": probe, "v(in1)": following}
        for name in names:
            if name == self.drop or name not in waves:
                raise spice.SimulationError(f"vector {name} is missing from plot tran1")
        return {name: waves[name] for name in names}


def waves_job(scale=1.0):
    # a stage model whose 2N delays make exactly the made-up period, scaled
    delay = scale * Waves.PERIOD / (2 * STAGES)
    return ladder_job({"rise": delay * 1.1, "fall": delay * 0.9})


def test_ring_run_reads_each_edge(tmp_path):
    session = Waves(tmp_path)
    found = ring.ring_run(session, waves_job())
    assert session.stop == near(ring.RUN_CYCLES * Waves.PERIOD)
    assert session.step == near(0.9 * Waves.PERIOD / (2 * STAGES) / ring.STEPS_PER_DELAY)
    assert found.period == near(Waves.PERIOD, rel=1e-6)
    assert found.frequency == near(1 / Waves.PERIOD, rel=1e-6)
    assert found.stage_delay == near(Waves.PERIOD / (2 * STAGES), rel=1e-6)
    assert found.input_slews == {"rise": near(0.6 * Waves.RISE, rel=1e-6), "fall": near(0.6 * Waves.FALL, rel=1e-6)}
    assert found.delays == {"rise": near(Waves.DELAY_RISE, rel=1e-6), "fall": near(Waves.DELAY_FALL, rel=1e-6)}
    assert (found.cell, found.structure, found.stages) == ("made_inv", "lines", STAGES)


def test_ring_run_with_a_stop_just_long_enough(tmp_path):
    # the eighth rise, at 7.3 periods, ends the last measured cycle
    needed = (Waves.OFFSET + SETTLING_CYCLES + MEASURED_CYCLES) * Waves.PERIOD + Waves.RISE
    found = ring.ring_run(Waves(tmp_path), waves_job(needed * (1 + 1e-3) / (ring.RUN_CYCLES * Waves.PERIOD)))
    assert found.cycles == SETTLING_CYCLES + MEASURED_CYCLES


def test_ring_run_slower_than_its_estimate_raises(tmp_path):
    needed = (Waves.OFFSET + SETTLING_CYCLES + MEASURED_CYCLES) * Waves.PERIOD
    with pytest.raises(RingError, match=r"v\(in0\) shows 6 whole cycles"):
        ring.ring_run(Waves(tmp_path), waves_job(needed * (1 - 1e-3) / (ring.RUN_CYCLES * Waves.PERIOD)))


@pytest.mark.parametrize("flat", [0.0, VDD / 2])
def test_ring_run_that_does_not_oscillate_raises(tmp_path, flat):
    with pytest.raises(RingError, match=r"made_inv ring on lines, v\(in0\) never rises .*0 cycles seen"):
        ring.ring_run(Waves(tmp_path, flat=flat), waves_job())


def test_ring_run_with_a_missing_vector_raises(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        ring.ring_run(Waves(tmp_path, drop="v(in1)"), waves_job())


def test_ring_run_without_a_stage_model_edge_raises(tmp_path):
    job = ladder_job({"rise": 50 * PS})
    with pytest.raises(RingError, match="not for each"):
        ring.ring_run(Waves(tmp_path), job)


def test_ring_run_with_too_few_points_on_an_edge_raises(tmp_path):
    # a stage model 20 times slow makes a step too coarse for the made-up edges
    slow = 20 * Waves.PERIOD / (2 * STAGES)
    job = ladder_job({"rise": slow, "fall": slow})
    with pytest.raises(FimraError, match="fewer than"):
        ring.ring_run(Waves(tmp_path), job)


# a ring of the kit's sg13g2_inv_1 in ngspice

def test_ring_against_the_stage_model(tmp_path):
    cell = "sg13g2_inv_1"
    library = liberty.read(liberty.library_path(corners.CORNERS["typ"]), [cell])
    condition = corners.condition(tmp_path, "typ")
    thresholds = Thresholds.of(library.header)
    driver = stage.DriverJob(cell, (20 * FF, 40 * FF), chain.check_load(library.cells[cell]), condition.header,
                             condition.vdd, thresholds)
    [run] = spice.run_pool(stage.driver_run, [driver], workers=1, runs=tmp_path / "runs")

    network = wiremodel.read_line(LADDER.resolve())
    line = wiremodel.line_models(network)
    models = {edge: chain.stage_model(cell, edge, 0.0, line, network, run.points[edge],
                                      stage.receiving_loads(run.points[edge], run.received[edge]))
              for edge in EDGES}
    job = ring.RingJob(cell, 0.0, network, line, condition.header, condition.vdd, thresholds,
                       {edge: model.delay for edge, model in models.items()})
    [found] = spice.run_pool(ring.ring_run, [job], workers=1, runs=tmp_path / "runs")

    # A factor of 2 would read -50% or +100%, and a missing factor of N a ratio of 11, so 15% catches both.
    model_period = 2 * STAGES * (models["rise"].delay + models["fall"].delay) / 2
    assert found.period == near(model_period, rel=0.15)
    assert found.stage_delay == near(found.period / 22)

    # the kit's delay thresholds are both at the midpoint, so a rise and a fall of one stage make up one N-th of
    # the period
    assert found.delays["rise"] + found.delays["fall"] == near(found.period / STAGES, rel=0.01)
    assert found.cycles >= SETTLING_CYCLES + MEASURED_CYCLES
    for edge in EDGES:
        assert 0 < found.input_slews[edge] < found.stage_delay * 2


# the run's prediction a cell

def made_up_ring(cell, length, delay):
    return ring.Ring(cell, f"pl_{length:g}", float(length), ring.STAGES, 2 * ring.STAGES * delay, 11, {}, {})


def made_up_job(cell, length):
    line = SimpleNamespace(resistance=0.478 * length, capacitance=0.1614e-15 * length)
    return SimpleNamespace(cell=cell, length=float(length), line=line)


def test_run_predicts_each_cell_with_enough_lengths_and_notes_the_rest():
    lengths = {"sg13g2_inv_4": (100, 200, 300, 500, 1000), "sg13g2_inv_1": (100, 200, 300, 500)}
    rings = [made_up_ring(cell, length, (40 + 0.2 * length + 3e-5 * length ** 2) * 1e-12)
             for cell, found in lengths.items() for length in found]
    jobs = [made_up_job(cell, length) for cell, found in lengths.items() for length in found]
    predictions, wires, notes = cli.predictions_of(rings, jobs)
    assert [found.cell for found in predictions] == ["sg13g2_inv_4"] and list(wires) == ["sg13g2_inv_4"]
    assert wires["sg13g2_inv_4"].wire == pytest.approx(0.38 * 0.478 * 0.1614e-15, rel=1e-9)
    assert wires["sg13g2_inv_4"].c == pytest.approx(3e-5 * 1e-12, rel=1e-6)
    (note,) = notes
    assert note.startswith("no prediction for sg13g2_inv_1: ") and "4 lengths" in note


def test_period_error_worst_in_both_orders():
    slow, fast = (ring.PeriodComparison("sg13g2_inv_4", "pl_x", 100.0, 1e-9, value) for value in (1.04e-9, 0.95e-9))
    for order in ([slow, fast], [fast, slow]):
        assert ring.worst(order) is fast
    assert fast.error_pct == pytest.approx(-5.0)


@pytest.mark.parametrize("period, timed", [(0.0, 1e-9), (float("nan"), 1e-9), (1e-9, float("inf"))])
def test_period_comparison_without_a_finite_error_raises(period, timed):
    with pytest.raises(RingError, match="against OpenSTA"):
        ring.PeriodComparison("sg13g2_inv_4", "pl_x", 100.0, period, timed)


def test_ring_on_a_heavier_extraction_scales_its_stop_time():
    job = ring.RingJob("sg13g2_inv_1", 1000.0, "network", SimpleNamespace(capacitance=165e-15), "header", 1.2,
                       None, {"rise": 700e-12, "fall": 720e-12})
    heavier = cli.on_line(job, SimpleNamespace(capacitance=264e-15), "kit network")
    assert heavier.network == "kit network" and heavier.line.capacitance == 264e-15
    assert heavier.delays == {"rise": pytest.approx(1120e-12), "fall": pytest.approx(1152e-12)}
    lighter = cli.on_line(job, SimpleNamespace(capacitance=100e-15), "network")
    assert lighter.delays == job.delays
