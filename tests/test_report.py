import dataclasses

import pytest

from fimra import cbcm, fit, plots, tables, window
from fimra.layout import make_structure
from fimra.reports import sweeps as sweep_report


def result(structure, c, c_ideal, c_ref, c_middle=None):
    """A three-point sweep whose slope reads c, with the middle point reading c_middle."""
    frequencies = (1e6, 2e6, 4e6)
    currents = [c * 1.2 * f * 1e-15 for f in frequencies]
    if c_middle is not None:
        currents[1] = c_middle * 1.2 * 2e6 * 1e-15
    points = tuple(cbcm.CbcmPoint(f, 1.2, i, 0.0, i, i / (1.2 * f) * 1e15, 0.45, 0.0, 1e-3)
                   for f, i in zip(frequencies, currents))
    plan = window.Plan(structure.name, frequencies, 1e-9, 1e4, 50.0, c * 1e-15)
    fitted = fit.fit_frequency(frequencies, currents, 1.2)
    return cbcm.SweepResult(structure.name, structure.kind, structure.length, plan, points, fitted, c_ref, 0.45,
                            c_ref, c_ideal)


def test_length_fit_for_each_cross_section():
    lines = [make_structure("parallel_lines", "Metal2", 0.2, 0.21, length) for length in (50, 100, 2000)]
    lone = make_structure("parallel_lines", "Metal2", 0.22, 0.19, 100)
    # the ideal switches lie on 0.268 L + 0.015, and the MOS switches add 0.05 + 0.0001 L
    results = [result(s, 0.268 * s.length + 0.065 + 0.0001 * s.length, 0.268 * s.length + 0.015,
                      0.268 * s.length + 0.015) for s in lines]
    results.append(result(lone, 30.0, 29.9, 29.9))
    fits, left = sweep_report.length_fits(lines + [lone], results)

    by_source = {row[4]: row[5] for row in fits}
    assert {row[:4] for row in fits} == {("parallel_lines", "Metal2", 0.2, 0.21)}
    assert by_source["cbcm"].slope == pytest.approx(0.2681)
    assert by_source["cbcm"].intercept == pytest.approx(0.065)
    assert by_source["cbcm dividing, middle point"].slope == pytest.approx(0.2681)
    assert by_source["ideal switches"].intercept == pytest.approx(0.015)
    assert by_source["charge reference"].slope == pytest.approx(0.268)
    assert left == [(("parallel_lines", "Metal2", 0.22, 0.19), 1)]


def test_table_formats_each_column():
    line = make_structure("parallel_lines", "Metal2", 0.2, 0.21, 100)
    text = tables.table(sweep_report.CBCM_COLUMNS, [(result(line, 26.9, 26.8, 26.8, c_middle=27.0),)])
    header, rule, row = text.splitlines()
    assert header.startswith("| structure | length_um | c_ff |")
    assert rule.count("---") == len(sweep_report.CBCM_COLUMNS)
    values = dict(zip([name for name, _, _ in sweep_report.CBCM_COLUMNS], row.strip("| ").split(" | ")))
    assert values["c_middle_ff"] == "27.0000"
    assert values["c_ideal_ff"] == "26.8000"
    assert values["switch_charge_ff"] == "0.2000"
    assert values["middle_hz"] == "2e+06"


def test_csv_rows_end_in_a_line_feed(tmp_path):
    columns = [("name", "{}", lambda row: row[0]), ("value", "{:g}", lambda row: row[1])]
    tables.write_csv(tmp_path / "rows.csv", columns, [(("plain", 1.5),), (("with, comma", 2.0),)])
    assert (tmp_path / "rows.csv").read_bytes() == b'name,value\nplain,1.5\n"with, comma",2\n'


def test_sweep_rows_pair_each_point_with_its_fit_residual():
    line = make_structure("parallel_lines", "Metal2", 0.2, 0.21, 100)
    sweep = result(line, 26.9, 26.8, 26.8, c_middle=27.0)
    rows = sweep_report.sweep_rows([sweep])
    assert [point.frequency for _, point, _ in rows] == [1e6, 2e6, 4e6]
    assert [residual for _, _, residual in rows] == list(sweep.fit.line.residuals)
    # 0.1 fF high at 2 MHz and 1.2 V is 0.24 nA over the line through the other two
    assert rows[1][2] > 0


def test_extraction_columns_scale_the_field_solution_to_the_length():
    from types import SimpleNamespace

    from fimra.calibrate import FieldPoint
    from fimra.extract import Capacitances

    line = make_structure("parallel_lines", "Metal2", 0.2, 0.21, 100)
    figures = SimpleNamespace(capacitance=16.0e-15, resistance=47.8, resistance_target=47.8, capacitance_ratio=1,
                              resistance_ratio=1, first_moment=1e-12, first_moment_ratio=1, delay=1e-12,
                              delay_ratio=1)
    extraction = SimpleNamespace(capacitance_substrate=4e-15, capacitance_coupling=12e-15,
                                 capacitance_neighbour_substrate=4e-15, resistance_drawn=44.0, figures=figures)
    kit = Capacitances(4e-15, 22.8e-15, 4e-15, 26.8e-15)
    # 125 aF/um of coupling and 40 of ground over 100 um are 12.5 and 4 fF, 16.5 fF in all
    point = FieldPoint("Metal2", 0.2, 0.21, 125.0, 40.0, 165.0, float("nan"), float("nan"))
    text = tables.table(sweep_report.EXTRACTION_COLUMNS, [(line, extraction, kit, point)])
    values = dict(zip([name for name, _, _ in sweep_report.EXTRACTION_COLUMNS], text.splitlines()[2].strip("| ").split(" | ")))
    assert values["c_ab_field_ff"] == "12.5000"
    assert values["c_sub_field_ff"] == "4.0000"
    assert values["total_field_ratio"] == f"{16.0 / 16.5:.4f}"
    assert values["c_ab_kit_ff"] == "22.8000"
    assert values["r_drawn_ohm"] == "44.000"


