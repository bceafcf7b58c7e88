from pathlib import Path

import pytest

from fimra import cbcm, corners, fit, spice

CASES = Path(__file__).parent / "cases"

# the calibrated RC netlist of the comb with 10 um fingers, from run 20261220-234225_1f59009061_run-workers2,
# and its window plan at typ
COMB = CASES / "comb_10um_calibrated.spice"
PLAN = (4.69e6, 8.34e6, 14.8e6, 26.3e6, 46.9e6)


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    """The comb's leak-free sweep with the free step and again with every point's step capped at 0.05 ns."""
    folder = tmp_path_factory.mktemp("intercepts")
    condition = corners.condition(folder / "headers")
    bench = cbcm.Bench()
    jobs = [("sweep", (COMB.resolve(), "cb_m2_w200_s210_l10", condition, bench, PLAN)),
            ("sweep", (COMB.resolve(), "cb_m2_w200_s210_l10", condition, bench, PLAN, None, cbcm.CAPPED_STEP))]
    free, capped = spice.run_pool(cbcm.run_job, jobs, workers=2, runs=folder / "runs")
    return [fit.fit_frequency([point.frequency for point in points], [point.current for point in points],
                              condition.vdd) for points in (free, capped)]


def test_free_step_reads_the_short_comb_high_at_its_lowest_point(sweeps):
    free, capped = sweeps
    assert free.currents[0] - capped.currents[0] > 0
    assert free.leakage > 3 * free.leakage_error


def test_capped_step_takes_the_short_combs_intercept_back_to_zero(sweeps):
    free, capped = sweeps
    assert abs(capped.leakage) < free.leakage / 5
    assert abs(capped.leakage) < 2 * capped.leakage_error
    assert capped.c == pytest.approx(free.c, rel=1e-4, abs=0)
