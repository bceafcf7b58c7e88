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
