import math

import pytest

from fimra import cbcm, corners, extract, netlist, spice, window

# pl_m2_w200_s210_l2000 at typ, from extraction.csv of run 20261220-234225_1f59009061_run-workers2
RESISTANCE = 956.5
SUBSTRATE = 80.2583e-15
COUPLING = 242.53e-15
TOTAL = 322.79e-15

# top of that line's plan
FREQUENCY = 17.4e6

EDGE, DEAD = 4e-9, 1e-9


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """R_sw from the operating point, then the ideal-switch bench at R_sw on a ladder of the 2000 um line."""
    folder = tmp_path_factory.mktemp("margin")
    condition = corners.condition(folder / "headers")
    bench = cbcm.Bench(edge=EDGE, dead=DEAD)
    ladder = extract.write_ladder(folder / "line_2000.spice", "line_2000", RESISTANCE, SUBSTRATE, COUPLING,
                                  RESISTANCE, SUBSTRATE)

    nmos, pmos = spice.run_pool(cbcm.run_job, [("switch", (condition, bench.pair))], workers=2,
                                runs=folder / "runs")[0]
    r_switch = max(nmos, pmos)

    job = ("ideal", (ladder.resolve(), "line_2000", condition, bench, FREQUENCY, r_switch))
    _, residual = spice.run_pool(cbcm.run_job, [job], workers=2, runs=folder / "runs")[0]
    return {"ladder": netlist.read_netlist(ladder), "r_switch": r_switch, "residual": residual, "vdd": condition.vdd}


def test_ladder_holds_the_line_total(runs):
    assert runs["ladder"].net_capacitance("A") == pytest.approx(TOTAL, rel=1e-4, abs=0)
    assert runs["ladder"].resistance("A", "A_far") == pytest.approx(RESISTANCE, rel=1e-6, abs=0)


def test_top_frequency_conducts_just_over_five_time_constants(runs):
    plan = window.plan("pl_m2_w200_s210_l2000", runs["r_switch"], RESISTANCE, TOTAL, EDGE, DEAD)
    assert plan.highest == pytest.approx(FREQUENCY)

    # rounding the top down to three digits leaves the conduction time at most 1% over 5 tau
    ratio = window.conduction_time(FREQUENCY, EDGE, DEAD) / (window.CHARGE_TIME_CONSTANTS * plan.tau)
    assert 1 <= ratio <= 1.01


def test_charge_margin_of_ideal_switches_against_hand_calculation(runs):
    # The far end settles on the slowest mode of the line behind R_sw, so tau is that mode's time
    # constant and not the planner's. From the second moment of the admittance at the near end, with
    # line B held at ground there, it is R_sw C + R_w C / 3 + R_w C_ab^2 / (3 C), 3.737 ns at 11.08 kohm.
    # The planner's R_sw C + R_w C / 2 is the far end's Elmore delay, and over tau it gives the mode's
    # share of the far end's response, because the faster modes hold almost none of its area.
    r_switch, c = runs["r_switch"], TOTAL
    tau = r_switch * c + RESISTANCE * c / 3 + RESISTANCE * COUPLING ** 2 / (3 * c)
    share = window.time_constant(r_switch, RESISTANCE, c) / tau

    # Each switch conducts from the middle of one gate edge to the middle of the next (22.736 ns), and
    # the residual is read half an edge before it opens. The line settles to its mean while both
    # switches are open, so it starts from the other rail's residual r = V e^-t / (1 + e^-t).
    conducting = 0.5 / FREQUENCY - 2 * DEAD - EDGE
    read = conducting - EDGE / 2
    full, partial = math.exp(-conducting / tau), math.exp(-read / tau)
    start = full / (1 + full)
    expected = -math.log((1 - start) * share * partial) / window.CHARGE_TIME_CONSTANTS

    # The bench reads about 0.5% over the hand figure of 1.111, because each switch changes state at
    # the first time point past its threshold on the bench's 0.4 ns step. At a 5 ps step it reads 1.110.
    assert window.charge_margin(runs["residual"], runs["vdd"]) == pytest.approx(expected, rel=0.01, abs=0)
