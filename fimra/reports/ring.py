from pathlib import Path

from fimra import plots, predict, ring, wiremodel
from fimra.tables import LENGTH_COLUMN, named, table, write_csv

# a ring's ngspice period against OpenSTA's chain
PERIOD_COLUMNS = [
    *named("cell"),
    LENGTH_COLUMN,
    *named("structure"),
    ("period_ps", "{:.6g}", lambda c: c.period * 1e12),
    ("sta_period_ps", "{:.6g}", lambda c: c.timed * 1e12),
    ("error_pct", "{:+.3f}", lambda c: c.error_pct),
]

# the stage delay at a length that the fit did not see
HELD_OUT_COLUMNS = [
    *named("cell"),
    LENGTH_COLUMN,
    ("predicted_ps", "{:.6g}", lambda h: h.value * 1e12),
    ("ring_ps", "{:.6g}", lambda h: h.reference * 1e12),
    ("error_pct", "{:+.3f}", lambda h: h.error_pct),
    ("bound_ratio", "{:.3f}", lambda h: h.bound_ratio),
]

# one ring, with the bands of the kit's Magic rule and of the extracted cells
RING_COLUMNS = [
    ("cell", "{}", lambda r, point, kit, cells: r.cell),
    ("length_um", "{:g}", lambda r, point, kit, cells: r.length),
    ("period_ns", "{:.5g}", lambda r, point, kit, cells: r.period * 1e9),
    ("frequency_mhz", "{:.5g}", lambda r, point, kit, cells: r.frequency * 1e-6),
    ("stage_delay_ps", "{:.5g}", lambda r, point, kit, cells: r.stage_delay * 1e12),
    ("curve_ps", "{:.5g}", lambda r, point, kit, cells: point["curve_ps"] if point else float("nan")),
    ("slope_ps_per_um", "{:.4f}", lambda r, point, kit, cells: point["slope_ps_per_um"] if point else float("nan")),
    ("kit_rule_mhz", "{:.5g}", lambda r, point, kit, cells: kit.frequency * 1e-6 if kit else float("nan")),
    ("extracted_cells_mhz", "{:.5g}", lambda r, point, kit, cells: cells.frequency * 1e-6 if cells else float("nan")),
]

FIT_COLUMNS = [
    ("cell", "{}", lambda p, w: p.cell),
    ("a_ps", "{:.5g}", lambda p, w: p.whole.a * 1e12),
    ("a_error_ps", "{:.2g}", lambda p, w: p.whole.a_error * 1e12),
    ("b_ps_per_um", "{:.6g}", lambda p, w: p.whole.b * 1e12),
    ("b_error_ps_per_um", "{:.2g}", lambda p, w: p.whole.b_error * 1e12),
    ("c_ps_per_um2", "{:.5g}", lambda p, w: p.whole.c * 1e12),
    ("c_error_ps_per_um2", "{:.2g}", lambda p, w: p.whole.c_error * 1e12),
    ("wire_0_38rc_ps_per_um2", "{:.5g}", lambda p, w: w.wire * 1e12 if w else float("nan")),
    ("c_over_wire", "{:.3f}", lambda p, w: w.ratio if w else float("nan")),
]


def ring_rows(rings, predictions, kit_rings=(), cell_rings=()):
    points = {(row["cell"], row["length_um"]): row for found in predictions for row in found.curve()}
    kit = {(r.cell, r.structure): r for r in kit_rings}
    cells = {(r.cell, r.structure): r for r in cell_rings}
    return [(r, points.get((r.cell, r.length)), kit.get((r.cell, r.structure)), cells.get((r.cell, r.structure)))
            for r in rings]


def write_ring(folder, command, rings, periods, predictions, wires, notes=(), kit_rings=(), cell_rings=()):
    """The rings, their periods against OpenSTA, the prediction against length and the bands of the kit's rule and
    of the extracted cells into a run folder. wires maps a cell to predict.against_wire of its fit. Returns the
    summary's lines and the plots drawn."""
    folder = Path(folder)
    rows = ring_rows(rings, predictions, kit_rings, cell_rings)
    held = [(h,) for found in predictions for h in found.held_out]
    fits = [(found, wires.get(found.cell)) for found in predictions]
    write_csv(folder / "ring.csv", RING_COLUMNS, rows)
    write_csv(folder / "ring_period.csv", PERIOD_COLUMNS, [(c,) for c in periods])
    write_csv(folder / "prediction.csv", HELD_OUT_COLUMNS, held)
    figures = plots.ring_frequency_against_length(folder, rows)

    worst_period = ring.worst(periods) if periods else None
    worst_held = predict.worst_prediction(predictions) if predictions else None
    text = [
        f"# Ring oscillators of run {folder.name}",
        "",
        f"Written by `{command}` (fimra/reports/ring.py). Each ring closes {ring.STAGES} stages of one cell of the "
        f"kit's SPICE netlists, each driving line A of one wire's full RC netlist with line B at ground, and its "
        f"period is the mean of {ring.MEASURED_CYCLES} cycles after the first {ring.SETTLING_CYCLES}. The stage delay "
        f"is half the period over {ring.STAGES}. Row ring_period compares the period with {2 * ring.STAGES} times "
        f"OpenSTA's mean compared-stage delay of the same chain with dmp_ceff_elmore and the max analysis, timed with "
        f"the slews that ngspice shows in the ring, to {ring.PERIOD_LIMIT_PCT:g}%. Row ring_prediction fits the stage "
        f"delay as a + bL + cL^2 on every length but one and judges each inner length unseen, to the larger of "
        f"{100 * wiremodel.ERROR_FRACTION:g}% and {wiremodel.ERROR_FLOOR * 1e12:g} ps.",
        "",
        "## Rings",
        "",
        "The fitted curve and its local slope are those of the fit on every length. The kit-rule band is the same "
        "ring on RC netlists extracted with the kit's own Magic tech, and the extracted-cells band the ring of the "
        "cells that Magic extracts from the kit's layouts on the project's netlists.",
        "",
        table(RING_COLUMNS, rows),
        "",
        "## Period against OpenSTA",
        "",
        table(PERIOD_COLUMNS, [(c,) for c in periods]),
        "",
        f"Worst: {worst_period.error_pct:+.2f}% ({worst_period.cell}, {worst_period.length:g} um)." if worst_period
        else "No ring was timed.",
        "",
        "## Prediction",
        "",
        table(FIT_COLUMNS, fits),
        "",
        f"c is printed against 0.38 r c of line A, with r and c per um fitted over the drawn lengths of the "
        f"extraction. The difference is the {predict.SLEW_TERM}, and no bound is set on it.",
        "",
        table(HELD_OUT_COLUMNS, held),
        "",
        f"Worst: bound ratio {worst_held.bound_ratio:.3f} ({worst_held.cell}, {worst_held.length:g} um)."
        if worst_held else "No prediction was made.",
        "",
    ]
    if notes:
        text += ["## Notes", "", *[f"- {note}" for note in notes], ""]
    (folder / "ring.md").write_text("\n".join(text))
    summary = ["## Ring oscillators", "", "Period against OpenSTA and the worst unseen length (ring.md).", "",
               table(PERIOD_COLUMNS, [(worst_period,)] if worst_period else []), "",
               table(HELD_OUT_COLUMNS, [(worst_held,)] if worst_held else []), ""]
    return summary, figures
