import dataclasses

import pytest

from fimra import chain, corners, factors, liberty, stage
from fimra.chain import COMPARED_STAGES, STAGES, VARIANTS, StageComparison, StageModel, Timing
from fimra.layout import make_structure
from fimra.stage import DriverRun, LoadPoint, StageError

PS = 1e-12
NS = 1e-9
PF = 1e-12
CELL = "sg13g2_inv_1"


def near(expected, rel=1e-9):
    # pytest.approx keeps its 1e-12 absolute tolerance beside rel, which passes any two values in F
    return pytest.approx(expected, rel=rel, abs=0)


@pytest.fixture(scope="module")
def inv_1():
    return liberty.read(liberty.library_path(corners.CORNERS["typ"]), [CELL]).cells[CELL]


# judging

def row(value, length=500.0):
    return StageComparison(CELL, "rise", length, f"pl_{length:g}", 1, "stage_model", "stage delay", value, 100 * PS)


def test_worst_in_both_orders():
    small, large = row(107 * PS), row(90 * PS)
    for order in ([small, large], [large, small]):
        assert chain.worst_of_each(order, lambda comparison: comparison.figure) == {"stage_model": large}
        assert chain.misses(order) == {("stage_model", CELL, "pl_500"): large}


def test_misses_just_past_the_bound():
    # the bound is 5% of 100 ps
    over = row((100 + 5 * (1 + 1e-6)) * PS)
    under = row((100 - 5 * (1 - 1e-6)) * PS, length=1000.0)
    assert over.bound_ratio > 1 > under.bound_ratio
    assert chain.misses([over, under]) == {("stage_model", CELL, "pl_500"): over}


def model(delay, d2m=100 * PS):
    return StageModel(CELL, "rise", 500.0, "pl_x", 200.0, 80e-15, 3e-15, None, delay, d2m)


def timings(driving_delay=100 * PS):
    # the fall edge reads far off, so a swapped edge shows as a miss
    found = {}
    for variant in VARIANTS:
        for index in COMPARED_STAGES:
            delay = driving_delay if variant == "driving" else 100 * PS
            found[variant, index, "rise"] = Timing(delay, 40 * PS, 50 * PS, 30 * PS, 45 * PS)
            found[variant, index, "fall"] = Timing(300 * PS, 90 * PS, 120 * PS, 80 * PS, 110 * PS)
    return found


def test_compare_rows():
    rows = chain.compare(model(100 * PS), timings())
    assert len(rows) == 6 * len(COMPARED_STAGES)
    unjudged = {(comparison.figure, comparison.quantity) for comparison in rows if not comparison.judged}
    assert unjudged == {("d2m", "stage delay"), ("driving_pi", "stage delay")}
    assert chain.misses(rows) == {}


def test_unjudged_figures_never_miss():
    rows = chain.compare(model(100 * PS, d2m=300 * PS), timings(driving_delay=200 * PS))
    assert chain.misses(rows) == {}
    assert chain.worst_of_each(rows, lambda comparison: comparison.figure).keys() == {
        "stage_model", "transfer_pi", "driving_pi"}


def test_judged_figure_misses():
    found = chain.misses(chain.compare(model(106 * PS), timings()))
    assert list(found) == [("stage_model", CELL, "pl_x")]


# pending list

def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


ROWS = "\n".join([
    "fimra-miss:stage/sg13g2_inv_4/pl_2000/typ                  stage delay 6% slow",
    "fimra-todo:ring                                            the ring is not built",
    "fimra-miss:playback/transfer_pi/sg13g2_inv_1/pl_500/typ    stage delay 7% fast",
    "fimra-miss:playback/driving_pi/sg13g2_inv_1/pl_100/slow    slew 9% fast",
    "fimra-miss:d2m/pl_x/typ                                    far end 6% late",
    "",
])
DRIVEN = {("sg13g2_inv_1", "pl_100"), ("sg13g2_inv_1", "pl_500"), ("sg13g2_inv_4", "pl_2000")}


