import stat

import pytest

from fimra.extract import (
    ExtractionError, RCFigures, check_rc, extract, extract_structure, measure_rc, printed_width, write_ladder,
)
from fimra.layout import draw_structure, read_structures

CASES = "tests/cases"
C_ONLY = f"{CASES}/lines_c_only.spice"
LENGTH, WIDTH = 100.0, 0.20
# RSMET2 over the printed width, 0.20 um drawn less 16 nm
RESISTANCE = 0.088 * 100.0 / 0.184
SUBSTRATE, COUPLING = 4.02614e-15, 22.7672e-15

def ladder(tmp_path, resistance_scale=1.0, capacitance_scale=1.0, sections=20):
    return write_ladder(
        tmp_path / "ladder.spice", "lines",
        RESISTANCE * resistance_scale, SUBSTRATE * capacitance_scale, COUPLING * capacitance_scale,
        RESISTANCE, SUBSTRATE, sections)


@pytest.fixture(scope="module")
def structure_100():
    structures = read_structures("structures/metal2.toml")
    return next(s for s in structures if s.length == 100)


@pytest.fixture(scope="module")
def gds_100(tmp_path_factory, structure_100):
    return draw_structure(structure_100, tmp_path_factory.mktemp("gds"))


def test_symmetric_ladder_case_passes():
    figures = check_rc(f"{CASES}/ladder_symmetric_20.spice", C_ONLY, LENGTH, WIDTH)
    assert figures.first_moment_ratio == pytest.approx(1.0, abs=1e-6)
    assert figures.delay_ratio == pytest.approx(1.0046, abs=1e-4)


def test_one_sided_ladder_case_is_refused():
    figures = measure_rc(f"{CASES}/ladder_one_sided_20.spice", C_ONLY, LENGTH, WIDTH)
    assert figures.first_moment_ratio == pytest.approx(1.05, abs=1e-6)
    assert figures.delay_ratio == pytest.approx(1.0546, abs=1e-3)
    with pytest.raises(ExtractionError, match="first moment"):
        check_rc(f"{CASES}/ladder_one_sided_20.spice", C_ONLY, LENGTH, WIDTH)


@pytest.mark.parametrize("scale, passes", [(0.989, False), (0.991, True), (1.009, True), (1.011, False)])
def test_capacitance_against_c_only(tmp_path, scale, passes):
    path = ladder(tmp_path, capacitance_scale=scale)
    if passes:
        assert check_rc(path, C_ONLY, LENGTH, WIDTH).capacitance_ratio == pytest.approx(scale, rel=1e-6)
    else:
        with pytest.raises(ExtractionError, match="C-only"):
            check_rc(path, C_ONLY, LENGTH, WIDTH)


@pytest.mark.parametrize("scale, passes", [(0.899, False), (0.901, True), (1.099, True), (1.101, False)])
def test_resistance_against_sheet_target(tmp_path, scale, passes):
    path = ladder(tmp_path, resistance_scale=scale)
    if passes:
        assert check_rc(path, C_ONLY, LENGTH, WIDTH).resistance_ratio == pytest.approx(scale, rel=1e-6)
    else:
        with pytest.raises(ExtractionError, match="end-to-end resistance"):
            check_rc(path, C_ONLY, LENGTH, WIDTH)


def figures(first_moment_ratio=1.0, delay_ratio=1.0):
    resistance, capacitance = 44.0, 26.8e-15
    return RCFigures(
        capacitance=capacitance, capacitance_reference=capacitance,
        resistance=resistance, resistance_target=resistance,
        first_moment=0.5 * resistance * capacitance * first_moment_ratio,
        delay=0.377 * resistance * capacitance * delay_ratio)


@pytest.mark.parametrize("ratio, passes", [(0.9899, False), (0.9901, True), (1.0099, True), (1.0101, False)])
def test_distributed_limits(ratio, passes):
    assert (not figures(first_moment_ratio=ratio).failures()) == passes
    assert (not figures(delay_ratio=ratio).failures()) == passes


def test_missing_gds_fails(tmp_path):
    with pytest.raises(ExtractionError, match="GDS not found"):
        extract(tmp_path / "none.gds", tmp_path / "run", LENGTH, WIDTH)


def test_missing_magicrc_fails(tmp_path, gds_100):
    with pytest.raises(ExtractionError, match="magicrc not found"):
        extract(gds_100, tmp_path / "run", LENGTH, WIDTH, magicrc=tmp_path / "none.magicrc")


def test_unset_pdk_root_fails(tmp_path, gds_100, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ExtractionError, match="PDK_ROOT is not set"):
        extract(gds_100, tmp_path / "run", LENGTH, WIDTH)


def test_missing_magic_fails(tmp_path, gds_100):
    with pytest.raises(ExtractionError, match="cannot run"):
        extract(gds_100, tmp_path / "run", LENGTH, WIDTH, magic=str(tmp_path / "no-magic"))


def fake_magic(tmp_path, body):
    path = tmp_path / "magic"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


def test_magic_crash_fails(tmp_path, gds_100):
    magic = fake_magic(tmp_path, "kill -SEGV $$")
    with pytest.raises(ExtractionError, match="exited with"):
        extract(gds_100, tmp_path / "run", LENGTH, WIDTH, magic=magic)


def test_magic_without_output_fails(tmp_path, gds_100):
    magic = fake_magic(tmp_path, "echo 'fimra: magic done'")
    with pytest.raises(ExtractionError, match="wrote no"):
        extract(gds_100, tmp_path / "run", LENGTH, WIDTH, magic=magic)


def test_magic_stopping_early_fails(tmp_path, gds_100):
    magic = fake_magic(tmp_path, "echo 'Error parsing \"extract.tcl\"'")
    with pytest.raises(ExtractionError, match="stopped before the end"):
        extract(gds_100, tmp_path / "run", LENGTH, WIDTH, magic=magic)


def test_magic_extraction_of_100um(tmp_path, structure_100, gds_100):
    result = extract_structure(structure_100, gds_100.parent, tmp_path)
    assert result.rc_netlist == tmp_path / structure_100.name / f"{structure_100.name}.rc.spice"
    assert result.c_netlist.is_file()
    assert f".subckt {structure_100.name} A A_far B sub" in result.rc_netlist.read_text()

    total = result.capacitance_substrate + result.capacitance_coupling
    assert 0.25e-15 <= total / structure_100.length <= 0.30e-15
    assert result.capacitance_coupling > result.capacitance_substrate
    assert result.resistance_drawn == pytest.approx(0.088 * 500, rel=1e-6)
    assert result.resistance == pytest.approx(0.088 * 100 / 0.184, rel=1e-6)
    assert result.resistance / result.resistance_drawn == pytest.approx(1.087, abs=1e-3)

    figures = result.figures
    assert figures.capacitance == pytest.approx(total, rel=1e-9)
    assert figures.failures() == []


def test_printed_width_of_an_unknown_layer_or_a_line_too_narrow_fails():
    with pytest.raises(ExtractionError, match="no width delta"):
        printed_width(0.2, "Metal9")
    with pytest.raises(ExtractionError, match="prints at"):
        printed_width(0.016)


def test_magic_extraction_with_wrong_length_is_refused(tmp_path, gds_100):
    with pytest.raises(ExtractionError, match="end-to-end resistance"):
        extract(gds_100, tmp_path / "run", 150.0, WIDTH)
