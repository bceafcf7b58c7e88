import math
from pathlib import Path

import numpy as np
import pytest

from fimra import cbcm, corners, speed

CASES = Path(__file__).parent / "cases"
LADDER = CASES / "ladder_symmetric_20.spice"

# as ngspice 45 prints it, from a batch run and through the shared library
BATCH_LINE = "Total analysis time (seconds) = 0.175729"
LIBRARY_LINE = "stdout Total analysis time (seconds) = 0.0990302"


# saved time and ratio

def test_saved_time_a_point_from_timings():
    # means 0.4 s and 0.25 s
    assert speed.saved_per_point([0.5, 0.3], [0.4, 0.1]) == pytest.approx(0.15)


def test_saved_time_is_negative_when_the_session_is_slower():
    assert speed.saved_per_point([0.2, 0.2], [0.3, 0.5]) == pytest.approx(-0.2)


@pytest.mark.parametrize("process, session", [
    ([], []),
    ([0.5, 0.3], [0.4]),
    ([0.5, math.nan], [0.4, 0.1]),
    ([0.5, 0.3], [-0.4, 0.1]),
])
def test_bad_timings_raise(process, session):
    with pytest.raises(speed.SpeedError):
        speed.saved_per_point(process, session)


def test_wall_over_analysis():
    assert speed.wall_over_analysis(1.5, [0.4, 0.8]) == pytest.approx(1.25)


@pytest.mark.parametrize("wall, analyses", [(1.0, []), (1.0, [0.0, 0.0]), (1.0, [0.5, -0.1]), (math.inf, [0.5])])
def test_bad_ratio_inputs_raise(wall, analyses):
    with pytest.raises(speed.SpeedError):
        speed.wall_over_analysis(wall, analyses)


def test_budget_at_and_just_past_its_limit():
    assert speed.within_budget(1.25)
    assert not speed.within_budget(1.25 + 1e-9)


# analysis time line

@pytest.mark.parametrize("text, seconds", [
    (f"No. of Data Rows : 1117\n{BATCH_LINE}\nbinary raw file \"cbcm.raw\"", 0.175729),
    (LIBRARY_LINE, 0.0990302),
])
def test_analysis_time_from_a_captured_line(text, seconds):
    assert speed.analysis_time(text) == seconds


@pytest.mark.parametrize("text", [
    "No. of Data Rows : 1117\nbinary raw file \"cbcm.raw\"",
    "",
])
def test_missing_analysis_time_raises(text):
    with pytest.raises(speed.SpeedError, match="no 'Total analysis time'"):
        speed.analysis_time(text)


@pytest.mark.parametrize("text", [
    "Total analysis time (seconds) = 0.17x",
    "Total analysis time (seconds) = ",
    "Total analysis time (seconds) 0.175729",
    "Total analysis time (seconds) = nan",
    "Total analysis time (seconds) = -0.1",
    f"{BATCH_LINE}\n{BATCH_LINE}",
])
def test_garbled_analysis_time_raises(text):
    with pytest.raises(speed.SpeedError):
        speed.analysis_time(text)


# agreement of the two sides

@pytest.mark.parametrize("order", [1, -1])
def test_agreement_just_past_its_limit_raises_in_either_order(order):
    c = 20.0
    other = c * (1 + 1.01 * speed.AGREEMENT)
    first, second = (c, other)[::order]
    with pytest.raises(speed.SpeedError, match="limit"):
        speed.check_agreement(first, second, 10e6)


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_within_its_limit_passes_in_either_order(order):
    c = 20.0
    other = c * (1 + 0.99 * speed.AGREEMENT)
    first, second = (c, other)[::order]
    assert abs(speed.check_agreement(first, second, 10e6)) <= speed.AGREEMENT


@pytest.mark.parametrize("c", [math.nan, 0.0])
def test_agreement_on_no_capacitance_raises(c):
    with pytest.raises(speed.SpeedError):
        speed.check_agreement(20.0, c, 10e6)


# timed session

