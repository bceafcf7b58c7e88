from fimra import calibrate
from fimra.tables import NAN, table, write_csv


# one structure against the field solution of its printed cross-section
FIELD_COLUMNS = [
    ("structure", "{}", lambda r: r.structure),
    ("role", "{}", lambda r: r.role),
    ("width_um", "{:g}", lambda r: r.width),
    ("space_um", "{:g}", lambda r: r.space),
    ("c_sub_kit_ff", "{:.4f}", lambda r: r.kit.substrate * 1e15 if r.kit else NAN),
    ("c_ab_kit_ff", "{:.4f}", lambda r: r.kit.coupling * 1e15 if r.kit else NAN),
    ("c_sub_ff", "{:.4f}", lambda r: r.calibrated.substrate * 1e15),
    ("c_ab_ff", "{:.4f}", lambda r: r.calibrated.coupling * 1e15),
    ("c_sub_field_ff", "{:.4f}", lambda r: r.field_ground * 1e15),
    ("c_ab_field_ff", "{:.4f}", lambda r: r.field_coupling * 1e15),
    ("kit_sub_ratio", "{:.3f}", lambda r: r.kit.substrate / r.field_ground if r.kit else NAN),
    ("kit_ab_ratio", "{:.3f}", lambda r: r.kit_coupling_ratio),
    ("sub_ratio", "{:.3f}", lambda r: r.calibrated.substrate / r.field_ground),
    ("ab_error_pct", "{:+.2f}", lambda r: r.coupling_error_pct),
    ("total_error_pct", "{:+.2f}", lambda r: r.total_error_pct),
    ("total_drawn_field_ff", "{:.4f}", lambda r: r.point.drawn_total * r.length * 1e-3),
]


def sidewall_sentence(calibration):
    rule, kit = calibration.rule, calibration.kit_rule
    text = (f"{rule.layer} extracted with the calibrated sidewall rule a = {rule.a:.3f} aF/um, b = {rule.b:.3f} um "
            f"(the kit's is a = {kit.a:.3f} aF/um, b = {kit.b:.3f} um) and its capacitances to the substrate "
            f"{calibration.ground_factor:.4f} times the kit's.")
    corner = calibration.corner
    if corner.area_target is not None:
        text += (f" At CAP corner {corner.cap} the heights under {rule.layer} are {corner.height_scale:.4f} of the "
                 f"ITF's, where the field gives {corner.area:.2f} aF/um^2 over the layer below against the "
                 f"specification's {corner.area_target:g}.")
    return text


AREA_COLUMNS = [
    ("name", "{}", lambda row: row[0]),
    ("plate", "{}", lambda row: row[1] + (f" over {row[2]}" if row[2] else " over substrate")),
    ("field_af_um2", "{:.2f}", lambda row: row[4]),
    ("min", "{:g}", lambda row: row[3][0]),
    ("target", "{:g}", lambda row: row[3][1]),
    ("max", "{:g}", lambda row: row[3][2]),
    ("inside", "{}", lambda row: "yes" if row[3][0] <= row[4] <= row[3][2] else "no"),
]


def write_field(run, plate, areas, sections, cap):
    """The field reference run at a CAP corner: solver checks, fitted rules and every structure against the
    field."""
    folder, command = run.folder, run.command
    summary = [
        f"# Run {folder.name}",
        "",
        f"Written by `{command}` (fimra/reports/field.py) on the kit's ITF stack as CAP corner {cap} changes it. "
        f"The plate in a uniform dielectric reads {plate:.6f} of epsilon / h.",
        "",
        "## Area capacitance",
        "",
        table(AREA_COLUMNS, [(area,) for area in areas]),
        "",
    ]
    write_csv(folder / "area.csv", AREA_COLUMNS, [(area,) for area in areas])
    for calibration, changes, rows, seconds in sections:
        layer = calibration.plan.layer
        summary += [
            f"## {layer}",
            "",
            sidewall_sentence(calibration),
            f"The grid change is {changes['grid']:.3f}% and the boundary change {changes['boundary']:.3f}%. "
            f"The solves and fits of this layer took {seconds:.1f} s of CPU (Magic's runs not counted).",
            "",
            table(FIELD_COLUMNS, [(row,) for row in rows]),
            "",
        ]
        judged = [row for row in rows if row.role == "unseen"]
        if judged:
            error, structure, figure = calibrate.field_error(judged)
            summary += [f"The worst error at the unseen spaces is {error:.2f}% ({figure} of {structure}).", ""]
        write_csv(folder / f"field_{layer.lower()}.csv", FIELD_COLUMNS, [(row,) for row in rows])
    summary += ["## Stages", "", "Wall time of each stage before the report.", "", run.stage_table(), ""]
    (folder / "summary.md").write_text("\n".join(summary))
