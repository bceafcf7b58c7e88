import math
import stat

import pytest

from fimra.extract import (
    Capacitances, CombFigures, ExtractionError, RCFigures, check_comb, check_rc, extract, extract_comb,
    extract_structure, measure_comb, measure_rc, resistance_scale, write_comb, write_ladder,
)
from fimra import kit
from fimra.layout import Structure, draw_structure, make_structure, read_structures
from fimra.netlist import read_netlist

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
        assert check_rc(path, C_ONLY, LENGTH, WIDTH).capacitance_ratio == pytest.approx(scale, rel=1e-6, abs=0)
    else:
        with pytest.raises(ExtractionError, match="C-only"):
            check_rc(path, C_ONLY, LENGTH, WIDTH)


@pytest.mark.parametrize("scale, passes", [(0.899, False), (0.901, True), (1.099, True), (1.101, False)])
def test_resistance_against_sheet_target(tmp_path, scale, passes):
    path = ladder(tmp_path, resistance_scale=scale)
    if passes:
        assert check_rc(path, C_ONLY, LENGTH, WIDTH).resistance_ratio == pytest.approx(scale, rel=1e-6, abs=0)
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
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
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
    assert result.resistance_drawn == pytest.approx(0.088 * 500, rel=1e-6, abs=0)
    assert result.resistance == pytest.approx(0.088 * 100 / 0.184, rel=1e-6, abs=0)
    assert result.resistance / result.resistance_drawn == pytest.approx(1.087, abs=1e-3)

    figures = result.figures
    assert figures.capacitance == pytest.approx(total, rel=1e-9, abs=0)
    assert figures.failures() == []


def test_resistance_of_an_unknown_layer_or_a_line_too_narrow_fails():
    with pytest.raises(ExtractionError, match="no sheet resistance or width delta"):
        resistance_scale(0.2, "Metal9")
    with pytest.raises(ExtractionError, match="prints at"):
        resistance_scale(0.016)


def test_magic_extraction_with_wrong_length_is_refused(tmp_path, gds_100):
    with pytest.raises(ExtractionError, match="end-to-end resistance"):
        extract(gds_100, tmp_path / "run", 150.0, WIDTH)


# the 10 um comb: C-only figures of tests/cases/comb_c_only.spice and magic's lumped
# resistance of each whole net, 5 x 10 um of finger and 3.48 um of spine at 0.20 um
COMB_C_ONLY = f"{CASES}/comb_c_only.spice"
FINGER, SPACE = 10.0, 0.21
COMB_SUBSTRATE, COMB_COUPLING = 0.90988e-15, 10.8787e-15
COMB_NET_RESISTANCE = 0.088 * (3.48 + 5 * 10.0) / 0.2 * 0.2 / 0.184
# centre lines from the drawing: port A up 8 pitches of spine to the top finger, then 10.1 um out to its tip;
# the tree is 4 spine steps of 2 pitches and 5 fingers of 10.1 um
PATH, TREE = 8 * 0.41 + 10.1, 4 * 0.82 + 5 * 10.1
COMB_TARGET = 0.088 * PATH / 0.184


def comb(tmp_path, net_resistance=COMB_NET_RESISTANCE, substrate=COMB_SUBSTRATE, coupling=COMB_COUPLING):
    return write_comb(tmp_path / "comb.spice", "comb", WIDTH, SPACE, FINGER, net_resistance, COMB_NET_RESISTANCE,
                      Capacitances(substrate, coupling, COMB_SUBSTRATE, substrate + coupling))


@pytest.fixture(scope="module")
def comb_10():
    return make_structure("comb", "Metal2", WIDTH, SPACE, FINGER)


@pytest.fixture(scope="module")
def comb_gds(tmp_path_factory, comb_10):
    return draw_structure(comb_10, tmp_path_factory.mktemp("comb"))


@pytest.fixture(scope="module")
def comb_extraction(tmp_path_factory, comb_10, comb_gds):
    return extract_structure(comb_10, comb_gds.parent, tmp_path_factory.mktemp("comb_extract"))