def test_listed_misses(tmp_path):
    assert chain.listed_misses(pending(tmp_path, ROWS), DRIVEN, "typ") == {
        ("stage_model", "sg13g2_inv_4", "pl_2000"), ("transfer_pi", "sg13g2_inv_1", "pl_500")}


def test_listed_misses_of_each_corner(tmp_path):
    path = pending(tmp_path, ROWS)
    assert chain.listed_misses(path, DRIVEN, "slow") == {("driving_pi", "sg13g2_inv_1", "pl_100")}
    assert chain.listed_misses(path, DRIVEN, "fast") == set()


def test_wire_model_list_skips_chain_rows(tmp_path):
    assert factors.listed_misses(pending(tmp_path, ROWS)) == {("d2m", "pl_x")}


@pytest.mark.parametrize("line", [
    "fimra-miss:stage/sg13g2_inv_2/pl_100/typ  a cell that drives no chain",
    "fimra-miss:stage/sg13g2_inv_1/pl_2000/typ  a wire the cell does not drive",
    "fimra-miss:playback/d2m/sg13g2_inv_1/pl_100/typ  not a pi",
    "fimra-miss:stage/sg13g2_inv_1/pl_100/typ",
    "fimra-miss:stage/sg13g2_inv_1/100/typ  a length in place of the wire",
    "fimra-miss:stage/sg13g2_inv_1/typ  no wire",
    "fimra-miss:stage/sg13g2_inv_1/pl_100  no corner",
    "fimra-miss:stage/sg13g2_inv_1/pl_100/nokit  a corner of no table",
    "fimra-miss:playback/transfer_pi/sg13g2_inv_1/pl_100  no corner",
])
def test_listed_misses_refuses_a_malformed_row(tmp_path, line):
    path = pending(tmp_path, f"fimra-todo:ring  the ring is not built\n{line}\n")
    with pytest.raises(StageError, match=":2:"):
        chain.listed_misses(path, DRIVEN, "typ")


def test_listed_misses_refuses_a_missing_file(tmp_path):
    with pytest.raises(StageError, match="no pending list"):
        chain.listed_misses(tmp_path / "pending", DRIVEN, "typ")


# deck

def instances(lines, prefix):
    return [line.split() for line in lines if line.startswith(prefix)]


@pytest.mark.parametrize("variant", VARIANTS)
def test_stage_lines(variant):
    wires = {name: f"pl_x_{name}" for name in VARIANTS}
    lines = chain.stage_lines(CELL, wires, 2.5e-14).splitlines()
    [source] = instances(lines, f"x{variant}_source")
    [source_load] = instances(lines, f"c{variant}_source")
    cells = instances(lines, f"x{variant}_cell")
    wired = instances(lines, f"x{variant}_wire")
    assert len(cells) == len(wired) == STAGES
    assert all(cell[-1] == CELL for cell in [source, *cells])
    assert all(wire[-1] == wires[variant] for wire in wired)

    # cell pins Y A VDD VSS, wire ports A A_far B substrate
    assert source[1:5] == [cells[0][2], "in", "vdd", "0"]
    assert source_load[1:3] == [cells[0][2], "0"] and float(source_load[3]) == 2.5e-14
    for index, (cell, wire) in enumerate(zip(cells, wired)):
        assert (cell[1], cell[3:5]) == (f"{variant}_out{index}", ["vdd", "0"])
        assert wire[1:5] == [cell[1], f"{variant}_in{index + 1}", "0", "0"]
        if index + 1 < STAGES:
            assert cells[index + 1][2] == wire[2]


