from pathlib import Path

import pytest

from fimra import cbcm, corners, netlist, spice
from fimra.layout import Structure

CASES = Path(__file__).parent / "cases"
LADDER = CASES / "ladder_symmetric_20.spice"

# frequencies at which the bench raised when its run stopped at the window end
ROUNDING_FREQUENCIES = [1e6, 1.5e6, 16.5e6, 17.5e6]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """CBCM on a lumped 20 fF load, and the three benches on the 100 um ladder case."""
    folder = tmp_path_factory.mktemp("cbcm")
    condition = corners.condition(folder / "headers")
    bench = cbcm.Bench()
    ladder = netlist.read_netlist(LADDER)
    total = ladder.net_capacitance("A")
    time_constant = ladder.resistance("A", "A_far") * total
    jobs = [
        ("cbcm", ((CASES / "lumped_20f.spice").resolve(), "lumped_20f", condition, bench, cbcm.FREQUENCY)),
        ("charge", (LADDER.resolve(), "lines", condition, time_constant)),
        ("ideal", (LADDER.resolve(), "lines", condition, bench, cbcm.FREQUENCY)),
    ]
    jobs += [("cbcm", (LADDER.resolve(), "lines", condition, bench, frequency)) for frequency in ROUNDING_FREQUENCIES]
    outcomes = spice.run_pool(cbcm.run_job, jobs, workers=2, runs=folder / "runs")
    lumped, c_ref, c_ideal = outcomes[0][0], outcomes[1], outcomes[2]
    ladder_points = [points[0] for points in outcomes[3:]]
    return {"lumped": lumped, "c_ref": c_ref, "c_ideal": c_ideal, "ladder": ladder_points, "total": total * 1e15}


def test_cbcm_against_lumped_capacitor(runs):
    # the specification's bound: 2% or 0.05 fF, whichever is larger
    assert cbcm.bound_ratio(runs["lumped"].c, 20.0) <= 1


def test_replica_against_hand_calculation(runs):
    assert runs["lumped"].c_replica == pytest.approx(cbcm.replica_hand_ff(cbcm.SwitchPair()), rel=0.15)


def test_phases_do_not_overlap_in_the_run(runs):
    assert runs["lumped"].overlap_ps == 0.0


def test_charge_reference_equals_netlist_total(runs):
    assert runs["c_ref"] == pytest.approx(runs["total"], rel=cbcm.REFERENCE_LIMIT)


def test_ideal_switches_read_netlist_total(runs):
    assert runs["c_ideal"] == pytest.approx(runs["total"], rel=cbcm.REFERENCE_LIMIT)


@pytest.mark.parametrize("index", range(len(ROUNDING_FREQUENCIES)))
def test_bench_runs_where_the_window_end_rounded_past_the_run(runs, index):
    point = runs["ladder"][index]
    assert point.frequency == ROUNDING_FREQUENCIES[index]
    assert cbcm.bound_ratio(point.c, runs["total"]) <= 1


def structure(name, length, kind="parallel_lines"):
    return Structure(name, kind, "Metal2", 0.2, 0.21, length)


@pytest.mark.parametrize("order", [1, -1])
def test_ends_of_each_kind_in_either_order(order):
    structures = [structure("long", 2000), structure("short", 100), structure("comb", 50, "comb"),
                  structure("middle", 500)][::order]
    chosen = {structures[index].name for index in cbcm.ends_of_each_kind(structures)}
    assert chosen == {"long", "short", "comb"}