def test_sweeps_summary_names_the_worst_bound_ratio(tmp_path):
    from types import SimpleNamespace

    lines = [make_structure("parallel_lines", "Metal2", 0.2, 0.21, length) for length in (50, 100, 2000)]
    results = [result(s, 0.1614 * s.length + 0.08, 0.0, 0.1614 * s.length) for s in lines]
    leaky = [dataclasses.replace(result(s, 0.1614 * s.length, 0.0, 0.1614 * s.length), leak=1e8) for s in lines]
    fits, _ = sweep_report.length_fits(lines, results)
    condition = SimpleNamespace(corner="typ", vdd=1.2, temp=25)
    sweep_report.write_sweeps(tmp_path, "fimra run", condition, results, leaky, [(row, None) for row in fits], {})
    text = (tmp_path / "sweeps.md").read_text()
    # 0.08 fF over the 0.05 fF floor of the 50 um line's 8.07 fF is the worst
    assert "The largest bound ratio is 0.496 (pl_m2_w200_s210_l50, leak-free)." in text
    assert text.count("| pl_m2_w200_s210_l") == 3


def test_plots_a_structure_and_method_and_a_kind(tmp_path):
    lines = [make_structure("parallel_lines", "Metal2", 0.2, 0.21, length) for length in (50, 100, 2000)]
    results = [result(s, 0.1614 * s.length + 0.08, 0.0, 0.1614 * s.length) for s in lines]
    leaky = [dataclasses.replace(result(s, 0.1614 * s.length, 0.0, 0.1614 * s.length), leak=1e8) for s in lines]
    fits, _ = sweep_report.length_fits(lines, results)
    paths = plots.write_plots(tmp_path, results, leaky, fits)
    names = sorted(path.name for path in paths)
    assert len(names) == 2 * len(lines) + 2
    assert "error_pl_m2_w200_s210_l50_dividing.png" in names
    assert "current_frequency_parallel_lines.png" in names
    assert "capacitance_length_parallel_lines.png" in names
    for path in paths:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# five points a decade wide on a log scale, as the window planner sets them
DECADE = tuple(1.74e6 * 10 ** (index / 4) for index in range(5))


def plain_sweep(frequencies, currents):
    line = make_structure("parallel_lines", "Metal2", 0.2, 0.21, 2000)
    points = tuple(cbcm.CbcmPoint(f, 1.2, i, 0.0, i, i / (1.2 * f) * 1e15, 0.45, 0.0, 1e-3)
                   for f, i in zip(frequencies, currents))
    plan = window.Plan(line.name, tuple(frequencies), 1e-9, 1e4, 50.0, 323e-15)
    return cbcm.SweepResult(line.name, line.kind, line.length, plan, points,
                            fit.fit_frequency(frequencies, currents, 1.2), 323.0, 0.45, 323.0, 323.0)


@pytest.mark.parametrize("order", [1, -1])
def test_deficit_at_the_top_point_alone_reads_as_a_positive_intercept(order):
    # a line through zero, with the top point 0.0425 fF low, the 2000 um line's shortfall at 17.4 MHz
    currents = [323e-15 * 1.2 * f for f in DECADE]
    currents[-1] -= 0.0425e-15 * 1.2 * DECADE[-1]
    (row,) = sweep_report.intercept_rows([plain_sweep(DECADE[::order], currents[::order])], [])
    # with no other error, the intercept over its standard error depends on the spacing of the points alone
    assert row.sweep.fit.leakage > 0
    assert row.sweep.fit.leakage / row.sweep.fit.leakage_error == pytest.approx(1.43, abs=0.01)
    assert row.without_top.leakage == pytest.approx(0.0, abs=1e-15)
    assert row.capped_low is None


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_point_read_high_by_the_free_step_is_taken_back_by_the_capped_run(order):
    # the 10 um comb's lowest point, 0.0004 fF high with the free step
    currents = [11.8e-15 * 1.2 * f for f in DECADE]
    currents[0] += 0.0004e-15 * 1.2 * DECADE[0]
    sweep = plain_sweep(DECADE[::order], currents[::order])
    step = cbcm.StepResult(sweep.structure, 2000, DECADE[0], 11.8004, 11.8, 0.46)
    other = cbcm.StepResult(sweep.structure, 2000, DECADE[-1], 11.9, 11.8, 0.46)
    (row,) = sweep_report.intercept_rows([sweep], [other, step])
    assert row.sweep.fit.leakage / row.sweep.fit.leakage_error > 1
    assert row.capped_low.leakage == pytest.approx(0.0, abs=1e-15)
    assert row.capped_low.c == pytest.approx(11.8)


def test_intercept_without_the_top_point_needs_four_points():
    frequencies = DECADE[:3]
    with pytest.raises(ValueError, match="at least 3 points"):
        sweep_report.intercept_rows([plain_sweep(frequencies, [1e-15 * f for f in frequencies])], [])


def test_named_and_entry_columns():
    item = dataclasses.make_dataclass("Item", ["cell", "length"])("sg13g2_inv_1", 100.0)
    assert tables.table([*tables.named("cell"), tables.LENGTH_COLUMN], [(item,)]).splitlines() == [
        "| cell | length_um |", "| --- | --- |", "| sg13g2_inv_1 | 100 |"]
    rows = [(("sg13g2_inv_4", "pl_x", 3), None)]
    assert tables.table(tables.entries("cell", "structure", "stage"), rows).splitlines()[2] == "| sg13g2_inv_4 | pl_x | 3 |"
