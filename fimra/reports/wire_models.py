from pathlib import Path

from fimra import factors, plots, wiremodel
from fimra.run import RunError
from fimra.tables import JUDGED_COLUMNS, LENGTH_COLUMN, named, table, write_csv


# one factor or model against ngspice on the full RC netlist
FACTOR_COLUMNS = [
    *named("structure"),
    LENGTH_COLUMN,
    *named("figure", "quantity"),
    ("source_ohm", "{:.5g}", lambda c: c.source_resistance),
    ("load_ff", "{:g}", lambda c: c.load * 1e15),
    *JUDGED_COLUMNS,
    *named("reason"),
]


MOMENT_COLUMNS = [
    ("structure", "{}", lambda line, node: line.name),
    ("node", "{}", lambda line, node: node),
    ("m1_ps", "{:.6g}", lambda line, node: line.nodes[node][1] * 1e12),
    ("m2_ps2", "{:.6g}", lambda line, node: line.nodes[node][2] * 1e24),
]


def model_value(line, left, model, key, form):
    """One figure of a model as written, or 'left out' where the model missed its bound."""
    return "left out" if model in left else form.format(line.model(model)[key])


WIRE_MODEL_COLUMNS = [
    ("structure", "{}", lambda line, left: line.name),
    ("r_w_ohm", "{:.4f}", lambda line, left: line.resistance),
    ("c_w_ff", "{:.4f}", lambda line, left: line.capacitance * 1e15),
    ("elmore_ps", "{}", lambda line, left: model_value(line, left, "elmore", "elmore_ps", "{:.5g}")),
    ("m2_ps2", "{}", lambda line, left: model_value(line, left, "d2m", "m2_ps2", "{:.5g}")),
    ("d2m_ps", "{}", lambda line, left: model_value(line, left, "d2m", "d2m_ps", "{:.5g}")),
    ("driving_c_near_ff", "{}", lambda line, left: model_value(line, left, "driving_pi", "c_near_ff", "{:.4f}")),
    ("driving_r_ohm", "{}", lambda line, left: model_value(line, left, "driving_pi", "r_ohm", "{:.4f}")),
    ("driving_c_far_ff", "{}", lambda line, left: model_value(line, left, "driving_pi", "c_far_ff", "{:.4f}")),
    ("transfer_c_ff", "{}", lambda line, left: model_value(line, left, "transfer_pi", "c_near_ff", "{:.4f}")),
    ("transfer_r_ohm", "{}", lambda line, left: model_value(line, left, "transfer_pi", "r_ohm", "{:.4f}")),
]


# the judged figures a structure, in the order of the summary's table
WIRE_FIGURES = factors.FACTOR_FIGURES + wiremodel.MODELS


def model_notes(run, corner, structure, worst):
    """The comment lines of a written pi: its run, corner and structure, and its worst judged comparison."""
    return [f"run {run}, corner {corner}, from the extraction of the wire at that corner",
            f"structure {structure.name}: {structure.kind} on {structure.layer}, width {structure.width:g} um, "
            f"space {structure.space:g} um, length {structure.length:g} um",
            f"worst bound ratio {worst.bound_ratio:.3f} against ngspice on the full RC netlist: {worst.quantity} "
            f"{worst.error_pct:+.2f}% at R_s {worst.source_resistance:.4g} ohm and {worst.load * 1e15:g} fF"]


