import importlib.util
import math
from pathlib import Path

import pytest

from fimra import cbcm, cli, corners, fit, netlist, spice, window
from fimra.layout import Structure

CASES = Path(__file__).parent / "cases"
LADDER = CASES / "ladder_symmetric_20.spice"

# the 1000 um pair, whose charge reference run ended a rounding step before its measures
ROUNDING_LADDER = CASES / "ladder_1000um_stop_rounding.spice"

# single runs on the lumped and ladder cases
FREQUENCY = 10e6

# frequencies at which the bench raised when its run stopped at the window end
ROUNDING_FREQUENCIES = [1e6, 1.5e6, 16.5e6, 17.5e6]

# sweep of the ladder case, the last point also run from a fresh load
SWEEP = (3e6, 7e6, 20e6)

# leaky sweep of the ladder case through 100 Mohm
LEAK = 100e6

# ideal switches of 100 kohm on the lumped 20 fF case at 40 MHz, for the charge margin's hand calculation
SLOW_SWITCH = 100e3
SLOW_FREQUENCY = 40e6


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """CBCM on a lumped 20 fF load, and the three benches on the 100 um ladder case."""
    folder = tmp_path_factory.mktemp("cbcm")
    condition = corners.condition(folder / "headers")
    bench = cbcm.Bench()
    ladder = netlist.read_netlist(LADDER)
    total = ladder.net_capacitance("A")
    time_constant = ladder.resistance("A", "A_far") * total
    rounding = netlist.read_netlist(ROUNDING_LADDER)
    rounding_time_constant = rounding.resistance("A", "A_far") * rounding.net_capacitance("A")
    jobs = [
        ("cbcm", ((CASES / "lumped_20f.spice").resolve(), "lumped_20f", condition, bench, FREQUENCY)),
        ("charge", (LADDER.resolve(), "lines", condition, time_constant)),
        ("ideal", (LADDER.resolve(), "lines", condition, bench, FREQUENCY)),
    ]
    jobs += [("cbcm", (LADDER.resolve(), "lines", condition, bench, frequency)) for frequency in ROUNDING_FREQUENCIES]
    jobs += [
        ("sweep", (LADDER.resolve(), "lines", condition, bench, SWEEP)),
        ("cbcm", (LADDER.resolve(), "lines", condition, bench, SWEEP[-1])),
        ("sweep", (LADDER.resolve(), "lines", condition, bench, SWEEP, LEAK)),
        ("ideal", ((CASES / "lumped_20f.spice").resolve(), "lumped_20f", condition, bench, SLOW_FREQUENCY,
                   SLOW_SWITCH)),
        ("charge", (ROUNDING_LADDER.resolve(), "pl_m2_w200_s210_l1000", condition, rounding_time_constant)),
        ("switch", (condition, bench.pair)),
    ]
    outcomes = spice.run_pool(cbcm.run_job, jobs, workers=2, runs=folder / "runs")
    lumped, c_ref, (c_ideal, _) = outcomes[0][0], outcomes[1], outcomes[2]
    count = len(ROUNDING_FREQUENCIES)
    ladder_points = [points[0] for points in outcomes[3:3 + count]]
    sweep, fresh, leaky, (_, slow_residual), rounding_ref, switch = outcomes[3 + count:]
    return {"lumped": lumped, "c_ref": c_ref, "c_ideal": c_ideal, "ladder": ladder_points, "total": total * 1e15,
            "sweep": sweep, "fresh": fresh[0], "leaky": leaky, "slow_residual": slow_residual, "vdd": condition.vdd,
            "rounding": (rounding_ref, rounding.net_capacitance("A") * 1e15), "switch": switch}


def test_cbcm_against_lumped_capacitor(runs):
    # the specification's bound: 2% or 0.05 fF, whichever is larger
    assert cbcm.bound_ratio(runs["lumped"].c, 20.0) <= 1


def test_replica_against_hand_calculation(runs):
    assert runs["lumped"].c_replica == pytest.approx(cbcm.replica_hand_ff(cbcm.SwitchPair()), rel=0.15, abs=0)


def test_phases_do_not_overlap_in_the_run(runs):
    assert runs["lumped"].overlap_ps == 0.0


def test_charge_reference_equals_netlist_total(runs):
    assert runs["c_ref"] == pytest.approx(runs["total"], rel=cbcm.REFERENCE_LIMIT, abs=0)