def test_symmetric_comb_passes(tmp_path):
    figures = check_comb(comb(tmp_path), COMB_C_ONLY, FINGER, WIDTH, SPACE)
    assert figures.first_moment_ratio == pytest.approx(1.0, abs=1e-6)
    assert figures.capacitance == pytest.approx(COMB_SUBSTRATE + COMB_COUPLING, rel=1e-6, abs=0)
    assert figures.coupling_ratio == pytest.approx(1.0, abs=1e-6)
    assert figures.resistance_target == pytest.approx(COMB_TARGET, rel=1e-9, abs=0)
    assert figures.resistance == pytest.approx(COMB_NET_RESISTANCE * PATH / TREE, rel=1e-6, abs=0)
    assert math.isnan(figures.delay_ratio)


def test_one_sided_comb_case_is_refused():
    figures = measure_comb(f"{CASES}/comb_one_sided_10.spice", COMB_C_ONLY, FINGER, WIDTH, SPACE)
    assert figures.first_moment_ratio == pytest.approx(1.0387, abs=1e-4)
    assert figures.capacitance_ratio == pytest.approx(1.0, abs=1e-6)
    with pytest.raises(ExtractionError, match="hand Elmore"):
        check_comb(f"{CASES}/comb_one_sided_10.spice", COMB_C_ONLY, FINGER, WIDTH, SPACE)


@pytest.mark.parametrize("scale, passes", [(0.989, False), (0.991, True), (1.009, True), (1.011, False)])
def test_comb_capacitance_against_c_only(tmp_path, scale, passes):
    path = comb(tmp_path, substrate=COMB_SUBSTRATE * scale, coupling=COMB_COUPLING * scale)
    if passes:
        figures = check_comb(path, COMB_C_ONLY, FINGER, WIDTH, SPACE)
        assert figures.capacitance_ratio == pytest.approx(scale, rel=1e-6, abs=0)
    else:
        with pytest.raises(ExtractionError, match="capacitance .* C-only"):
            check_comb(path, COMB_C_ONLY, FINGER, WIDTH, SPACE)


@pytest.mark.parametrize("scale, passes", [(0.989, False), (0.991, True), (1.009, True), (1.011, False)])
def test_comb_coupling_against_c_only(tmp_path, scale, passes):
    # the total stays, the coupling moves to or from the substrate
    moved = COMB_COUPLING * (1 - scale)
    path = comb(tmp_path, substrate=COMB_SUBSTRATE + moved, coupling=COMB_COUPLING - moved)
    figures = measure_comb(path, COMB_C_ONLY, FINGER, WIDTH, SPACE)
    assert figures.capacitance_ratio == pytest.approx(1.0, abs=1e-6)
    assert figures.coupling_ratio == pytest.approx(scale, rel=1e-6, abs=0)
    if passes:
        check_comb(path, COMB_C_ONLY, FINGER, WIDTH, SPACE)
    else:
        with pytest.raises(ExtractionError, match="coupling"):
            check_comb(path, COMB_C_ONLY, FINGER, WIDTH, SPACE)


@pytest.mark.parametrize("ratio, passes", [(0.899, False), (0.901, True), (1.099, True), (1.101, False)])
def test_comb_resistance_against_hand_count(tmp_path, ratio, passes):
    path = comb(tmp_path, net_resistance=ratio * COMB_TARGET * TREE / PATH)
    if passes:
        figures = check_comb(path, COMB_C_ONLY, FINGER, WIDTH, SPACE)
        assert figures.resistance_ratio == pytest.approx(ratio, rel=1e-6, abs=0)
    else:
        with pytest.raises(ExtractionError, match="end-to-end resistance"):
            check_comb(path, COMB_C_ONLY, FINGER, WIDTH, SPACE)


def comb_figures(first_moment_ratio=1.0, delay=1e-12):
    resistance, capacitance, estimate = 6.36, 11.79e-15, 1.6e-14
    return CombFigures(
        capacitance=capacitance, capacitance_reference=capacitance,
        resistance=resistance, resistance_target=resistance,
        first_moment=estimate * first_moment_ratio, delay=delay,
        coupling=10.9e-15, coupling_reference=10.9e-15, first_moment_estimate=estimate)


