import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from fimra import fit, wirecorners
from fimra.tables import NAN, table, write_csv


class CornerReportError(ValueError):
    pass


@dataclass(frozen=True)
class CornerLine:
    """C', C0 and R' of one Metal2 line cross-section at one wire corner, from its lengths."""
    role: str
    res: str
    cap: str
    temp: float
    width: float
    space: float
    lengths: tuple
    extracted: fit.LineFit
    resistance: fit.LineFit
    cbcm: fit.LineFit | None


def corner_lines(role, wire, structures, extractions, results=None):
    """A row for each parallel-lines cross-section with enough lengths for a line fit."""
    shapes = {}
    for index, (structure, extraction) in enumerate(zip(structures, extractions, strict=True)):
        if structure.kind != "parallel_lines":
            continue
        result = results[index] if results is not None else None
        shapes.setdefault((structure.width, structure.space), []).append((structure, extraction, result))
    rows = []
    for (width, space), members in sorted(shapes.items()):
        if len(members) < fit.LEAST_POINTS:
            continue
        lengths = [structure.length for structure, _, _ in members]
        extracted = fit.fit_line(lengths, [extraction.figures.capacitance * 1e15 for _, extraction, _ in members])
        resistance = fit.fit_line(lengths, [extraction.resistance for _, extraction, _ in members])
        cbcm = None
        if results is not None:
            cbcm = fit.fit_line(lengths, [result.c for _, _, result in members])
        rows.append(CornerLine(role, wire.res, wire.cap, wire.temp, width, space, tuple(lengths), extracted,
                               resistance, cbcm))
    return rows


CORNER_COLUMNS = [
    ("cross_section", "{}", lambda r: r.role),
    ("res", "{}", lambda r: r.res),
    ("cap", "{}", lambda r: r.cap),
    ("temp_c", "{:g}", lambda r: r.temp),
    ("width_um", "{:g}", lambda r: r.width),
    ("space_um", "{:g}", lambda r: r.space),
    ("lengths_um", "{}", lambda r: " ".join(f"{length:g}" for length in r.lengths)),
    ("extracted_c_per_um_ff", "{:.5f}", lambda r: r.extracted.slope),
    ("extracted_c0_ff", "{:.4f}", lambda r: r.extracted.intercept),
    ("r_per_um_ohm", "{:.5f}", lambda r: r.resistance.slope),
    ("cbcm_c_per_um_ff", "{:.5f}", lambda r: r.cbcm.slope if r.cbcm else NAN),
    ("cbcm_c0_ff", "{:.4f}", lambda r: r.cbcm.intercept if r.cbcm else NAN),
]


def write_corners(folder, rows):
    """corners.csv of a run, and the table for its summary."""
    write_csv(Path(folder) / "corners.csv", CORNER_COLUMNS, [(row,) for row in rows])
    return table(CORNER_COLUMNS, [(row,) for row in rows])


# the order of the merged table: the paired corners of the corner table, then the consistent cross-sections
ORDER = {("typ", "typ"): 0, ("wcs", "wcs"): 1, ("bcs", "bcs"): 2, ("wcs", "bcs"): 3, ("bcs", "wcs"): 4}


def merge(run_folders):
    """reports/corners.md from the corners.csv of main-job runs, each row naming its run."""
    rows = []
    for folder in run_folders:
        folder = Path(folder)
        path = folder / "corners.csv"
        if not path.is_file():
            raise CornerReportError(f"{folder}: no corners.csv")
        with path.open(newline="") as handle:
            found = list(csv.DictReader(handle))
        if not found:
            raise CornerReportError(f"{path}: no rows")
        for row in found:
            try:
                key = (row["res"], row["cap"])
                numbers = {name: float(row[name]) for name in (
                    "temp_c", "width_um", "space_um", "extracted_c_per_um_ff", "extracted_c0_ff", "r_per_um_ohm",
                    "cbcm_c_per_um_ff", "cbcm_c0_ff")}
            except (KeyError, ValueError) as error:
                raise CornerReportError(f"{path}: unreadable row {row}: {error}") from None
            if key not in ORDER:
                raise CornerReportError(f"{path}: RES {key[0]} and CAP {key[1]} is no corner of the table")
            for name in ("extracted_c_per_um_ff", "extracted_c0_ff", "r_per_um_ohm"):
                if not math.isfinite(numbers[name]):
                    raise CornerReportError(f"{path}: {name} is {numbers[name]}")
            rows.append((ORDER[key], numbers["width_um"], numbers["space_um"], row, numbers, folder.name))
    rows.sort(key=lambda item: item[:3])

    lines = [
        "# Metal2 lines at the wire corners",
        "",
        "Written by `python -m fimra.reports.corners` (fimra/reports/corners.py) from the corners.csv of the runs "
        "named in each row. C' and C0 are the slope and intercept of line A's capacitance against length, from "
        "the RC netlists and from the CBCM sweeps, and R' is the slope of R_w. The paired rows are the corner "
        "table's corners. The consistent rows are the cross-sections that occur on silicon, each extracted with "
        "the calibration of its CAP corner and the sheet resistance and width of the matching RES corner, at "
        "the temperature of the run. The CBCM was not run on them.",
        "",
        "| cross-section | RES | CAP | T (C) | width / space (um) | extracted C' (fF/um) | extracted C0 (fF) | "
        "R' (ohm/um) | CBCM C' (fF/um) | CBCM C0 (fF) | run |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for _, width, space, row, numbers, run in rows:
        cbcm = (f"{numbers['cbcm_c_per_um_ff']:.5f} | {numbers['cbcm_c0_ff']:.4f}"
                if math.isfinite(numbers["cbcm_c_per_um_ff"]) else "not run | not run")
        lines.append(f"| {row['cross_section']} | {row['res']} | {row['cap']} | {numbers['temp_c']:g} | "
                     f"{width:g} / {space:g} | {numbers['extracted_c_per_um_ff']:.5f} | "
                     f"{numbers['extracted_c0_ff']:.4f} | {numbers['r_per_um_ohm']:.5f} | {cbcm} | {run} |")
    return "\n".join(lines) + "\n"


def consistent_corner(wire):
    """The consistent cross-section that shares the wire's CAP corner, or None at typ."""
    for res, cap in wirecorners.CONSISTENT.values():
        if cap == wire.cap and res != wire.res:
            return wirecorners.WireCorner(res, cap, wire.temp)
    return None


if __name__ == "__main__":
    try:
        sys.stdout.write(merge(sys.argv[1:]))
    except CornerReportError as error:
        raise SystemExit(f"corners: {error}") from None