def test_charge_reference_where_the_run_ended_short_of_its_measures(runs):
    c_ref, total = runs["rounding"]
    assert c_ref == pytest.approx(total, rel=cbcm.REFERENCE_LIMIT, abs=0)


def test_ideal_switches_read_netlist_total(runs):
    assert runs["c_ideal"] == pytest.approx(runs["total"], rel=cbcm.REFERENCE_LIMIT, abs=0)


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


def test_sweep_point_after_alter_equals_a_fresh_load(runs):
    altered, fresh = runs["sweep"][-1], runs["fresh"]
    assert altered.frequency == fresh.frequency == SWEEP[-1]
    assert altered.c == pytest.approx(fresh.c, rel=1e-5, abs=0)
    assert altered.c_replica == pytest.approx(fresh.c_replica, rel=1e-4, abs=0)
    assert altered.residual == pytest.approx(fresh.residual, rel=0.01, abs=1e-7)


def test_sweep_reads_the_ladder_at_every_frequency(runs):
    assert [point.frequency for point in runs["sweep"]] == list(SWEEP)
    for point in runs["sweep"]:
        assert cbcm.bound_ratio(point.c, runs["total"]) <= 1


def test_leaky_intercept_against_hand_calculation(runs):
    # the leak conducts while the PMOS holds line A up, so its current is V / (2 R) as f goes to 0
    points = runs["leaky"]
    sweep = fit.fit_frequency([p.frequency for p in points], [p.current for p in points], runs["vdd"])
    assert sweep.leakage == pytest.approx(runs["vdd"] / (2 * LEAK), rel=0.01, abs=0)
    # the slope keeps C, less the small bias of a conduction time that falls with the period
    expected = runs["total"] + cbcm.leak_slope_bias(LEAK)
    assert sweep.c == pytest.approx(expected, abs=cbcm.error_bound(runs["total"]))
    assert sweep.dividing[0] > sweep.c * 1.01


def test_charge_margin_of_ideal_switches_against_hand_calculation(runs):
    # 100 kohm into 20 fF is 2 ns. At 40 MHz the on time is 2.5 ns, each switch conducts from the
    # middle of one edge to the middle of the next (6.5 ns), and the window end comes 4.5 ns after
    # its switch closed. The line starts from the other rail's residual r = V e^-3.25 / (1 + e^-3.25).
    tau = (SLOW_SWITCH + 1.0) * 20e-15
    full, partial = math.exp(-6.5e-9 / tau), math.exp(-4.5e-9 / tau)
    start = full / (1 + full)
    expected = (1 - start) * partial * runs["vdd"]
    assert runs["slow_residual"] == pytest.approx(expected, rel=0.02, abs=0)
    assert window.charge_margin(runs["slow_residual"], runs["vdd"]) == pytest.approx(0.4576, rel=0.01, abs=0)


# SG13G2 Process Specification, sections 2.1 and 2.2, saturation currents at target (IDSN013, IDSP013)
SATURATION_CURRENT = {"nmos": 480e-6, "pmos": 215e-6}  # A/um


def test_switch_resistance_against_saturation_current(runs):
    # half the supply over the saturation current of the device's width: 0.6 V / 72 uA and 0.6 V / 64.5 uA
    pair = cbcm.SwitchPair()
    nmos, pmos = runs["switch"]
    half = runs["vdd"] / 2
    assert nmos == pytest.approx(half / (SATURATION_CURRENT["nmos"] * pair.nmos_width), rel=0.3, abs=0)
    assert pmos == pytest.approx(half / (SATURATION_CURRENT["pmos"] * pair.pmos_width), rel=0.3, abs=0)


# signal margin of the fit bench of 9a03203 on the ladder case at typ, printed by tests/cases/signal_margin_case.py
# run in a checkout of that commit
FIT_BENCH_SIGNAL_MARGIN = 1979.22


def test_cbcm_bench_signal_margin_against_the_fit_bench_of_9a03203(tmp_path):
    spec = importlib.util.spec_from_file_location("signal_margin_case", CASES / "signal_margin_case.py")
    case = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(case)
    [result] = case.sweep(tmp_path, "cbcm")
    printed = dict(cli.cbcm_figures(result))
    assert printed["signal_margin"] == pytest.approx(FIT_BENCH_SIGNAL_MARGIN, rel=1e-3, abs=0)
