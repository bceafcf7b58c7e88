import dataclasses

import pytest

from fimra import chain, corners, factors, liberty
from fimra.chain import COMPARED_STAGES, STAGES, VARIANTS, StageComparison, StageModel, Timing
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
    return StageComparison(CELL, "rise", length, 1, "stage_model", "stage delay", value, 100 * PS)


def test_worst_in_both_orders():
    small, large = row(107 * PS), row(90 * PS)
    for order in ([small, large], [large, small]):
        assert chain.worst_of_each(order, lambda comparison: comparison.figure) == {"stage_model": large}
        assert chain.misses(order) == {("stage_model", CELL, 500.0): large}


def test_misses_just_past_the_bound():
    # the bound is 5% of 100 ps
    over = row((100 + 5 * (1 + 1e-6)) * PS)
    under = row((100 - 5 * (1 - 1e-6)) * PS, length=1000.0)
    assert over.bound_ratio > 1 > under.bound_ratio
    assert chain.misses([over, under]) == {("stage_model", CELL, 500.0): over}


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
    assert list(found) == [("stage_model", CELL, 500.0)]


# pending list

def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


ROWS = "\n".join([
    "fimra-miss:stage/sg13g2_inv_4/2000                  stage delay 6% slow",
    "fimra-todo:ring                                     the ring is not built",
    "fimra-miss:playback/transfer_pi/sg13g2_inv_1/500    stage delay 7% fast",
    "fimra-miss:d2m/pl_x                                 far end 6% late",
    "",
])


def test_listed_misses(tmp_path):
    assert chain.listed_misses(pending(tmp_path, ROWS)) == {
        ("stage_model", "sg13g2_inv_4", 2000.0), ("transfer_pi", "sg13g2_inv_1", 500.0)}


def test_wire_model_list_skips_chain_rows(tmp_path):
    assert factors.listed_misses(pending(tmp_path, ROWS)) == {("d2m", "pl_x")}


@pytest.mark.parametrize("line", [
    "fimra-miss:stage/sg13g2_inv_2/100  a cell that drives no chain",
    "fimra-miss:stage/sg13g2_inv_1/2000  a length the cell does not drive",
    "fimra-miss:playback/d2m/sg13g2_inv_1/100  not a pi",
    "fimra-miss:stage/sg13g2_inv_1/100",
    "fimra-miss:stage/sg13g2_inv_1/1oo  a garbled length",
    "fimra-miss:stage/sg13g2_inv_1  no length",
])
def test_listed_misses_refuses_a_malformed_row(tmp_path, line):
    path = pending(tmp_path, f"fimra-todo:ring  the ring is not built\n{line}\n")
    with pytest.raises(StageError, match=":2:"):
        chain.listed_misses(path)


def test_listed_misses_refuses_a_missing_file(tmp_path):
    with pytest.raises(StageError, match="no pending list"):
        chain.listed_misses(tmp_path / "pending")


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
