import csv
import datetime
import re
import subprocess
from pathlib import Path

from fimra import calibrate, fit


def commit():
    try:
        result = subprocess.run(
            ["git", "describe", "--always", "--dirty", "--abbrev=10"],
            capture_output=True, text=True, check=True,
        )
    except (OSError, subprocess.CalledProcessError) as error:
        raise RuntimeError(f"cannot name the commit for the report: {error}") from error
    return result.stdout.strip()


def run_folder(root, command):
    stamp = datetime.datetime.now().strftime("%Y%m%d-%H%M%S")
    words = re.sub(r"[^\w.,-]", "", command.replace("fimra ", "").replace("--", "-").replace("/", "-"))
    name = "_".join([stamp, commit(), words])
    folder = Path(root) / name
    folder.mkdir(parents=True, exist_ok=False)
    return folder


# each column: name, format, value of one item
EXTRACTION_COLUMNS = [
    ("structure", "{}", lambda s, e, k, p: s.name),
    ("length_um", "{:g}", lambda s, e, k, p: s.length),
    ("c_sub_ff", "{:.4f}", lambda s, e, k, p: e.capacitance_substrate * 1e15),
    ("c_ab_ff", "{:.4f}", lambda s, e, k, p: e.capacitance_coupling * 1e15),
    ("c_b_sub_ff", "{:.4f}", lambda s, e, k, p: e.capacitance_neighbour_substrate * 1e15),
    ("c_total_ff", "{:.4f}", lambda s, e, k, p: e.figures.capacitance * 1e15),
    ("c_per_um_ff", "{:.4f}", lambda s, e, k, p: e.figures.capacitance * 1e15 / s.length),
    ("c_sub_kit_ff", "{:.4f}", lambda s, e, k, p: k.substrate * 1e15),
    ("c_ab_kit_ff", "{:.4f}", lambda s, e, k, p: k.coupling * 1e15),
    ("c_sub_field_ff", "{:.4f}", lambda s, e, k, p: p.ground * s.length * 1e-3),
    ("c_ab_field_ff", "{:.4f}", lambda s, e, k, p: p.coupling * s.length * 1e-3),
    ("total_field_ratio", "{:.4f}", lambda s, e, k, p: e.figures.capacitance / (p.total * s.length * 1e-18)),
    ("r_w_ohm", "{:.3f}", lambda s, e, k, p: e.figures.resistance),
    ("r_drawn_ohm", "{:.3f}", lambda s, e, k, p: e.resistance_drawn),
    ("r_target_ohm", "{:.3f}", lambda s, e, k, p: e.figures.resistance_target),
    ("c_ratio", "{:.4f}", lambda s, e, k, p: e.figures.capacitance_ratio),
    ("r_ratio", "{:.4f}", lambda s, e, k, p: e.figures.resistance_ratio),
    ("m1_ps", "{:.5g}", lambda s, e, k, p: e.figures.first_moment * 1e12),
    ("m1_ratio", "{:.4f}", lambda s, e, k, p: e.figures.first_moment_ratio),
    ("t50_ps", "{:.5g}", lambda s, e, k, p: e.figures.delay * 1e12),
    ("t50_ratio", "{:.4f}", lambda s, e, k, p: e.figures.delay_ratio),
]

