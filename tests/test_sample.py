import math
from types import SimpleNamespace

import pytest

from fimra import cli, sample
from fimra.reports import sweeps as sweep_report
from fimra.fit import SignFault
from fimra.sample import Row, SampleError

ACCURACY = Row("cbcm_accuracy", "cbcm", "bound_ratio", None, 1)
OVERLAP = Row("cbcm_overlap", "cbcm", "overlap_ps", None, 0)
REPLICA = Row("cbcm_replica", "cbcm", "replica_ratio", 0.5, 2)
CHARGE = Row("window_charge", "cbcm", "charge_margin", 1, None)
SIGNAL = Row("window_signal", "cbcm", "signal_margin", 1, None)
LEAKY = Row("cbcm_leaky_accuracy", "cbcm_leaky", "bound_ratio", None, 1)
STEP = Row("cbcm_step", "cbcm_step", "step_ratio", None, 1)


def judged(row, *values):
    """Worsts and misses of one row over structures s0, s1, ... each printing one value."""
    figures = {row.bench: {f"s{index}": [(row.figure, value)] for index, value in enumerate(values)}}
    return sample.judge([row], figures)


# the specification's rows

def test_rows_of_the_project_configuration():
    found = {row.name: row for row in sample.rows()}
    assert found == {
        "cbcm_accuracy": ACCURACY, "cbcm_overlap": OVERLAP, "cbcm_replica": REPLICA, "window_charge": CHARGE,
        "window_signal": SIGNAL, "cbcm_leaky_accuracy": LEAKY, "cbcm_step": STEP,
    }


def configuration(tmp_path, limits, own=""):
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "signoff" / "limits.toml").write_text(limits)
    path = tmp_path / "signoff" / "own.toml"
    path.write_text(f'include = "signoff/limits.toml"\n{own}')
    return path


BENCH_ROWS = "".join(f'[[spec]]\nname = "{name}"\nfigure = "{name}.x"\nmax = 1\n'
                     for name in sample.SAMPLED_BENCHES)


def test_rows_follow_the_include_and_leave_other_benches_out(tmp_path):
    own = '[[spec]]\nname = "ring"\nfigure = "ring.period_error_pct"\nmax = 10\n'
    path = configuration(tmp_path, BENCH_ROWS, own)
    assert [row.bench for row in sample.rows(path, tmp_path)] == list(sample.SAMPLED_BENCHES)


@pytest.mark.parametrize("limits, message", [
    ("[[spec]\nname =", "limits.toml"),
    (BENCH_ROWS + '[[spec]]\nname = "odd"\nfigure = "cbcm"\nmax = 1\n', "no figure BENCH.NAME"),
    (BENCH_ROWS + '[[spec]]\nname = "free"\nfigure = "cbcm.free"\n', "neither min nor max"),
    (BENCH_ROWS + '[[spec]]\nname = "word"\nfigure = "cbcm.word"\nmax = "one"\n', "not a finite number"),
    (BENCH_ROWS + '[[spec]]\nname = "inf"\nfigure = "cbcm.inf"\nmax = inf\n', "not a finite number"),
    ('[[spec]]\nname = "cbcm"\nfigure = "cbcm.x"\nmax = 1\n', "no row on the figures of cbcm_leaky, cbcm_step"),
])
def test_garbled_rows_fail(tmp_path, limits, message):
    with pytest.raises(SampleError, match=message):
        sample.rows(configuration(tmp_path, limits), tmp_path)


def test_missing_configuration_or_include_fails(tmp_path):
    with pytest.raises(SampleError, match="own.toml"):
        sample.rows(tmp_path / "signoff" / "own.toml", tmp_path)
    path = configuration(tmp_path, BENCH_ROWS)
    (tmp_path / "signoff" / "limits.toml").unlink()
    with pytest.raises(SampleError, match="limits.toml"):
        sample.rows(path, tmp_path)


# each bound just inside and just past

@pytest.mark.parametrize("row, inside, past", [
    (ACCURACY, 0.999, 1.001),
    (LEAKY, 0.999, 1.001),
    (STEP, 0.999, 1.001),
    (CHARGE, 1.001, 0.999),
    (SIGNAL, 1.001, 0.999),
    (OVERLAP, 0.0, 1.0),
    (REPLICA, 0.5005, 0.4995),
    (REPLICA, 1.999, 2.001),
])
def test_bound_just_inside_and_just_past(row, inside, past):
    worsts, misses = judged(row, inside)
    assert misses == [] and all(worst.verdict == "holds" for worst in worsts)
    worsts, misses = judged(row, past)
    assert len(misses) == 1
    assert misses[0].startswith(f"{row.name}: s0 {row.key} {past:.6g} is ")
    assert any(worst.verdict == "miss" and worst.value == past for worst in worsts)


# the worst of two structures

@pytest.mark.parametrize("row, better, worse", [
    (ACCURACY, 0.3, 0.7),
    (CHARGE, 5.0, 2.0),
    (OVERLAP, 0.0, 0.5),
])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_structures_in_both_orders(row, better, worse, order):
    values = [("good", better), ("bad", worse)][::order]
    figures = {row.bench: {structure: [(row.figure, value)] for structure, value in values}}
    worsts, misses = sample.judge([row], figures)
    [worst] = worsts
    assert (worst.structure, worst.value, worst.judged) == ("bad", worse, 2)
    if row is OVERLAP:
        assert misses == [f"cbcm_overlap: bad cbcm.overlap_ps 0.5 is over its most 0 (at most 0)"]
    else:
        assert misses == []


