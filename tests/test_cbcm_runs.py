from pathlib import Path

import pytest

from fimra import cbcm, corners, netlist, spice
from fimra.layout import Structure

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """One CBCM run on a lumped 20 fF load and one charge run on the symmetric ladder case."""
    folder = tmp_path_factory.mktemp("cbcm")
    condition = corners.condition(folder / "headers")
    ladder = CASES / "ladder_symmetric_20.spice"
    total = netlist.read_netlist(ladder).net_capacitance("A")
    time_constant = netlist.read_netlist(ladder).resistance("A", "A_far") * total
    jobs = [
        ("cbcm", ((CASES / "lumped_20f.spice").resolve(), "lumped_20f", condition, cbcm.FREQUENCY)),
        ("charge", (ladder.resolve(), "lines", condition, time_constant)),
    ]
    points, c_ref = spice.run_pool(cbcm.run_job, jobs, workers=2, runs=folder / "runs")
    return points[0], c_ref, total * 1e15


def test_cbcm_against_lumped_capacitor(runs):
    point, _, _ = runs
    assert point.c == pytest.approx(20.0, rel=0.03)


def test_replica_against_hand_calculation(runs):
    point, _, _ = runs
    assert point.c_replica == pytest.approx(cbcm.replica_hand_ff(cbcm.SwitchPair()), rel=0.15)


def test_phases_do_not_overlap_in_the_run(runs):
    point, _, _ = runs
    assert point.overlap_ps == 0.0


def test_charge_integration_against_netlist_total(runs):
    _, c_ref, total = runs
    # the far end is taken as settled at 99.9% of the supply, so a little charge is still missing
    assert c_ref == pytest.approx(total, rel=0.002)
    assert c_ref < total


def structure(name, length, kind="parallel_lines"):
    return Structure(name, kind, "Metal2", 0.2, 0.21, length)


@pytest.mark.parametrize("order", [1, -1])
def test_shortest_of_each_kind_in_either_order(order):
    structures = [structure("long", 2000), structure("short", 100), structure("comb", 50, "comb"),
                  structure("middle", 500)][::order]
    shortest = cbcm.shortest_of_each_kind(structures)
    assert {kind: structures[index].name for kind, index in shortest.items()} == {
        "parallel_lines": "short", "comb": "comb"}