# one structure against the field solution of its printed cross-section
FIELD_COLUMNS = [
    ("structure", "{}", lambda r: r.structure),
    ("role", "{}", lambda r: r.role),
    ("width_um", "{:g}", lambda r: r.width),
    ("space_um", "{:g}", lambda r: r.space),
    ("c_sub_kit_ff", "{:.4f}", lambda r: r.kit.substrate * 1e15 if r.kit else float("nan")),
    ("c_ab_kit_ff", "{:.4f}", lambda r: r.kit.coupling * 1e15 if r.kit else float("nan")),
    ("c_sub_ff", "{:.4f}", lambda r: r.calibrated.substrate * 1e15),
    ("c_ab_ff", "{:.4f}", lambda r: r.calibrated.coupling * 1e15),
    ("c_sub_field_ff", "{:.4f}", lambda r: r.field_ground * 1e15),
    ("c_ab_field_ff", "{:.4f}", lambda r: r.field_coupling * 1e15),
    ("kit_sub_ratio", "{:.3f}", lambda r: r.kit.substrate / r.field_ground if r.kit else float("nan")),
    ("kit_ab_ratio", "{:.3f}", lambda r: r.kit_coupling_ratio),
    ("sub_ratio", "{:.3f}", lambda r: r.calibrated.substrate / r.field_ground),
    ("ab_error_pct", "{:+.2f}", lambda r: r.coupling_error_pct),
    ("total_error_pct", "{:+.2f}", lambda r: r.total_error_pct),
    ("total_drawn_field_ff", "{:.4f}", lambda r: r.point.drawn_total * r.length * 1e-3),
]

CBCM_COLUMNS = [
    ("structure", "{}", lambda r: r.structure),
    ("length_um", "{:g}", lambda r: r.length),
    ("frequency_hz", "{:.6g}", lambda r: r.point.frequency),
    ("c_ff", "{:.4f}", lambda r: r.point.c),
    ("c_ideal_ff", "{:.4f}", lambda r: r.c_ideal),
    ("switch_charge_ff", "{:.4f}", lambda r: r.switch_charge),
    ("c_ref_ff", "{:.4f}", lambda r: r.c_ref),
    ("c_netlist_ff", "{:.4f}", lambda r: r.c_netlist),
    ("ref_deviation_pct", "{:+.5f}", lambda r: r.reference_deviation * 100),
    ("error_pct", "{:+.3f}", lambda r: r.error_pct),
    ("bound_ratio", "{:.3f}", lambda r: r.bound_ratio),
    ("c_replica_ff", "{:.4f}", lambda r: r.point.c_replica),
    ("replica_hand_ff", "{:.4f}", lambda r: r.replica_hand),
    ("replica_ratio", "{:.3f}", lambda r: r.replica_ratio),
    ("overlap_ps", "{:.3g}", lambda r: r.point.overlap_ps),
]

STEP_COLUMNS = [
    ("structure", "{}", lambda r: r.structure),
    ("length_um", "{:g}", lambda r: r.length),
    ("frequency_hz", "{:.6g}", lambda r: r.frequency),
    ("c_ff", "{:.4f}", lambda r: r.c),
    ("c_capped_ff", "{:.4f}", lambda r: r.c_capped),
    ("step_ratio", "{:.4f}", lambda r: r.step_ratio),
    ("c_replica_ff", "{:.4f}", lambda r: r.c_replica),
]

LENGTH_FIT_COLUMNS = [
    ("kind", "{}", lambda row: row[0]),
    ("width_um", "{:g}", lambda row: row[1]),
    ("space_um", "{:g}", lambda row: row[2]),
    ("capacitance", "{}", lambda row: row[3]),
    ("c_per_um_ff", "{:.5f}", lambda row: row[4].slope),
    ("c_per_um_error_ff", "{:.2e}", lambda row: row[4].slope_error),
    ("c0_ff", "{:.4f}", lambda row: row[4].intercept),
    ("c0_error_ff", "{:.4f}", lambda row: row[4].intercept_error),
]

# capacitance of line A that the length fit is made on
LENGTH_FIT_SOURCES = [
    ("cbcm", lambda r: r.point.c),
    ("ideal switches", lambda r: r.c_ideal),
    ("charge reference", lambda r: r.c_ref),
]


def table(columns, items):
    lines = [
        "| " + " | ".join(name for name, _, _ in columns) + " |",
        "|" + " --- |" * len(columns),
    ]
    for item in items:
        lines.append("| " + " | ".join(form.format(value(*item)) for _, form, value in columns) + " |")
    return "\n".join(lines)