@pytest.mark.parametrize("order", [1, -1])
def test_both_sides_of_a_two_sided_row_in_both_orders(order):
    values = [("low", 0.7), ("middle", 1.0), ("high", 1.6)][::order]
    figures = {"cbcm": {structure: [("replica_ratio", value)] for structure, value in values}}
    worsts, misses = sample.judge([REPLICA], figures)
    assert [(worst.side, worst.structure, worst.value) for worst in worsts] == [("least", "low", 0.7),
                                                                                ("greatest", "high", 1.6)]
    assert misses == []


def test_a_structure_is_judged_on_its_worst_point():
    figures = {"cbcm": {"s0": [("bound_ratio", 0.2), ("bound_ratio", 1.3), ("bound_ratio", 0.9)]}}
    worsts, misses = sample.judge([ACCURACY], figures)
    assert misses == ["cbcm_accuracy: s0 cbcm.bound_ratio 1.3 is over its most 1 (at most 1)"]
    assert worsts[0].value == 1.3


def test_equal_values_keep_the_first_structure():
    worsts, _ = judged(ACCURACY, 0.5, 0.5)
    assert worsts[0].structure == "s0"


# missing and non-finite figures

@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_non_finite_figure_fails(value):
    worsts, misses = judged(CHARGE, 3.0, value)
    assert misses == [f"window_charge: s1 cbcm.charge_margin {value!r} is not a finite value (at least 1)"]
    assert worsts[0].structure == "s1" and worsts[0].verdict == "miss"


def test_structure_without_the_figure_fails():
    figures = {"cbcm": {"s0": [("signal_margin", 4.0)], "s1": [("bound_ratio", 0.1)]}}
    _, misses = sample.judge([SIGNAL], figures)
    assert misses == ["window_signal: s1 printed no cbcm.signal_margin"]


def test_bench_without_figures_fails():
    with pytest.raises(SampleError, match="no figures of the cbcm_leaky bench"):
        sample.judge([LEAKY], {"cbcm": {"s0": [("bound_ratio", 0.1)]}})


def test_figure_that_could_not_be_computed_fails():
    figures = {"cbcm": {"s0": [("signal_margin", "intercept -4 is 5.00 standard errors below zero")]}}
    _, misses = sample.judge([SIGNAL], figures)
    assert misses == ["window_signal: s0 cbcm.signal_margin could not be computed: intercept -4 is 5.00 standard "
                      "errors below zero"]


# the figures that the run judges are those that the benches print

def point(c_replica, residual_margin):
    return SimpleNamespace(overlap_ps=0.0, c_replica=c_replica, charge_margin=residual_margin)


def result(name, signal):
    def signal_margin():
        if signal is None:
            raise SignFault("a current of the wrong sign")
        return signal
    return SimpleNamespace(structure=name, bound_ratio=0.2, points=[point(1.0, 3.0), point(1.1, 2.0)],
                           point_bound_ratios=[0.3, 0.4], replica_hand=1.0, signal_margin=signal_margin,
                           switch_charge=0.2)


def test_sampled_figures_are_the_bench_figures():
    steps = [SimpleNamespace(structure="long", step_ratio=0.1), SimpleNamespace(structure="long", step_ratio=0.2)]
    figures = cli.sampled_figures([result("long", 50.0)], [result("long", 9.0)], steps)
    assert figures["cbcm"]["long"] == list(cli.cbcm_figures(result("long", 50.0)))
    assert figures["cbcm_leaky"]["long"] == [("bound_ratio", 0.2)]
    assert figures["cbcm_step"]["long"] == [("step_ratio", 0.1), ("step_ratio", 0.2)]


def test_a_sign_fault_in_the_run_is_a_miss_and_in_the_bench_an_error():
    figures = cli.sampled_figures([result("short", None)], [result("short", 9.0)], [])
    _, misses = sample.judge([SIGNAL], figures)
    assert misses == ["window_signal: short cbcm.signal_margin could not be computed: a current of the wrong sign"]
    with pytest.raises(SignFault):
        list(cli.cbcm_figures(result("short", None)))


# the run's report of the rows

def test_sampled_rows_file_and_section(tmp_path):
    worsts, misses = sample.judge([REPLICA, SIGNAL], {"cbcm": {
        "pl_a": [("replica_ratio", 0.9), ("signal_margin", 0.5)],
        "pl_b": [("replica_ratio", 1.2), ("signal_margin", 40.0)],
    }})
    part = sweep_report.write_sampled(tmp_path, worsts, misses)
    assert (tmp_path / "sampled_rows.csv").read_text() == (
        "row,figure,bound,side,value,structure,structures,verdict\n"
        "cbcm_replica,cbcm.replica_ratio,0.5 to 2,least,0.9,pl_a,2,holds\n"
        "cbcm_replica,cbcm.replica_ratio,0.5 to 2,greatest,1.2,pl_b,2,holds\n"
        "window_signal,cbcm.signal_margin,at least 1,least,0.5,pl_a,2,miss\n"
    )
    text = "\n".join(part.lines)
    assert text.startswith("## Rows of the sampled benches")
    assert "| window_signal | cbcm.signal_margin | at least 1 | least | 0.5 | pl_a | 2 | miss |" in text
    assert "- window_signal: pl_a cbcm.signal_margin 0.5 is under its least 1 (at least 1)" in text
    assert part.figures == []
