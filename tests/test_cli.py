import argparse

import pytest

from fimra import cbcm, cli


def test_switch_widths():
    assert cli.widths("0.5,1") == [0.5, 1.0]


@pytest.mark.parametrize("text", ["0.5", "0.5,1,2", "0.5,-1", "0.5,wide", ""])
def test_bad_switch_widths(text):
    with pytest.raises(argparse.ArgumentTypeError):
        cli.widths(text)


@pytest.mark.parametrize("text", ["0", "-4", "nan", "fast"])
def test_bad_edge(text):
    with pytest.raises(argparse.ArgumentTypeError):
        cli.positive(text)


def test_bench_setup_from_options():
    arguments = argparse.Namespace(switch=[0.5, 1.0], edge=8.0)
    bench = cli.bench_setup(arguments)
    assert bench.pair == cbcm.SwitchPair(nmos_width=0.5, pmos_width=1.0)
    assert bench.edge == pytest.approx(8e-9)
    assert cli.bench_setup(argparse.Namespace(switch=None, edge=None)) == cbcm.Bench()


def test_layer_without_a_calibration_fails(tmp_path):
    with pytest.raises(SystemExit, match="no calibration for Metal9"):
        cli.calibrations("structures/field.toml", {"Metal9"}, tmp_path)
