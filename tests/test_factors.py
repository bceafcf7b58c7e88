import pytest

from fimra import extract, factors, spice, wiremodel
from fimra.factors import Comparison, Setup
from fimra.layout import Structure
from fimra.wiremodel import LOADS, ModelError

# line A and B of the 2000 um pair, in 20 sections
RESISTANCE = 956.5
C_SUBSTRATE = 80.26e-15
C_COUPLING = 242.53e-15
SECTIONS = 20


@pytest.fixture(scope="module")
def ladder(tmp_path_factory):
    path = tmp_path_factory.mktemp("wire") / "pl_m2_ladder.spice"
    extract.write_ladder(path, "pl_m2_ladder", RESISTANCE, C_SUBSTRATE, C_COUPLING, RESISTANCE, C_SUBSTRATE,
                         sections=SECTIONS)
    return path


@pytest.fixture(scope="module")
def network(ladder):
    return wiremodel.read_line(ladder)


@pytest.fixture(scope="module")
def line(network):
    return wiremodel.line_models(network)


def test_step_run_against_exact_response(tmp_path, ladder, line, network):
    direct = factors.setups(line.resistance)[0]
    [found] = spice.run_pool(factors.step_run, [(ladder.resolve(), direct, line)], workers=1, runs=tmp_path / "runs")

    assert [setup for setup, _ in found] == direct
    for setup, measured in found:
        whole, source = wiremodel.driven(network, setup.source_resistance, setup.load)
        exact = whole.step_delay(source, "A_far")
        elmore = wiremodel.line_moments(network, setup.source_resistance, setup.load).elmore
        assert measured["full_far"] == pytest.approx(exact, rel=1e-4, abs=0)
        assert measured["full_lag"] == pytest.approx(elmore, rel=1e-4, abs=0)

    unloaded = found[0][1]["full_far"]
    assert unloaded == pytest.approx(0.377 * line.resistance * line.capacitance, rel=0.01, abs=0)


def outcomes(line, far):
    measured = {name: far for name in factors.MEASURES}
    measured["full_lag"] = line.moments.elmore
    return [(setup, dict(measured)) for group in factors.setups(line.resistance) for setup in group]


def structure(kind="parallel_lines"):
    return Structure("pl_x" if kind == "parallel_lines" else "cb_x", kind, "Metal2", 0.2, 0.21, 2000.0)


def rows(comparisons, figure):
    return [comparison for comparison in comparisons if comparison.figure == figure]


@pytest.mark.parametrize("offset, over", [
    (1.0, False), (1.06, True), (1.04, False), (1 / 1.06, True), (1 / 1.04, False),
])
def test_step_factor_against_far_delay(line, network, offset, over):
    far = 0.38 * line.resistance * line.capacitance / offset
    [row] = rows(factors.compare(structure(), line, network, outcomes(line, far)), "factor_038")
    assert row.judged
    assert (row.bound_ratio > 1) == over
    if offset == 1.0:
        assert row.bound_ratio == 0


def test_comb_factors_are_not_judged(line, network):
    far = wiremodel.STEP_FACTOR * line.resistance * line.capacitance
    comparisons = factors.compare(structure("comb"), line, network, outcomes(line, far))
    for figure in factors.FACTOR_FIGURES:
        [row] = rows(comparisons, figure)
        assert not row.judged
    assert all(row.judged for row in rows(comparisons, "elmore") + rows(comparisons, "d2m"))


@pytest.mark.parametrize("kind", ["parallel_lines", "comb"])
def test_driving_pi_far_end_is_never_judged(line, network, kind):
    far = wiremodel.STEP_FACTOR * line.resistance * line.capacitance
    driving = rows(factors.compare(structure(kind), line, network, outcomes(line, far)), "driving_pi")
    far_rows = [row for row in driving if row.quantity.startswith("far")]
    near_rows = [row for row in driving if row.quantity.startswith("near")]
    assert len(far_rows) == len(near_rows) == 6
    assert not any(row.judged for row in far_rows)
    assert all(row.judged for row in near_rows)


def comparison(value, figure="d2m", structure="pl_x", judged=True, reference=100e-12):
    return Comparison(structure, "parallel_lines", 2000.0, figure, "far-end 50% delay", 0.0, 0.0, value, reference,
                      judged)


def test_misses_keeps_the_worst_in_both_orders():
    small, large = comparison(107e-12), comparison(90e-12)
    for order in ([small, large], [large, small]):
        assert factors.misses(order) == {("d2m", "pl_x"): large}


def test_misses_just_past_the_bound():
    over, under = comparison(105.001e-12), comparison(104.999e-12, structure="pl_y")
    assert factors.misses([over, under]) == {("d2m", "pl_x"): over}


def test_misses_ignores_unjudged_and_factor_figures():
    found = factors.misses([
        comparison(200e-12, judged=False),
        comparison(200e-12, figure="factor_038"),
        comparison(101e-12, figure="elmore"),
    ])
    assert found == {}


def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_listed_misses_reads_wire_model_rows(tmp_path):
    path = pending(tmp_path, "\n".join([
        "fimra-miss:sweep_wall_over_analysis  wall time over analysis time read 1.257",
        "fimra-todo:elmore                    the Elmore model is not built",
        "fimra-miss:transfer_pi/pl_x          far end 6% late behind 10 R_w",
        "",
    ]))
    assert factors.listed_misses(path) == {("transfer_pi", "pl_x")}


@pytest.mark.parametrize("row", [
    "fimra-miss:d2m  no structure named",
    "fimra-miss:d2m/  empty structure",
    "fimra-miss:d2m/pl_x/more  two structures",
    "fimra-miss:d2m/pl_x",
    "fimra-miss:transfer-pi/pl_x  a misspelt model",
])
def test_listed_misses_refuses_a_malformed_row(tmp_path, row):
    path = pending(tmp_path, f"fimra-todo:elmore  the Elmore model is not built\n{row}\n")
    with pytest.raises(ModelError, match=":2:"):
        factors.listed_misses(path)


def test_listed_misses_refuses_a_missing_file(tmp_path):
    with pytest.raises(ModelError):
        factors.listed_misses(tmp_path / "pending")


def test_setups_of_each_group():
    direct, resistive = factors.setups(RESISTANCE)
    assert direct == [Setup(0.0, load) for load in LOADS]
    assert sorted(LOADS) == [0.0, 20e-15]
    expected = [Setup(factor * RESISTANCE, load) for factor in (1, 10) for load in LOADS]
    expected.append(Setup(100 * RESISTANCE, 0.0, lumped=True))
    assert sorted(resistive, key=lambda setup: (setup.source_resistance, setup.load)) == expected


@pytest.mark.parametrize("group", [
    [Setup(0.0, 0.0), Setup(RESISTANCE, 0.0)],
    [Setup(RESISTANCE, 20e-15), Setup(0.0, 20e-15)],
    [],
])
def test_step_run_refuses_a_mixed_group(ladder, line, group):
    with pytest.raises(ModelError):
        factors.step_run(None, (ladder, group, line))
