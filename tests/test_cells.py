from pathlib import Path

import pytest

from fimra import cells, corners, spice
from fimra.chain import COMPARED_STAGES, Timing
from fimra.extract import ExtractionError

CASES = Path(__file__).parent / "cases"
REFERENCE = CASES / "cell_reference.spice"
EXTRACTED = CASES / "cell_extracted.spice"
FF = 1e-15
PS = 1e-12
UM = 1e-6


def near(expected, rel=1e-9):
    # pytest.approx keeps its 1e-12 absolute tolerance beside rel, which passes any two values in F
    return pytest.approx(expected, rel=rel, abs=0)


def made(tmp_path, old, new, count=1):
    text = EXTRACTED.read_text()
    assert text.count(old) >= count
    path = tmp_path / "extracted.spice"
    path.write_text(text.replace(old, new, count))
    return path


def failures(path):
    return cells.cell_failures(cells.read_cell(path, "made_inv"), cells.read_cell(REFERENCE, "made_inv"))


# the kit's cells

@pytest.fixture(scope="module")
def inv_4(tmp_path_factory):
    return cells.extract_cell("sg13g2_inv_4", tmp_path_factory.mktemp("cells"))


def test_inv_4_is_four_one_finger_devices_a_type(inv_4):
    # the kit's netlist: one four-finger device a type, 4.48 um and 2.96 um wide, 130 nm long
    kit = {device.model: device for device in inv_4.reference.devices}
    assert len(inv_4.reference.devices) == 2
    assert (kit["sg13_lv_pmos"].fingers, kit["sg13_lv_nmos"].fingers) == (4, 4)
    assert kit["sg13_lv_pmos"].width == near(4.48 * UM)
    assert kit["sg13_lv_nmos"].width == near(2.96 * UM)

    assert len(inv_4.netlist.devices) == 8
    for model, width in (("sg13_lv_pmos", 4.48 * UM), ("sg13_lv_nmos", 2.96 * UM)):
        mine = [device for device in inv_4.netlist.devices if device.model == model]
        assert [device.fingers for device in mine] == [1, 1, 1, 1]
        assert sum(device.width for device in mine) == near(width, 1e-6)
        assert all(device.length == near(0.13 * UM, 1e-6) for device in mine)
        assert all(device.gate == "a" for device in mine)


def test_inv_4_is_written_in_the_kit_order(inv_4):
    for path in (inv_4.path, inv_4.bare):
        assert ".subckt sg13g2_inv_4 Y A VDD VSS" in path.read_text().splitlines()
    assert cells.read_cell(inv_4.path, "sg13g2_inv_4").devices == inv_4.netlist.devices
    bare = cells.read_cell(inv_4.bare, "sg13g2_inv_4")
    assert inv_4.netlist.capacitors_on("A") and not bare.capacitors_on("A")
    assert len(bare.capacitors) + len(inv_4.netlist.capacitors_on("A")) == len(inv_4.netlist.capacitors)


def test_missing_gds_cell_fails(tmp_path):
    with pytest.raises(ExtractionError, match="has no cell nokit"):
        cells.extract_cell("nokit", tmp_path)


def test_missing_magic_fails(tmp_path):
    with pytest.raises(ExtractionError, match="cannot run"):
        cells.run_magic("sg13g2_inv_1", tmp_path, magic=str(tmp_path / "magic"))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(ExtractionError, match="GDS not found"):
        cells.run_magic("sg13g2_inv_1", tmp_path, gds=tmp_path / "nokit.gds")


# the device check

def test_made_up_extraction_passes():
    assert failures(EXTRACTED) == []


def test_missing_device_fails(tmp_path):
    path = made(tmp_path, "X1 VSS A Y VSS", "* X1 VSS A Y VSS")
    assert failures(path) == ["sg13_lv_nmos with gate a, drain and source vss and y, bulk vss: 1 fingers against "
                              "the kit's 2", "sg13_lv_nmos with gate a, drain and source vss and y, bulk vss: total "
                              "width 0.7400 um against the kit's 1.4800 um"]


