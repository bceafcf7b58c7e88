import csv
from types import SimpleNamespace

import pytest

from fimra import wirecorners
from fimra.layout import make_structure
from fimra.reports import corners as corners_report
from fimra.reports.corners import CornerReportError
from fimra.wirecorners import WireCorner

HEADER = [name for name, _, _ in corners_report.CORNER_COLUMNS]


def extraction(structure, per_um=0.16, resistance_per_um=0.5):
    # C = 0.01 fF + C' L and R = R' L, in F and ohm
    figures = SimpleNamespace(capacitance=(0.01 + per_um * structure.length) * 1e-15)
    return SimpleNamespace(figures=figures, resistance=resistance_per_um * structure.length)


def lines(lengths=(100, 200, 500)):
    return [make_structure("parallel_lines", "Metal2", 0.2, 0.21, length) for length in lengths]


def test_corner_lines_by_hand():
    structures = lines() + [make_structure("comb", "Metal2", 0.2, 0.21, 100)]
    extractions = [extraction(structure) for structure in structures]
    results = [SimpleNamespace(c=0.02 + 0.161 * structure.length) for structure in structures]
    (row,) = corners_report.corner_lines("paired", WireCorner(), structures, extractions, results)
    assert row.lengths == (100, 200, 500)
    assert row.extracted.slope == pytest.approx(0.16) and row.extracted.intercept == pytest.approx(0.01)
    assert row.resistance.slope == pytest.approx(0.5)
    assert row.cbcm.slope == pytest.approx(0.161) and row.cbcm.intercept == pytest.approx(0.02)


def test_corner_lines_leave_out_a_cross_section_of_two_lengths():
    structures = lines((100, 200))
    assert corners_report.corner_lines("paired", WireCorner(), structures,
                                       [extraction(structure) for structure in structures]) == []


@pytest.mark.parametrize("wire, expected", [
    (WireCorner("wcs", "wcs", 125), WireCorner("bcs", "wcs", 125)),
    (WireCorner("bcs", "bcs", -40), WireCorner("wcs", "bcs", -40)),
    (WireCorner("typ", "typ", 25), None),
    (WireCorner("bcs", "wcs", 25), None),
])
def test_consistent_corner_shares_the_cap_corner(wire, expected):
    assert corners_report.consistent_corner(wire) == expected


def write_run(folder, rows):
    folder.mkdir()
    with open(folder / "corners.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        writer.writerows(rows)
    return folder


def row(role, res, cap, temp, per_um, cbcm="nan"):
    return [role, res, cap, temp, 0.2, 0.21, "100 500 2000", per_um, 0.015, 0.5, cbcm, cbcm]


def test_merge_orders_the_corners_and_names_each_run(tmp_path):
    fast = write_run(tmp_path / "run_fast", [row("paired", "bcs", "bcs", -40, 0.13, 0.13),
                                             row("consistent", "wcs", "bcs", -40, 0.13)])
    typ = write_run(tmp_path / "run_typ", [row("paired", "typ", "typ", 25, 0.16, 0.16)])
    slow = write_run(tmp_path / "run_slow", [row("consistent", "bcs", "wcs", 125, 0.2),
                                             row("paired", "wcs", "wcs", 125, 0.2, 0.2)])
    for order in ([fast, typ, slow], [slow, typ, fast]):
        text = corners_report.merge(order)
        table = [line for line in text.splitlines() if line.startswith("| paired") or line.startswith("| consistent")]
        assert [line.split(" | ")[1:3] for line in table] == [
            ["typ", "typ"], ["wcs", "wcs"], ["bcs", "bcs"], ["wcs", "bcs"], ["bcs", "wcs"]]
        assert table[0].endswith("| run_typ |") and table[3].endswith("| run_fast |")
        assert "| not run | not run |" in table[3]


def test_merge_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(CornerReportError, match="no corners.csv"):
        corners_report.merge([tmp_path])
    garbled = write_run(tmp_path / "garbled", [row("paired", "typ", "typ", 25, "0.1x6")])
    with pytest.raises(CornerReportError, match="unreadable row"):
        corners_report.merge([garbled])
    unknown = write_run(tmp_path / "unknown", [row("paired", "nokit", "typ", 25, 0.16)])
    with pytest.raises(CornerReportError, match="no corner of the table"):
        corners_report.merge([unknown])
    empty = write_run(tmp_path / "empty", [])
    with pytest.raises(CornerReportError, match="no rows"):
        corners_report.merge([empty])
    missing = write_run(tmp_path / "missing", [row("paired", "typ", "typ", 25, "nan")])
    with pytest.raises(CornerReportError, match="extracted_c_per_um_ff is nan"):
        corners_report.merge([missing])


def test_consistent_pairings_are_the_table_order():
    assert set(wirecorners.CONSISTENT.values()) == {("wcs", "bcs"), ("bcs", "wcs")}