def write_csv(path, columns, items):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([name for name, _, _ in columns])
        for item in items:
            writer.writerow([form.format(value(*item)) for _, form, value in columns])


def length_fits(structures, results):
    """C against length for each drawn cross-section with three lengths or more, and the others with their count."""
    shapes = {}
    for structure, result in zip(structures, results):
        shapes.setdefault((structure.kind, structure.width, structure.space), []).append(result)
    fits, left = [], []
    for shape, members in shapes.items():
        if len(members) < fit.LEAST_POINTS:
            left.append((shape, len(members)))
            continue
        lengths = [result.length for result in members]
        for label, capacitance in LENGTH_FIT_SOURCES:
            fits.append((*shape, label, fit.fit_line(lengths, [capacitance(result) for result in members])))
    return fits, left


def write_run(folder, structures, extractions, results, steps, condition, command, bench, kit, points,
              calibrations):
    """Every figure of one run into its folder: CSV tables and a Markdown summary."""
    folder = Path(folder)
    fits, left = length_fits(structures, results)
    sections = [
        ("Extraction", "extraction.csv", EXTRACTION_COLUMNS, list(zip(structures, extractions, kit, points))),
        ("CBCM", "cbcm.csv", CBCM_COLUMNS, [(result,) for result in results]),
        ("Step check", "cbcm_step.csv", STEP_COLUMNS, [(step,) for step in steps]),
        ("Length fit", "length_fit.csv", LENGTH_FIT_COLUMNS, [(row,) for row in fits]),
    ]

    pair = bench.pair
    summary = [
        f"# Run {folder.name}",
        "",
        f"`{command}` at {condition.corner}, {condition.vdd:g} V, {condition.temp:g} C. "
        f"Switch pair NMOS {pair.nmos_width:g} um and PMOS {pair.pmos_width:g} um wide, {pair.length:g} um long, "
        f"clock edges {bench.edge * 1e9:g} ns, dead time {bench.dead * 1e9:g} ns.",
        "",
    ]
    for calibration in calibrations:
        summary += [sidewall_sentence(calibration), ""]
    for title, name, columns, items in sections:
        write_csv(folder / name, columns, items)
        summary += [f"## {title}", "", table(columns, items), ""]
    for (kind, width, space), count in left:
        summary += [f"No length fit for {kind} {width:g} / {space:g} um: {count} length(s), "
                    f"and a fit needs {fit.LEAST_POINTS}.", ""]
    (folder / "summary.md").write_text("\n".join(summary))


def sidewall_sentence(calibration):
    rule, kit = calibration.rule, calibration.kit_rule
    return (f"{rule.layer} extracted with the calibrated sidewall rule a = {rule.a:.3f} aF/um, b = {rule.b:.3f} um "
            f"(the kit's is a = {kit.a:.3f} aF/um, b = {kit.b:.3f} um).")


AREA_COLUMNS = [
    ("name", "{}", lambda row: row[0]),
    ("plate", "{}", lambda row: row[1] + (f" over {row[2]}" if row[2] else " over substrate")),
    ("field_af_um2", "{:.2f}", lambda row: row[4]),
    ("min", "{:g}", lambda row: row[3][0]),
    ("target", "{:g}", lambda row: row[3][1]),
    ("max", "{:g}", lambda row: row[3][2]),
    ("inside", "{}", lambda row: "yes" if row[3][0] <= row[4] <= row[3][2] else "no"),
]


def write_field(folder, command, plate, areas, sections):
    """The field reference run: solver checks, fitted rules and every structure against the field."""
    folder = Path(folder)
    summary = [
        f"# Run {folder.name}",
        "",
        f"Written by `{command}` (fimra/report.py) on the typical ITF stack. "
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
    (folder / "summary.md").write_text("\n".join(summary))