def test_missing_device_type_fails(tmp_path):
    text = "\n".join(line for line in EXTRACTED.read_text().splitlines() if "sg13_lv_nmos" not in line)
    path = tmp_path / "extracted.spice"
    path.write_text(text + "\n")
    assert failures(path) == ["no sg13_lv_nmos with gate a, drain and source vss and y, bulk vss, where the kit's "
                              "netlist has 2 fingers"]


def test_empty_extraction_fails(tmp_path):
    text = "\n".join(line for line in EXTRACTED.read_text().splitlines() if not line.startswith(("X", "+")))
    path = tmp_path / "extracted.spice"
    path.write_text(text + "\n")
    [found] = failures(path)
    assert "holds no devices, so the extraction is empty" in found


@pytest.mark.parametrize("width, passes", [("0.74005u", True), ("0.73995u", True),
                                           ("0.7403u", False), ("0.7397u", False)])
def test_width_just_past_the_limit(tmp_path, width, passes):
    # the limit is 1e-4 of the kit's 1.48 um total, so 0.148 nm
    path = made(tmp_path, "w=0.74u l=0.13u", f"w={width} l=0.13u")
    assert (failures(path) == []) == passes


@pytest.mark.parametrize("length, passes", [("0.130012u", True), ("0.130014u", False), ("0.26u", False)])
def test_length_just_past_the_limit(tmp_path, length, passes):
    path = made(tmp_path, "w=1.12u l=0.13u", f"w=1.12u l={length}")
    found = failures(path)
    assert (found == []) == passes
    if not passes:
        assert "X2 is" in found[0] and "long" in found[0]


def test_device_on_another_node_fails(tmp_path):
    path = made(tmp_path, "X2 Y A VDD VDD", "X2 Y A VDD VSS")
    assert any("bulk vss" in line and "not in the kit's netlist" in line for line in failures(path))


def test_ports_and_input_capacitance_are_checked(tmp_path):
    assert failures(made(tmp_path, ".subckt made_inv A VDD Y VSS", ".subckt made_inv A VDD Z VSS")) == [
        "ports A VDD Z VSS against the kit's Y A VDD VSS"]
    text = "\n".join(line for line in EXTRACTED.read_text().splitlines()
                     if not (line.startswith("C") and " A " in f" {line} "))
    path = tmp_path / "no_input.spice"
    path.write_text(text + "\n")
    assert failures(path) == ["no parasitic capacitance on A"]