def test_first_edge_alternates():
    # the source cell inverts the input pulse, so the shaping stage's output rises first
    assert [chain.first_edge(index) for index in range(STAGES)] == ["rise", "fall"] * (STAGES // 2)


# cell check against the kit's table

def test_check_load_is_the_second_table_load(inv_1):
    assert chain.check_load(inv_1) == near(0.0234 * PF, rel=1e-12)


def test_cell_check_on_a_grid_point(inv_1):
    # cell_rise and cell_fall of sg13g2_inv_1 at input slew 0.0966 ns and load 0.0234 pF
    load, slew = 0.0234 * PF, 0.0966 * NS
    check = {"rise": LoadPoint(load, 0.127379 * NS, 0.0, slew), "fall": LoadPoint(load, 0.11785 * NS, 0.0, slew)}
    checks = chain.cell_checks(inv_1, DriverRun(CELL, {}, {}, check, {}, {}, {}))
    assert [(found.edge, found.table) for found in checks] == [
        ("rise", near(0.127379 * NS)), ("fall", near(0.11785 * NS))]
    assert [found.error_pct for found in checks] == [pytest.approx(0.0, abs=1e-9)] * 2


def test_check_load_refuses_different_grids(inv_1):
    arc = inv_1.arc("Y", "A")
    fall = liberty.Table(arc.cell_fall.index_1, arc.cell_fall.index_2 * 1.01, arc.cell_fall.values)
    other = dataclasses.replace(inv_1, arcs=[dataclasses.replace(arc, cell_fall=fall)])
    with pytest.raises(StageError, match="different loads"):
        chain.check_load(other)


# driven wires

@pytest.fixture(scope="module")
def drivers():
    return liberty.read(liberty.library_path(corners.CORNERS["typ"]), ["sg13g2_inv_1", "sg13g2_inv_4", "sg13g2_buf_1"])


def lines(*lengths):
    return [make_structure("parallel_lines", "Metal2", 0.2, 0.21, length) for length in lengths]


def test_receiving_capacitance_is_the_largest_of_the_pin(inv_1):
    pin = inv_1.pin("A")
    for rise, fall in ((3e-15, 2e-15), (2e-15, 3e-15)):
        found = dataclasses.replace(inv_1, pins={**inv_1.pins, "A": dataclasses.replace(
            pin, capacitance=1e-15, rise_capacitance=rise, fall_capacitance=fall)})
        assert chain.receiving_capacitance(found) == 3e-15


def test_pin_without_capacitance_is_refused(inv_1):
    pin = dataclasses.replace(inv_1.pin("A"), capacitance=None, rise_capacitance=None, fall_capacitance=None)
    with pytest.raises(StageError, match="no capacitance"):
        chain.receiving_capacitance(dataclasses.replace(inv_1, pins={**inv_1.pins, "A": pin}))


def test_drive_just_inside_and_just_past_max_capacitance(drivers):
    cell = drivers.cells[CELL]
    limit, receiving = chain.pins(cell)[1].max_capacitance, chain.receiving_capacitance(cell)
    inside, past = lines(100, 200)
    wires = {inside.name: (limit - receiving) * (1 - 1e-6), past.name: (limit - receiving) * (1 + 1e-6)}
    found = chain.drives(drivers, [CELL], [inside, past], lambda structure: wires[structure.name])
    assert [(drive.structure, drive.driven) for drive in found] == [(inside.name, True), (past.name, False)]
    [note] = chain.drive_notes(found, [CELL], "from the hand estimate")
    assert past.name in note and inside.name not in note and "max_capacitance of 300 fF" in note


def test_drive_just_over_and_just_under_the_least_load(drivers):
    over, under = lines(100, 200)
    wires = {over.name: stage.LEAST_LOAD * (1 + 1e-6), under.name: stage.LEAST_LOAD * (1 - 1e-6)}
    found = chain.drives(drivers, [CELL], [over, under], lambda structure: wires[structure.name])
    assert [(drive.structure, drive.driven) for drive in found] == [(over.name, True), (under.name, False)]
    [note] = chain.drive_notes(found, [CELL], "from the hand estimate")
    assert under.name in note and over.name not in note and "least lumped load of the driver runs, 10 fF" in note


def test_each_cell_drives_what_its_loads_allow(drivers):
    # C' of about 0.19 fF/um, near the hand estimate: 50 um is under the 10 fF least load, and 2000 um passes the
    # 300 fF of sg13g2_inv_1 and not the 1200 fF of sg13g2_inv_4
    structures = lines(50, 100, 2000) + [make_structure("comb", "Metal2", 0.2, 0.21, 100)]
    found = chain.drives(drivers, ["sg13g2_inv_1", "sg13g2_inv_4"], structures,
                         lambda structure: 0.19e-15 * structure.length)
    driven = [(drive.cell, drive.length) for drive in found if drive.driven]
    assert driven == [("sg13g2_inv_1", 100), ("sg13g2_inv_4", 100), ("sg13g2_inv_4", 2000)]


def test_cell_without_a_wire_is_noted(drivers):
    found = chain.drives(drivers, ["sg13g2_inv_1", "sg13g2_inv_4"], lines(2000),
                         lambda structure: 0.19e-15 * structure.length)
    notes = chain.drive_notes(found, ["sg13g2_inv_1", "sg13g2_inv_4"], "from the hand estimate")
    assert len(notes) == 2 and all(note.startswith("sg13g2_inv_1") for note in notes)
    assert "drives no parallel lines" in notes[1]


def test_list_without_parallel_lines_drives_nothing(drivers):
    comb = make_structure("comb", "Metal2", 0.2, 0.21, 50)
    assert chain.drives(drivers, [CELL], [comb], lambda structure: 1e-15) == []
    assert chain.drive_notes([], [CELL], "from the hand estimate") == [
        f"{CELL} drives no parallel lines of the list, so it has no chain"]


def test_output_without_max_capacitance_is_refused(drivers):
    cell = drivers.cells[CELL]
    pin = dataclasses.replace(cell.pin("Y"), max_capacitance=None)
    other = dataclasses.replace(drivers, cells={CELL: dataclasses.replace(cell, pins={**cell.pins, "Y": pin})})
    with pytest.raises(StageError, match="no max_capacitance"):
        chain.drives(other, [CELL], lines(100), lambda structure: 1e-15)


def test_buffer_is_not_an_inverter(drivers):
    chain.check_inverter(drivers.cells["sg13g2_inv_4"])
    with pytest.raises(StageError, match="sg13g2_buf_1 is not an inverter"):
        chain.check_inverter(drivers.cells["sg13g2_buf_1"])


@pytest.mark.parametrize("value, reference", [(1e-10, 0.0), (float("nan"), 1e-10), (1e-10, float("inf"))])
def test_judged_row_without_a_finite_error_raises(value, reference):
    with pytest.raises(StageError, match="no finite error"):
        StageComparison(CELL, "rise", 500.0, "pl_500", 1, "stage_model", "stage delay", value, reference)
    unjudged = StageComparison(CELL, "rise", 500.0, "pl_500", 1, "d2m", "stage delay", value, reference, False)
    assert not unjudged.judged


def test_extracted_load_just_past_each_end_is_kept_off():
    # C_L of the lightest load differs by edge, so each end is set by the other edge
    planned = [chain.Drive(CELL, name, 100.0, 1e-14, 1.3e-14, 1e-14, 3e-13) for name in ("low", "inside", "high")]
    loads = {(CELL, "rise"): ((1e-14, 1.8e-15), (3e-14, 1.7e-15)), (CELL, "fall"): ((3e-14, 1.4e-15), (1e-14, 1.5e-15))}
    wires = {"low": (1e-14 - 1.5e-15) * (1 - 1e-6), "inside": 1e-13, "high": (3e-13 - 1.8e-15) * (1 + 1e-6)}
    found = chain.with_extraction(planned, wires, loads)
    assert [(drive.structure, drive.under, drive.over) for drive in found] == [
        ("low", True, False), ("inside", False, False), ("high", False, True)]
    assert found[1].light == pytest.approx(1.015e-13, rel=1e-12) and found[1].heavy == pytest.approx(1.018e-13)
