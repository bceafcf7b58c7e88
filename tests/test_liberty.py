from pathlib import Path

import pytest

from fimra import corners, liberty
from fimra.liberty import LibertyError

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "liberty_small.lib"
NS = 1e-9
PF = 1e-12


@pytest.fixture(scope="module")
def kit_typ():
    return liberty.read(liberty.library_path(corners.CORNERS["typ"]), ["sg13g2_inv_1", "sg13g2_inv_4"])


@pytest.fixture(scope="module")
def small():
    return liberty.read(SMALL, ["small_inv"]).cells["small_inv"]


def variant(tmp_path, old, new):
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / SMALL.name
    path.write_text(text.replace(old, new))
    return path


def fails(path, cells, match):
    with pytest.raises(LibertyError, match=match) as error:
        liberty.read(path, cells)
    assert str(path) in str(error.value)


# the kit's typical library, against values read from the file

def test_kit_header(kit_typ):
    header = kit_typ.header
    assert header.name == "sg13g2_stdcell_typ_1p20V_25C"
    assert (header.time_unit, header.capacitance_unit, header.voltage) == (NS, PF, 1.2)
    assert header.input_threshold == header.output_threshold == {"rise": 0.5, "fall": 0.5}
    assert (header.slew_lower, header.slew_upper) == ({"rise": 0.2, "fall": 0.2}, {"rise": 0.8, "fall": 0.8})
    assert header.slew_derate == 1


def test_kit_inv_1(kit_typ):
    cell = kit_typ.cells["sg13g2_inv_1"]
    assert cell.pin("Y").max_capacitance == pytest.approx(0.3 * PF, rel=1e-6, abs=0)
    assert cell.pin("A").capacitance == pytest.approx(0.00286745 * PF, rel=1e-6, abs=0)
    assert cell.pin("A").fall_capacitance_range == pytest.approx((0.00257013 * PF, 0.00324525 * PF), rel=1e-6, abs=0)
    arc = cell.arc("Y", "A")
    assert arc.timing_sense == "negative_unate"
    assert arc.cell_rise.at(0.0186 * NS, 0.001 * PF) == pytest.approx(0.0205647 * NS, rel=1e-6, abs=0)
    assert arc.fall_transition.values[6, 6] == pytest.approx(1.43025 * NS, rel=1e-6, abs=0)


def test_kit_inv_4(kit_typ):
    cell = kit_typ.cells["sg13g2_inv_4"]
    assert [pin.name for pin in cell.input_pins()] == ["A"]
    assert [pin.name for pin in cell.output_pins()] == ["Y"]
    assert cell.pin("Y").max_capacitance == pytest.approx(1.2 * PF, rel=1e-6, abs=0)
    assert cell.pin("A").capacitance == pytest.approx(0.0112211 * PF, rel=1e-6, abs=0)
    assert cell.pin("A").rise_capacitance == pytest.approx(0.0114223 * PF, rel=1e-6, abs=0)
    assert cell.pin("A").rise_capacitance_range == pytest.approx((0.00987459 * PF, 0.0130548 * PF), rel=1e-6, abs=0)


def test_missing_kit_library_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LibertyError, match="the kit has no Liberty for corner typ"):
        liberty.library_path(corners.CORNERS["typ"])


# header of the small case

def test_thresholds_keep_their_edges():
    header = liberty.read(SMALL, []).header
    assert header.input_threshold == {"rise": 0.4, "fall": 0.6}
    assert header.output_threshold == {"rise": 0.45, "fall": 0.55}
    assert header.slew_lower == {"rise": 0.2, "fall": 0.3}
    assert header.slew_upper == {"rise": 0.8, "fall": 0.7}