@pytest.mark.parametrize("old, new, message", [
    ("C2 A VSS 0.2f", "C2 A VSS 0..2f", "not a number"),
    ("C2 A VSS 0.2f", "C2 A VSS", "NAME NODE NODE VALUE"),
    ("C2 A VSS 0.2f", "R2 A VSS 10", "unknown element"),
    ("w=0.74u l=0.13u", "w=0.74u", "has no l"),
    ("w=0.74u l=0.13u", "w=0u l=0.13u", "not positive"),
    ("sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p", "nokit_nmos ad=0.1406p pd=1.12u as=0.2516p", "MODEL one of"),
    (".ends", "", "has no .ends"),
    (".subckt made_inv", ".subckt made_nokit", "no .subckt made_inv"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(ExtractionError, match=message):
        cells.read_cell(made(tmp_path, old, new), "made_inv")


def test_second_definition_fails(tmp_path):
    path = tmp_path / "twice.spice"
    path.write_text(EXTRACTED.read_text() * 2)
    with pytest.raises(ExtractionError, match="a second .subckt"):
        cells.read_cell(path, "made_inv")


# input charge

def test_coupling_charge_by_hand():
    # Y swings against A, so C0 counts twice: 2 * 0.5 + 0.3 + 0.2 fF; C3 is not on A
    cell = cells.read_cell(EXTRACTED, "made_inv")
    assert cells.coupling_charge(cell) == near(1.5 * FF)
    assert sum(capacitor.value for capacitor in cell.capacitors_on("A")) == near(1.0 * FF)


def test_unknown_swing_fails(tmp_path):
    cell = cells.read_cell(made(tmp_path, "C1 VDD A", "C1 net7 A"), "made_inv")
    with pytest.raises(ExtractionError, match="net7, whose swing is not known"):
        cells.coupling_charge(cell)


def test_traced_share_by_hand():
    # 12 fF for the kit, 16 fF extracted, 14.5 fF without the capacitors on A: 1.5 of 4 fF traced
    charge = cells.InputCharge("made_inv", "rise", 12 * FF, 16 * FF, 14.5 * FF, 1.4 * FF)
    assert charge.difference == near(4 * FF)
    assert charge.traced == near(1.5 * FF)
    assert charge.share == near(0.375)
    assert charge.hand_share == near(0.35)


def test_no_difference_gives_no_share():
    with pytest.raises(ExtractionError, match="gives no share"):
        cells.InputCharge("made_inv", "rise", 12 * FF, 12 * FF, 11 * FF, 1 * FF).share


def test_charge_of_capacitors_by_hand(tmp_path):
    # 5 fF to VSS and 1 fF to Y, which 1 ohm holds at ground: 6 fF over either swing
    condition = corners.condition(tmp_path / "headers", "typ")
    job = cells.ChargeJob("made_caps", (CASES / "cell_capacitors.spice").resolve(), condition.header, condition.vdd)
    [found] = spice.run_pool(cells.charge_run, [job], workers=1, runs=tmp_path / "runs")
    assert found == {"rise": near(6 * FF, 1e-4), "fall": near(6 * FF, 1e-4)}


def test_traced_charge_against_the_capacitors(tmp_path, inv_4):
    # the rerun without the capacitors on A against their sum weighted by the swing across each
    condition = corners.condition(tmp_path / "headers", "typ")
    jobs = [cells.ChargeJob(inv_4.name, path, condition.header, condition.vdd) for path in (inv_4.path, inv_4.bare)]
    extracted, bare = spice.run_pool(cells.charge_run, jobs, workers=2, runs=tmp_path / "runs")
    hand = cells.coupling_charge(inv_4.netlist)
    for edge in ("rise", "fall"):
        assert extracted[edge] - bare[edge] == near(hand, 1e-3)


# chain delay

def timings(scale=1.0, variant="full"):
    # every stage and edge differs, so a swapped edge or a missed stage shows
    found = {}
    for index in COMPARED_STAGES:
        for edge, base in (("rise", 100), ("fall", 200)):
            found[variant, index, edge] = Timing(scale * (base + index) * PS, 0.0, 0.0, 0.0, 0.0)
    return found


def test_chain_delays_by_hand():
    # a rising first input makes stages 1, 3 and 5 fall and stages 2 and 4 rise
    assert cells.chain_delays(timings()) == {"rise": near((201 + 102 + 203 + 104 + 205) * PS),
                                             "fall": near((101 + 202 + 103 + 204 + 105) * PS)}


def test_chain_delays_need_every_stage():
    found = timings()
    del found["full", COMPARED_STAGES[-1], "fall"]
    with pytest.raises(ExtractionError, match="no fall at the output of stage"):
        cells.chain_delays(found)
    with pytest.raises(ExtractionError, match="no fall"):
        cells.chain_delays(timings(variant="transfer"))


def test_chain_difference_in_both_orders():
    slow, fast = timings(1.2), timings()
    slower = cells.chain_differences("made_inv", "pl_x", fast, slow)
    faster = cells.chain_differences("made_inv", "pl_x", slow, fast)
    assert [difference.error_pct for difference in slower] == [near(20.0), near(20.0)]
    assert [difference.error_pct for difference in faster] == [near(100 * (1 / 1.2 - 1))] * 2
