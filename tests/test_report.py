import pytest

from fimra import cbcm, report
from fimra.layout import make_structure


def result(structure, c, c_ideal, c_ref):
    point = cbcm.CbcmPoint(10e6, 0.0, 0.0, c, 0.45, 0.0)
    return cbcm.CbcmResult(structure.name, structure.length, point, c_ideal, c_ref, c_ref, 0.45)


def test_length_fit_for_each_cross_section():
    lines = [make_structure("parallel_lines", "Metal2", 0.2, 0.21, length) for length in (50, 100, 2000)]
    lone = make_structure("parallel_lines", "Metal2", 0.22, 0.19, 100)
    # the ideal switches lie on 0.268 L + 0.015, and the MOS switches add 0.05 + 0.0001 L
    results = [result(s, 0.268 * s.length + 0.065 + 0.0001 * s.length, 0.268 * s.length + 0.015,
                      0.268 * s.length + 0.015) for s in lines]
    results.append(result(lone, 30.0, 29.9, 29.9))
    fits, left = report.length_fits(lines + [lone], results)

    by_source = {row[3]: row[4] for row in fits}
    assert {row[:3] for row in fits} == {("parallel_lines", 0.2, 0.21)}
    assert by_source["cbcm"].slope == pytest.approx(0.2681)
    assert by_source["cbcm"].intercept == pytest.approx(0.065)
    assert by_source["ideal switches"].intercept == pytest.approx(0.015)
    assert by_source["charge reference"].slope == pytest.approx(0.268)
    assert left == [(("parallel_lines", 0.22, 0.19), 1)]


def test_table_formats_each_column():
    line = make_structure("parallel_lines", "Metal2", 0.2, 0.21, 100)
    text = report.table(report.CBCM_COLUMNS, [(result(line, 26.9, 26.8, 26.8),)])
    header, rule, row = text.splitlines()
    assert header.startswith("| structure | length_um |")
    assert rule.count("---") == len(report.CBCM_COLUMNS)
    assert "| 26.9000 | 26.8000 | 0.1000 |" in row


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
    text = report.table(report.EXTRACTION_COLUMNS, [(line, extraction, kit, point)])
    values = dict(zip([name for name, _, _ in report.EXTRACTION_COLUMNS], text.splitlines()[2].strip("| ").split(" | ")))
    assert values["c_ab_field_ff"] == "12.5000"
    assert values["c_sub_field_ff"] == "4.0000"
    assert values["total_field_ratio"] == f"{16.0 / 16.5:.4f}"
    assert values["c_ab_kit_ff"] == "22.8000"
    assert values["r_drawn_ohm"] == "44.000"