@pytest.mark.parametrize("ratio, passes", [(0.9899, False), (0.9901, True), (1.0099, True), (1.0101, False)])
def test_comb_first_moment_limit(ratio, passes):
    assert (not comb_figures(first_moment_ratio=ratio).failures()) == passes


def test_comb_delay_is_reported_not_judged():
    assert comb_figures(delay=1.0).failures() == []


def test_comb_without_far_end_or_reference_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no node 'A_far'"):
        check_comb(C_ONLY, COMB_C_ONLY, FINGER, WIDTH, SPACE)
    with pytest.raises(ExtractionError, match="netlist not found"):
        check_comb(comb(tmp_path), tmp_path / "none.spice", FINGER, WIDTH, SPACE)


def test_truncated_comb_fails(tmp_path):
    path = comb(tmp_path)
    text = path.read_text()
    path.write_text(text[:len(text) // 2].rsplit(" ", 1)[0] + "\n")
    with pytest.raises(ExtractionError, match="NAME NODE NODE VALUE"):
        check_comb(path, COMB_C_ONLY, FINGER, WIDTH, SPACE)


def test_comb_writer_refuses_a_missing_figure(tmp_path):
    with pytest.raises(ExtractionError, match="C of A to B"):
        comb(tmp_path, coupling=0.0)


def test_missing_comb_gds_fails(tmp_path):
    with pytest.raises(ExtractionError, match="GDS not found"):
        extract_comb(tmp_path / "none.gds", tmp_path / "run", FINGER, WIDTH, SPACE)


def test_unknown_kind_is_not_extracted(tmp_path):
    spiral = Structure("sp_m2", "spiral", "Metal2", WIDTH, SPACE, FINGER)
    with pytest.raises(ExtractionError, match="no extraction for kind 'spiral'"):
        extract_structure(spiral, tmp_path, tmp_path)


def test_magic_extraction_of_comb(comb_10, comb_extraction):
    result = comb_extraction
    assert result.rc_netlist.name == f"{comb_10.name}.rc.spice"
    assert f".subckt {comb_10.name} A A_far B sub" in result.rc_netlist.read_text()

    # nine facing finger sides of about 9.8 um carry nearly all of A's capacitance
    assert result.capacitance_coupling > 10 * result.capacitance_substrate
    figures = result.figures
    total = result.capacitance_substrate + result.capacitance_coupling
    assert figures.capacitance == pytest.approx(total, rel=1e-6, abs=0)
    assert figures.failures() == []

    # magic's figure for the whole net is its area over the width squared, shared out along the tree
    assert result.resistance_drawn == pytest.approx(0.088 * (3.48 + 50) / 0.2 * PATH / TREE, rel=1e-4, abs=0)
    assert result.resistance == pytest.approx(result.resistance_drawn * 0.2 / 0.184, rel=1e-9, abs=0)
    assert figures.resistance_target == pytest.approx(COMB_TARGET, rel=1e-9, abs=0)
    assert figures.resistance_ratio == pytest.approx(1 - 1.5 * 0.2 / TREE, abs=1e-4)
    assert result.resistance_neighbour == pytest.approx(result.resistance, rel=1e-9, abs=0)
    assert figures.first_moment_ratio == pytest.approx(1.0, abs=1e-6)


def test_comb_with_neighbour_grounded(tmp_path, comb_extraction):
    network = read_netlist(comb_extraction.rc_netlist)
    grounded = read_netlist(network.write_grounded(tmp_path / "grounded.spice", "B"))
    assert grounded.ports == ["A", "A_far", "B", "sub"]
    assert grounded.net("B") == {"b"}
    assert len(network.net("B")) == 55
    assert grounded.net_capacitance("A") == pytest.approx(network.net_capacitance("A"), rel=1e-9, abs=0)
    assert grounded.elmore_delay("A", "A_far") == pytest.approx(network.elmore_delay("A", "A_far"), rel=1e-9, abs=0)


def test_magic_extraction_of_comb_with_wrong_length_is_refused(tmp_path, comb_gds):
    with pytest.raises(ExtractionError, match="end-to-end resistance"):
        extract_comb(comb_gds, tmp_path / "run", 20.0, WIDTH, SPACE)