class FakeSession:
    """Stands in for a session: its analysis total rises by the given seconds at each run."""

    def __init__(self, runs):
        self.runs = list(runs)
        self.total = 0.0
        self.load_count = 0

    def load(self, deck):
        self.load_count += 1

    def alter_pulse(self, source, values):
        pass

    def run_tran(self, step, stop, max_step=None):
        self.total += self.runs.pop(0)
        return {}

    def vectors(self, names):
        return {name: np.zeros(2) for name in names}

    def command(self, text):
        assert text == "rusage time"
        return [f"stdout Total analysis time (seconds) = {self.total:g}"]


def test_timed_session_reads_each_run_from_the_analysis_total():
    timed = speed.TimedSession(FakeSession([0.3, 0.1, 0.2]))
    timed.load("deck")
    for index in range(3):
        if index:
            timed.alter_pulse("vphi1", [0] * 7)
        timed.run_tran(1e-9, 1e-6)
        timed.vectors(["time"])
    assert [analysis for _, analysis in timed.points] == pytest.approx([0.3, 0.1, 0.2])
    assert all(wall >= 0 for wall, _ in timed.points)
    assert timed.load_count == 1


def test_timed_session_raises_when_the_analysis_total_does_not_rise():
    timed = speed.TimedSession(FakeSession([0.0]))
    timed.load("deck")
    timed.run_tran(1e-9, 1e-6)
    with pytest.raises(speed.SpeedError, match="rose"):
        timed.vectors(["time"])


# batch deck and raw file

def test_batch_deck_runs_the_session_transient():
    clock = cbcm.Bench().clock(10e6)
    step, largest = clock.steps()
    deck = speed.batch_deck("* bench\nr1 a 0 1k\n.end\n", clock)
    lines = deck.splitlines()
    assert lines[-1] == ".end"
    assert f".tran {step!r} {clock.stop!r} 0 {largest!r}" in lines
    assert "set num_threads=1" in lines
    assert lines.index("set num_threads=1") < lines.index("run")


def test_batch_deck_without_end_raises():
    with pytest.raises(speed.SpeedError, match=".end"):
        speed.batch_deck("* bench\nr1 a 0 1k\n", cbcm.Bench().clock(10e6))


def raw_file(path, names, table, points=None):
    header = [
        "Title: * bench",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(table) if points is None else points}",
        "Variables:",
        *[f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)],
        "Binary:",
        "",
    ]
    path.write_bytes("\n".join(header).encode() + np.asarray(table, dtype="<f8").tobytes())
    return path


def test_raw_file_read_back(tmp_path):
    table = [[0.0, 1.0], [1e-9, 2.0], [2e-9, 3.5]]
    vectors = speed.read_raw(raw_file(tmp_path / "a.raw", ["time", "v(q_meas)"], table))
    # 1 fs bounds the zero sample
    assert vectors["time"] == pytest.approx([0.0, 1e-9, 2e-9], rel=1e-6, abs=1e-15)
    assert vectors["v(q_meas)"] == pytest.approx([1.0, 2.0, 3.5])
    assert speed.bench_vectors(vectors, ["time", "q_meas"])["q_meas"] == pytest.approx([1.0, 2.0, 3.5])


def test_short_raw_file_raises(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["time", "v(q_meas)"], [[0.0, 1.0], [1e-9, 2.0]], points=3)
    with pytest.raises(speed.SpeedError, match="bytes"):
        speed.read_raw(path)


def test_raw_file_without_data_raises(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: * bench\nNo. Variables: 2\n")
    with pytest.raises(speed.SpeedError, match="binary"):
        speed.read_raw(path)


def test_missing_vector_raises():
    with pytest.raises(speed.SpeedError, match="a_far"):
        speed.bench_vectors({"time": np.zeros(2), "v(q_meas)": np.zeros(2)}, ["time", "q_meas", "a_far"])


# one short point on both sides

def test_one_point_side_by_side(tmp_path):
    condition = corners.condition(tmp_path / "headers")
    comparison = speed.measure(LADDER, "lines", condition, cbcm.Bench(), [20e6], tmp_path / "points",
                               tmp_path / "runs")
    assert comparison.session.load_count == 1
    (ours,), (theirs,) = comparison.session.points, comparison.processes
    assert abs(theirs.c / ours.c - 1) <= speed.AGREEMENT
    assert ours.analysis > 0 and theirs.analysis > 0
    assert (tmp_path / "points" / "p0" / ".spiceinit").is_file()