def write_wire_models(folder, command, lines, comparisons, run, corner, structures):
    """Models, moments, comparisons, histograms and the short summary of the wire models into a run folder.

    A model that misses its bound at any playback point of a structure is not written for that structure. Each
    written pi names the run, the corner, its structure and its worst judged comparison.
    Returns the lines for the run's summary and the plots drawn.
    """
    folder = Path(folder)
    missed = factors.misses(comparisons)
    left = {line.name: [model for model in wiremodel.MODELS if (model, line.name) in missed] for line in lines}
    worst = factors.worst_of_each(comparisons, lambda comparison: (comparison.structure, comparison.figure))
    shapes = {structure.name: structure for structure in structures}

    models = folder / "models"
    models.mkdir(exist_ok=True)
    for line in lines:
        if line.name not in shapes:
            raise RunError(f"wire models of {line.name}, which the structure list does not hold")
        for model, pi in (("driving_pi", line.driving), ("transfer_pi", line.transfer)):
            if model in left[line.name]:
                continue
            if (line.name, model) not in worst:
                raise RunError(f"{model} of {line.name} has no judged comparison, so its error is not known")
            notes = model_notes(run, corner, shapes[line.name], worst[line.name, model])
            pi.write(models / f"{line.name}_{model}.spice", f"{line.name}_{model}", line.name, notes)
    written = [(line, left[line.name]) for line in lines]
    write_csv(folder / "wire_models.csv", WIRE_MODEL_COLUMNS, written)
    write_csv(folder / "moments.csv", MOMENT_COLUMNS,
              [(line, node) for line in lines for node in sorted(line.nodes, key=lambda node: -line.nodes[node][1])])
    write_csv(folder / "factors.csv", FACTOR_COLUMNS, [(comparison,) for comparison in comparisons])
    figures = plots.wire_error_histograms(folder, comparisons)

    header = ["structure", "length_um", *WIRE_FIGURES]
    table_lines = ["| " + " | ".join(header) + " |", "|" + " --- |" * len(header)]
    for line in lines:
        cells = [line.name, f"{next(c.length for c in comparisons if c.structure == line.name):g}"]
        for figure in WIRE_FIGURES:
            comparison = worst.get((line.name, figure))
            cells.append("not judged" if comparison is None else
                         f"{comparison.error_pct:+.2f}% ({comparison.bound_ratio:.2f})")
        table_lines.append("| " + " | ".join(cells) + " |")
    overall = factors.worst_of_each(comparisons, lambda comparison: comparison.figure)
    rows = [(overall[figure],) for figure in WIRE_FIGURES if figure in overall]
    misses = [f"- {model} of {structure}: {c.quantity} {c.error_pct:+.2f}% at R_s {c.source_resistance:.4g} ohm "
              f"and {c.load * 1e15:g} fF (bound ratio {c.bound_ratio:.2f}); not written"
              for (model, structure), c in sorted(missed.items(), key=lambda item: (item[0][0], item[1].length))]
    text = [
        f"# Wire models of run {folder.name}",
        "",
        f"Written by `{command}` (fimra/reports/wire_models.py). Line A of each structure is driven at its near end with every "
        f"node of line B at ground. The factors are judged on the parallel lines only, because a comb's line A "
        f"is a tree. Each figure is compared with ngspice on the full RC netlist and bounded by the larger of "
        f"{100 * wiremodel.ERROR_FRACTION:g}% and {wiremodel.ERROR_FLOOR * 1e12:g} ps. Elmore is judged as the "
        f"far end's first moment, D2M and the transfer-moment pi by the far-end 50% delay, and the driving-point "
        f"pi by the near-end 50% delay behind a source resistor, because behind the ideal step both near-end "
        f"delays are zero. Each model is played back behind source resistances of "
        f"{', '.join(f'{k:g}' for k in wiremodel.SOURCE_RESISTANCES)} R_w "
        f"and loads of {' and '.join(f'{load * 1e15:g}' for load in wiremodel.LOADS)} fF.",
        "",
        "## Worst error a structure and figure",
        "",
        "Each cell is the signed error of the comparison with the largest bound ratio, and that ratio.",
        "",
        *table_lines,
        "",
        "## Worst of each figure",
        "",
        table(FACTOR_COLUMNS, rows),
        "",
        "## Models left out",
        "",
        *(misses or ["None."]),
        "",
    ]
    far = [c for c in comparisons if c.figure == "driving_pi" and c.quantity.startswith("far") and not c.judged]
    if far:
        earliest = min(far, key=lambda comparison: comparison.error_pct)
        text += [f"The driving-point pi is not judged at the far end. There it reads up to "
                 f"{-earliest.error_pct:.1f}% early ({earliest.structure}, R_s {earliest.source_resistance:.4g} "
                 f"ohm, {earliest.load * 1e15:g} fF), as factors.csv shows at every point.", ""]
    (folder / "wire-models.md").write_text("\n".join(text))

    summary = ["## Wire models", "", "Worst of each figure against ngspice (wire-models.md, factors.csv).", "",
               table(FACTOR_COLUMNS, rows), "", "Models left out:", "", *(misses or ["None."]), ""]
    return summary, figures