def test_slew_derate_divides_the_measured_interval():
    header = liberty.read(SMALL, []).header
    assert header.liberty_slew(60e-12, "rise") == pytest.approx(100e-12, rel=1e-6, abs=0)
    assert header.threshold_interval(100e-12, "fall") == pytest.approx(60e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("unit, scale", [("1ns", 1e-9), ("100ps", 1e-10), ("10ps", 1e-11), ("1ps", 1e-12)])
def test_time_units(tmp_path, unit, scale):
    arc = liberty.read(variant(tmp_path, '"1ns"', f'"{unit}"'), ["small_inv"]).cells["small_inv"].arc("Y", "A")
    assert arc.cell_rise.index_1[0] == pytest.approx(0.1 * scale, rel=1e-6, abs=0)
    assert arc.cell_rise.values[2, 2] == pytest.approx(9.0 * scale, rel=1e-6, abs=0)


@pytest.mark.parametrize("unit, scale", [("(1,pf)", 1e-12), ("(1,ff)", 1e-15), ("(1000,ff)", 1e-12)])
def test_capacitance_units(tmp_path, unit, scale):
    cell = liberty.read(variant(tmp_path, "(1,pf)", unit), ["small_inv"]).cells["small_inv"]
    assert cell.pin("A").capacitance == pytest.approx(0.002 * scale, rel=1e-6, abs=0)
    assert cell.arc("Y", "A").cell_rise.index_2[2] == pytest.approx(0.05 * scale, rel=1e-6, abs=0)


@pytest.mark.parametrize("old, new, match", [
    ("slew_upper_threshold_pct_rise : 80;", "", "header has no slew_upper_threshold_pct_rise"),
    ('"1ns"', '"1furlong"', "time_unit"),
    ("(1,pf)", "(1,xf)", "capacitive_load_unit"),
    ("(1,pf)", "(0,pf)", "capacitive_load_unit"),
    ("nom_voltage : 1.2", "nom_voltage : 1.2V", "nom_voltage"),
    ("input_threshold_pct_fall : 60", "input_threshold_pct_fall : 100.5", "input_threshold_pct_fall"),
    ("slew_lower_threshold_pct_rise : 20", "slew_lower_threshold_pct_rise : -0.5", "slew_lower_threshold_pct_rise"),
    ("slew_lower_threshold_pct_fall : 30", "slew_lower_threshold_pct_fall : 70", "slew_lower_threshold_pct_fall"),
    ("slew_derate_from_library : 0.6", "slew_derate_from_library : 0", "slew_derate_from_library"),
])
def test_garbled_header_fails(tmp_path, old, new, match):
    fails(variant(tmp_path, old, new), [], match)


# structure and cells

def test_pin_values_are_not_invented(small):
    assert small.pin("A").fall_capacitance_range is None
    assert small.pin("A").max_capacitance is None
    assert small.pin("Y").capacitance is None


def test_template_index_when_the_table_has_none(small):
    table = small.arc("Y", "A").cell_fall
    assert table.index_1 == pytest.approx([0.05 * NS, 0.5 * NS, 1 * NS], rel=1e-6, abs=0)
    assert table.index_2 == pytest.approx([0.001 * PF, 0.1 * PF, 0.2 * PF], rel=1e-6, abs=0)


def test_missing_pin_and_arc_fail(small):
    with pytest.raises(LibertyError, match="no pin B"):
        small.pin("B")
    with pytest.raises(LibertyError, match="no arc"):
        small.arc("Y", "B")


@pytest.mark.parametrize("old, new, match", [
    ("variable_1 : input_net_transition", "variable_1 : total_output_net_capacitance", "delay_3x3"),
    ('"!A"', '"!A', "unterminated string"),
    ("on purpose */", "on purpose", "unterminated comment"),
    ("max_capacitance : 0.05;", "max_capacitance : 0.05", "max_capacitance is not ended"),
])
def test_garbled_cell_fails(tmp_path, old, new, match):
    fails(variant(tmp_path, old, new), ["small_inv"], match)


def test_absent_cell_fails():
    fails(SMALL, ["small_inv", "nokit_inv"], "no cell nokit_inv")


def test_truncated_file_fails():
    fails(CASES / "liberty_truncated.lib", [], "unbalanced braces")


def test_table_shape_must_match_indices():
    fails(CASES / "liberty_bad_shape.lib", ["small_inv"], "3 rows of 2, but index_1 has 3 and index_2 3")


# interpolation on cell_rise: slews 0.1, 0.2, 0.4 ns, loads 0.01, 0.02, 0.05 pF

def test_interpolation_on_a_grid_point(small):
    table = small.arc("Y", "A").cell_rise
    assert table.at(table.index_1[1], table.index_2[1]) == pytest.approx(3.0 * NS, rel=1e-6, abs=0)
    assert table.at(table.index_1[2], table.index_2[2]) == pytest.approx(9.0 * NS, rel=1e-6, abs=0)


def test_interpolation_off_the_grid(small):
    u, v = (0.125 - 0.1) / 0.1, (0.018 - 0.01) / 0.01
    hand = (1 - u) * (1 - v) * 1.0 + (1 - u) * v * 2.0 + u * (1 - v) * 1.5 + u * v * 3.0
    assert small.arc("Y", "A").cell_rise.at(0.125 * NS, 0.018 * PF) == pytest.approx(hand * NS, rel=1e-6, abs=0)


def test_interpolation_in_the_last_interval(small):
    u, v = (0.35 - 0.2) / 0.2, (0.041 - 0.02) / 0.03
    hand = (1 - u) * (1 - v) * 3.0 + (1 - u) * v * 6.5 + u * (1 - v) * 5.5 + u * v * 9.0
    assert small.arc("Y", "A").cell_rise.at(0.35 * NS, 0.041 * PF) == pytest.approx(hand * NS, rel=1e-6, abs=0)


@pytest.mark.parametrize("slew, load, match", [
    (0.0999, 0.02, "input slew"), (0.4001, 0.02, "input slew"), (0.2, 0.0099, "load"), (0.2, 0.0501, "load"),
])
def test_no_extrapolation(small, slew, load, match):
    with pytest.raises(LibertyError, match=match):
        small.arc("Y", "A").cell_rise.at(slew * NS, load * PF)
