import argparse

import pytest

from fimra import calibrate, cbcm, cli, fit, handcalc, window


def test_switch_widths():
    assert cli.widths("0.5,1") == [0.5, 1.0]


@pytest.mark.parametrize("text", ["0.15,0.15", "0.15,0.3"])
def test_switch_widths_at_the_kits_least_width(text):
    # wmin of both lv subcircuits is 0.15 um
    assert cli.widths(text) == [float(word) for word in text.split(",")]


@pytest.mark.parametrize("text", ["0.5", "0.5,1,2", "0.5,-1", "0.5,wide", "", "nan,0.3", "0.15,inf", "0.149,0.3",
                                  "0.15,0.149", "0.001,0.001"])
def test_bad_switch_widths(text):
    with pytest.raises(argparse.ArgumentTypeError):
        cli.widths(text)


def test_edge_at_its_limits():
    low, high = cli.EDGE_LIMITS
    assert cli.edge(f"{low:g}") == low and cli.edge(f"{high:g}") == high


@pytest.mark.parametrize("text", ["0", "-4", "nan", "inf", "fast", "1e9", f"{cli.EDGE_LIMITS[0] * 0.99:g}",
                                  f"{cli.EDGE_LIMITS[1] * 1.01:g}"])
def test_bad_edge(text):
    with pytest.raises(argparse.ArgumentTypeError):
        cli.edge(text)


@pytest.mark.parametrize("text, value", [("0.001", 0.001), ("2000", 2000.0), ("100.5", 100.5)])
def test_lengths_on_the_drawing_grid(text, value):
    assert cli.lengths(text) == value


@pytest.mark.parametrize("text", ["0", "-50", "0.0005", "100.0004", "nan", "long"])
def test_bad_lengths(text):
    with pytest.raises(argparse.ArgumentTypeError):
        cli.lengths(text)


def test_workers_from_one_to_the_pool(monkeypatch):
    monkeypatch.setattr(cli.spice, "pool_size", lambda: 3)
    assert cli.workers("1") == 1 and cli.workers("3") == 3


@pytest.mark.parametrize("text", ["0", "-1", "4", "1.5", "two", ""])
def test_bad_workers(monkeypatch, text):
    monkeypatch.setattr(cli.spice, "pool_size", lambda: 3)
    with pytest.raises(argparse.ArgumentTypeError):
        cli.workers(text)


def test_bench_setup_from_options():
    arguments = argparse.Namespace(switch=[0.5, 1.0], edge=8.0)
    bench = cli.bench_setup(arguments)
    assert bench.pair == cbcm.SwitchPair(nmos_width=0.5, pmos_width=1.0)
    assert bench.edge == pytest.approx(8e-9, rel=1e-6, abs=0)
    assert cli.bench_setup(argparse.Namespace(switch=None, edge=None)) == cbcm.Bench()


def test_layer_without_a_calibration_fails(tmp_path):
    with pytest.raises(calibrate.CalibrationError, match="no calibration for nokit"):
        cli.calibrations("structures/field.toml", {"nokit"}, tmp_path)


# what fimra run refuses once its report is written

def sweep(currents, frequencies=(2e6, 4e6, 8e6), leak=None, tau=1e-9, c=27e-15):
    points = tuple(cbcm.CbcmPoint(f, 1.2, i, 0.0, i, i / (1.2 * f) * 1e15, 0.45, 0.0, 1e-6)
                   for f, i in zip(frequencies, currents))
    plan = window.Plan("case", tuple(frequencies), tau, 1e4, 50.0, c)
    return cbcm.SweepResult("case", "parallel_lines", 100, plan, points, fit.fit_frequency(frequencies, currents, 1.2),
                            27.0, 0.45, 27.0, 26.95, leak)


def currents(leakage, frequencies=(2e6, 4e6, 8e6), noise=(1e-12, -2e-12, 1e-12)):
    return [leakage + 27e-15 * 1.2 * f + n for f, n in zip(frequencies, noise)]


HAND = {("Metal2", 0.2, 0.21): handcalc.HandEstimate("Metal2", 0.184, 0.226, 2.4, 0.49, 4.5, 4.1, 0.0, 0.0, 0.16)}


def misses(results=(), leaky=(), fits=()):
    return cli.run_misses(list(results), list(leaky), cbcm.Bench(), argparse.Namespace(vdd=1.2), list(fits), HAND)


def test_clean_run_has_no_miss():
    assert misses([sweep(currents(0.0))]) == []


def test_leakage_past_a_tenth_of_the_lowest_signal_is_refused():
    # 27 fF at 1.2 V and 2 MHz carry 64.8 nA, so a leakage bound past 6.48 nA puts 2 MHz outside
    assert misses([sweep(currents(6.3e-9))]) == []
    found = misses([sweep(currents(6.6e-9))])
    assert found == [found[0]] and found[0].startswith("case, leak-free: 2e+06 Hz carries")


def test_point_past_five_tau_is_refused():
    # 5 tau = 40 ns leaves a half period of 50 ns, 10 MHz; 10.1 MHz is past it
    assert misses([sweep(currents(0.0, (2e6, 4e6, 10e6)), (2e6, 4e6, 10e6), tau=8e-9)]) == []
    found = misses([sweep(currents(0.0, (2e6, 4e6, 10.1e6)), (2e6, 4e6, 10.1e6), tau=8e-9)])
    assert len(found) == 1 and "under 5 tau" in found[0]


def test_sign_fault_is_refused():
    found = misses([sweep(currents(-1e-9))])
    assert len(found) == 1 and "below zero" in found[0]


@pytest.mark.parametrize("ratio, refused", [(1.09, False), (1.11, True), (0.91, False), (0.89, True)])
def test_leaky_intercept_against_its_hand_figure(ratio, refused):
    # 50 Mohm at 1.2 V: V / (2 R) = 12 nA
    leaking = sweep(currents(12e-9 * ratio), leak=50e6)
    found = [miss for miss in misses(leaky=[leaking]) if "leaky intercept" in miss]
    assert bool(found) is refused


@pytest.mark.parametrize("slope, refused", [(0.2150, False), (0.2170, True), (0.1050, False), (0.1030, True),
                                            (0.08, True), (0.32, True)])
def test_c_per_um_against_the_hand_estimate(slope, refused):
    # the hand estimate is 0.16 fF/um, so 1 +/- 0.35 lies between 0.104 and 0.216, and a factor of two is outside
    line = fit.LineFit(slope, 0.07, 1e-5, 1e-3, ())
    rows = [("parallel_lines", "Metal2", 0.2, 0.21, "cbcm", line),
            ("parallel_lines", "Metal2", 0.2, 0.21, "charge reference", fit.LineFit(0.5, 0.0, 0.0, 0.0, ()))]
    assert bool(misses(fits=rows)) is refused
