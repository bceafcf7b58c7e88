from dataclasses import dataclass
from pathlib import Path

from fimra import cbcm, fit, plots, window, wirecorners
from fimra.reports.field import sidewall_sentence
from fimra.run import Part
from fimra.tables import LENGTH_COLUMN, NAN, named, table, write_csv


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
    ("c_sub_field_ff", "{:.4f}", lambda s, e, k, p: p.ground * s.length * 1e-3 if p else NAN),
    ("c_ab_field_ff", "{:.4f}", lambda s, e, k, p: p.coupling * s.length * 1e-3 if p else NAN),
    ("total_field_ratio", "{:.4f}", lambda s, e, k, p: e.figures.capacitance / (p.total * s.length * 1e-18)
     if p else NAN),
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


CBCM_COLUMNS = [
    ("structure", "{}", lambda r: r.structure),
    ("length_um", "{:g}", lambda r: r.length),
    ("c_ff", "{:.4f}", lambda r: r.c),
    ("c_error_ff", "{:.2e}", lambda r: r.fit.c_error),
    ("c_ref_ff", "{:.4f}", lambda r: r.c_ref),
    ("c_netlist_ff", "{:.4f}", lambda r: r.c_netlist),
    ("ref_deviation_pct", "{:+.5f}", lambda r: r.reference_deviation * 100),
    ("error_pct", "{:+.3f}", lambda r: r.error_pct),
    ("bound_ratio", "{:.3f}", lambda r: r.bound_ratio),
    ("worst_point_ratio", "{:.3f}", lambda r: max(r.point_bound_ratios)),
    ("middle_hz", "{:.4g}", lambda r: r.point.frequency),
    ("c_middle_ff", "{:.4f}", lambda r: r.point.c),
    ("c_ideal_ff", "{:.4f}", lambda r: r.c_ideal),
    ("switch_charge_ff", "{:.4f}", lambda r: r.switch_charge),
    ("replica_ratio", "{:.3f}", lambda r: r.replica_ratio),
    ("overlap_ps", "{:.3g}", lambda r: max(point.overlap_ps for point in r.points)),
    ("charge_margin", "{:.3f}", lambda r: r.charge_margin),
]


# one row a sweep point
SWEEP_COLUMNS = [
    ("structure", "{}", lambda r, p, e: r.structure),
    ("variant", "{}", lambda r, p, e: "leaky" if r.leak else "leak-free"),
    ("length_um", "{:g}", lambda r, p, e: r.length),
    ("frequency_hz", "{:.4g}", lambda r, p, e: p.frequency),
    ("current_na", "{:.5g}", lambda r, p, e: p.current * 1e9),
    ("residual_na", "{:+.3g}", lambda r, p, e: e * 1e9),
    ("c_dividing_ff", "{:.4f}", lambda r, p, e: p.c),
    ("dividing_error_pct", "{:+.3f}", lambda r, p, e: (p.c - r.c_ref) / r.c_ref * 100),
    ("c_replica_ff", "{:.4f}", lambda r, p, e: p.c_replica),
    ("overlap_ps", "{:.3g}", lambda r, p, e: p.overlap_ps),
    ("far_residual_mv", "{:.3g}", lambda r, p, e: p.residual * 1e3),
    ("charge_margin", "{:.3f}", lambda r, p, e: p.charge_margin),
]


def sweep_rows(results):
    return [(result, point, residual) for result in results
            for point, residual in zip(result.points, result.fit.line.residuals)]


# one row a sweep, leak-free or leaky
FIT_COLUMNS = [
    ("structure", "{}", lambda r: r.structure),
    ("variant", "{}", lambda r: "leaky" if r.leak else "leak-free"),
    ("length_um", "{:g}", lambda r: r.length),
    ("lowest_hz", "{:.4g}", lambda r: r.plan.lowest),
    ("highest_hz", "{:.4g}", lambda r: r.plan.highest),
    ("c_ff", "{:.4f}", lambda r: r.c),
    ("c_error_ff", "{:.2e}", lambda r: r.fit.c_error),
    ("leakage_na", "{:+.4g}", lambda r: r.fit.leakage * 1e9),
    ("leakage_error_na", "{:.2g}", lambda r: r.fit.leakage_error * 1e9),
    ("leakage_bound_na", "{:.4g}", lambda r: r.fit.leakage_bound() * 1e9),
    ("signal_margin", "{:.4g}", lambda r: r.signal_margin()),
]


LEAKY_COLUMNS = [
    ("structure", "{}", lambda r: r.structure),
    ("length_um", "{:g}", lambda r: r.length),
    ("r_leak_mohm", "{:.4g}", lambda r: r.leak * 1e-6),
    ("c_ff", "{:.4f}", lambda r: r.c),
    ("c_error_ff", "{:.2e}", lambda r: r.fit.c_error),
    ("c_ref_ff", "{:.4f}", lambda r: r.c_ref),
    ("error_pct", "{:+.3f}", lambda r: r.error_pct),
    ("bound_ratio", "{:.3f}", lambda r: r.bound_ratio),
    ("intercept_na", "{:.4g}", lambda r: r.fit.leakage * 1e9),
    ("intercept_hand_na", "{:.4g}", lambda r: r.intercept_hand * 1e9),
    ("intercept_ratio", "{:.4f}", lambda r: r.intercept_ratio),
    ("dividing_low_pct", "{:+.2f}", lambda r: r.dividing_error_pct[0]),
    ("dividing_high_pct", "{:+.2f}", lambda r: r.dividing_error_pct[-1]),
]


PLAN_COLUMNS = [
    ("structure", "{}", lambda p, b: p.structure),
    ("r_switch_ohm", "{:.5g}", lambda p, b: p.r_switch),
    ("r_w_ohm", "{:.4g}", lambda p, b: p.r_wire),
    ("c_ff", "{:.4f}", lambda p, b: p.c * 1e15),
    ("tau_ns", "{:.4g}", lambda p, b: p.tau * 1e9),
    ("frequencies_mhz", "{}", lambda p, b: " ".join(f"{f * 1e-6:.4g}" for f in p.frequencies)),
    ("top_over_5tau", "{:.4f}", lambda p, b: window.conduction_time(p.highest, b.edge, b.dead)
     / (window.CHARGE_TIME_CONSTANTS * p.tau)),
]


STEP_COLUMNS = [
    *named("structure"),
    LENGTH_COLUMN,
    ("frequency_hz", "{:.6g}", lambda r: r.frequency),
    ("c_ff", "{:.4f}", lambda r: r.c),
    ("c_capped_ff", "{:.4f}", lambda r: r.c_capped),
    ("step_ratio", "{:.4f}", lambda r: r.step_ratio),
    ("c_replica_ff", "{:.4f}", lambda r: r.c_replica),
]


LENGTH_FIT_COLUMNS = [
    ("kind", "{}", lambda row, hand: row[0]),
    ("layer", "{}", lambda row, hand: row[1]),
    ("width_um", "{:g}", lambda row, hand: row[2]),
    ("space_um", "{:g}", lambda row, hand: row[3]),
    ("capacitance", "{}", lambda row, hand: row[4]),
    ("c_per_um_ff", "{:.5f}", lambda row, hand: row[5].slope),
    ("c_per_um_error_ff", "{:.2e}", lambda row, hand: row[5].slope_error),
    ("c0_ff", "{:.4f}", lambda row, hand: row[5].intercept),
    ("c0_error_ff", "{:.4f}", lambda row, hand: row[5].intercept_error),
    ("hand_ratio", "{:.3f}", lambda row, hand: row[5].slope / hand.total if hand else NAN),
]


# capacitance of line A that the length fit is made on
LENGTH_FIT_SOURCES = [
    ("cbcm", lambda r: r.c),
    ("cbcm dividing, middle point", lambda r: r.point.c),
    ("ideal switches", lambda r: r.c_ideal),
    ("charge reference", lambda r: r.c_ref),
]


def length_fits(structures, results, sources=LENGTH_FIT_SOURCES):
    """C against length for each drawn cross-section with three lengths or more, and the others with their count."""
    shapes = {}
    for structure, result in zip(structures, results):
        shapes.setdefault((structure.kind, structure.layer, structure.width, structure.space), []).append(result)
    fits, left = [], []
    for shape, members in shapes.items():
        if len(members) < fit.LEAST_POINTS:
            left.append((shape, len(members)))
            continue
        lengths = [result.length for result in members]
        for label, capacitance in sources:
            fits.append((*shape, label, fit.fit_line(lengths, [capacitance(result) for result in members])))
    return fits, left


def unmade_hand_checks(left):
    """A sentence for each line cross-section whose C' could not be fitted, so was not compared with its hand
    estimate."""
    return [f"C' of {kind} {layer} {width:g} / {space:g} um was not compared with its hand estimate, because the run "
            f"has {count} length(s) of it and a length fit needs {fit.LEAST_POINTS}"
            for (kind, layer, width, space), count in left if kind == "parallel_lines"]


def corner_sentence(condition):
    wire = condition.wire
    res, cap = wirecorners.res_corner(wire.res), wirecorners.cap_corner(wire.cap)
    return (f"The switches and the wires follow the corner. The MOS models, the supply and the temperature are those "
            f"of {condition.corner}. R_w is RSMET2 of RES corner {wire.res} ({res.sheet_resistance * 1000:g} "
            f"mohm/sq) over the width printed {res.width_delta * 1000:+g} nm from the drawn one, at "
            f"{wire.temp:g} C ({wirecorners.temperature_factor(wire.temp):.4f} of its value at "
            f"{wirecorners.REFERENCE_TEMPERATURE:g} C). C is extracted with the calibration of CAP corner "
            f"{wire.cap}, whose cross-section prints {cap.width_delta * 1000:+g} nm wide with "
            f"{cap.thickness_factor:.4f} of the typical Metal2 thickness.")


# a leak-free intercept read again without the top point, and with the lowest point at its capped-step value
INTERCEPT_COLUMNS = [
    ("structure", "{}", lambda r: r.structure),
    ("length_um", "{:g}", lambda r: r.sweep.length),
    ("leakage_na", "{:+.4g}", lambda r: r.sweep.fit.leakage * 1e9),
    ("leakage_errors", "{:+.2f}", lambda r: r.sweep.fit.leakage / r.sweep.fit.leakage_error),
    ("without_top_na", "{:+.4g}", lambda r: r.without_top.leakage * 1e9),
    ("without_top_errors", "{:+.2f}", lambda r: r.without_top.leakage / r.without_top.leakage_error),
    ("capped_low_na", "{:+.4g}", lambda r: r.capped_low.leakage * 1e9 if r.capped_low else NAN),
    ("capped_low_errors", "{:+.2f}", lambda r: r.capped_low.leakage / r.capped_low.leakage_error
     if r.capped_low else NAN),
]


def intercept_rows(results, steps):
    """Each leak-free sweep fitted again without its top point, and, where the step check ran at its lowest
    frequency, with that point's current moved to the capped-step reading."""
    capped = {(step.structure, step.frequency): step for step in steps}
    rows = []
    for result in results:
        frequencies, currents, vdd = result.fit.frequencies, list(result.fit.currents), result.fit.vdd
        top = frequencies.index(max(frequencies))
        without_top = fit.fit_frequency(frequencies[:top] + frequencies[top + 1:], currents[:top] + currents[top + 1:],
                                        vdd)
        low = frequencies.index(min(frequencies))
        step = capped.get((result.structure, frequencies[low]))
        capped_low = None
        if step is not None:
            currents[low] += (step.c_capped - step.c) * 1e-15 * vdd * frequencies[low]
            capped_low = fit.fit_frequency(frequencies, currents, vdd)
        rows.append(InterceptRow(result.structure, result, without_top, capped_low))
    return rows


@dataclass(frozen=True)
class InterceptRow:
    structure: str
    sweep: object
    without_top: fit.FrequencyFit
    capped_low: fit.FrequencyFit | None


@dataclass(frozen=True)
class SweepPart(Part):
    fits: list
    left: list


def write_sweep_files(folder, command, structures, extractions, results, leaky, steps, condition, bench, kit, points,
                      hand):
    """The extraction and every sweep figure into a run folder: CSV tables, sweeps.md and plots.

    Returns the summary's sections, the plots, the length fits and the cross-sections left without one, with
    their length counts.
    """
    folder = Path(folder)
    fits, left = length_fits(structures, results)
    leaky_fits, _ = length_fits(structures, leaky, LENGTH_FIT_SOURCES[:1])
    fits += [(*row[:4], f"{row[4]}, leaky", row[5]) for row in leaky_fits]
    fit_rows = [(row, hand.get(row[1:4]) if row[0] == "parallel_lines" else None) for row in fits]
    sections = [
        ("Extraction", "extraction.csv", EXTRACTION_COLUMNS, list(zip(structures, extractions, kit, points))),
        ("Window plan", "plan.csv", PLAN_COLUMNS, [(result.plan, bench) for result in results]),
        ("CBCM", "cbcm.csv", CBCM_COLUMNS, [(result,) for result in results]),
        ("Frequency fits", "fit.csv", FIT_COLUMNS, [(result,) for result in results + leaky]),
        ("Leak-free intercepts", "intercept.csv", INTERCEPT_COLUMNS,
         [(row,) for row in intercept_rows(results, steps)]),
        ("Leaky variant", "leaky.csv", LEAKY_COLUMNS, [(result,) for result in leaky]),
        ("Sweep points", "sweep.csv", SWEEP_COLUMNS, sweep_rows(results + leaky)),
        ("Step check", "cbcm_step.csv", STEP_COLUMNS, [(step,) for step in steps]),
        ("Length fit", "length_fit.csv", LENGTH_FIT_COLUMNS, fit_rows),
    ]

    lines = []
    for title, name, columns, items in sections:
        write_csv(folder / name, columns, items)
        lines += [f"## {title}", "", table(columns, items), ""]
    for (kind, layer, width, space), count in left:
        lines += [f"No length fit for {kind} {layer} {width:g} / {space:g} um: {count} length(s), "
                  f"and a fit needs {fit.LEAST_POINTS}.", ""]
    for shape, estimate in hand.items():
        lines += [f"Hand estimate for {shape[0]} {shape[1]:g} / {shape[2]:g} um: plate {estimate.plate:.5f}, "
                  f"fringe {estimate.fringe:.5f} and coupling {estimate.coupling:.5f}, "
                  f"in all {estimate.total:.5f} fF/um.", ""]
    write_sweeps(folder, command, condition, results, leaky, fit_rows, hand)
    figures = plots.write_plots(folder, results, leaky, fits)
    return SweepPart(lines, figures, fits, left)


# one row a structure, leak-free and leaky side by side, for the short sweeps summary
SWEEPS_COLUMNS = [
    ("structure", "{}", lambda r, k: r.structure),
    ("length_um", "{:g}", lambda r, k: r.length),
    ("f_mhz", "{}", lambda r, k: f"{r.plan.lowest * 1e-6:.3g} to {r.plan.highest * 1e-6:.3g}"),
    ("c_ff", "{:.4f}", lambda r, k: r.c),
    ("c_error_ff", "{:.1e}", lambda r, k: r.fit.c_error),
    ("c_ref_ff", "{:.4f}", lambda r, k: r.c_ref),
    ("error_pct", "{:+.3f}", lambda r, k: r.error_pct),
    ("dividing_pct", "{}", lambda r, k: f"{min(r.dividing_error_pct):+.3f} to {max(r.dividing_error_pct):+.3f}"),
    ("leakage_na", "{}", lambda r, k: f"{r.fit.leakage * 1e9:+.3f} ± {r.fit.leakage_error * 1e9:.3f}"),
    ("signal_margin", "{:.4g}", lambda r, k: r.signal_margin()),
    ("charge_margin", "{:.3f}", lambda r, k: r.charge_margin),
    ("leaky_c_ff", "{:.4f}", lambda r, k: k.c),
    ("leaky_error_pct", "{:+.3f}", lambda r, k: k.error_pct),
    ("leaky_intercept_ratio", "{:.4f}", lambda r, k: k.intercept_ratio),
    ("leaky_dividing_pct", "{}", lambda r, k: f"{min(k.dividing_error_pct):+.2f} to {max(k.dividing_error_pct):+.2f}"),
]


def write_sweeps(folder, command, condition, results, leaky, fit_rows, hand):
    """The short summary of the sweeps: C, leakage and errors a structure, C' and C0 a cross-section."""
    folder = Path(folder)
    worst = max(results + leaky, key=lambda result: result.bound_ratio)
    summary = [
        f"# Sweeps of run {folder.name}",
        "",
        f"Written by `{command}` (fimra/reports/sweeps.py) at {condition.corner}, {condition.vdd:g} V, {condition.temp:g} C. "
        f"Each structure was swept over the {len(results[0].points)} frequencies of its window plan, leak-free and "
        f"with a resistor from line A's far end to ground that carries {100 * cbcm.LEAK_FRACTION:g}% of the signal "
        f"at the plan's centre. C is the slope of the current against frequency over V, and every error is against "
        f"the charge-integration reference of the same RC netlist. The dividing method's errors are those of its "
        f"lowest and highest point.",
        "",
        table(SWEEPS_COLUMNS, list(zip(results, leaky))),
        "",
        f"The largest bound ratio is {worst.bound_ratio:.3f} ({worst.structure}, "
        f"{'leaky' if worst.leak else 'leak-free'}).",
        "",
        "## C against length",
        "",
        table(LENGTH_FIT_COLUMNS, fit_rows),
        "",
    ]
    for shape, estimate in hand.items():
        summary += [f"The hand estimate for {shape[0]} {shape[1]:g} / {shape[2]:g} um is "
                    f"{estimate.total:.5f} fF/um (plate {estimate.plate:.5f}, fringe {estimate.fringe:.5f}, "
                    f"coupling {estimate.coupling:.5f}), from the printed cross-section and the typical ITF stack "
                    f"(fimra/handcalc.py).", ""]
    (folder / "sweeps.md").write_text("\n".join(summary))


def run_opening(condition, bench, r_switch, calibrations, hand, part):
    """The set-up sentence of a run's summary, the paragraphs under it, and a note for each C' left without its
    hand estimate."""
    pair = bench.pair
    setup = (f"at {condition.corner}, {condition.vdd:g} V, {condition.temp:g} C. "
             f"Switch pair NMOS {pair.nmos_width:g} um and PMOS {pair.pmos_width:g} um wide, {pair.length:g} um long, "
             f"clock edges {bench.edge * 1e9:g} ns, dead time {bench.dead * 1e9:g} ns. "
             f"The switch resistance of the window is {r_switch:.5g} ohm.")
    paragraphs = [corner_sentence(condition)] + [sidewall_sentence(calibration) for calibration in calibrations]
    unmade = unmade_hand_checks(part.left)
    if not hand:
        unmade.append("C' was compared with no hand estimate, because the list holds no parallel lines")
    return setup, paragraphs, [f"{line}." for line in unmade]


# one row a specification row of the sampled benches and side of its bound
SAMPLED_COLUMNS = [
    ("row", "{}", lambda w: w.row.name),
    ("figure", "{}", lambda w: w.row.key),
    ("bound", "{}", lambda w: w.row.bound_text()),
    ("side", "{}", lambda w: w.side),
    ("value", "{:.6g}", lambda w: w.value),
    ("structure", "{}", lambda w: w.structure),
    ("structures", "{}", lambda w: w.judged),
    ("verdict", "{}", lambda w: w.verdict),
]


def write_sampled(folder, worsts, misses):
    """sampled_rows.csv and the summary's section on the rows that signoff judges on the fixed sample."""
    write_csv(Path(folder) / "sampled_rows.csv", SAMPLED_COLUMNS, [(worst,) for worst in worsts])
    lines = ["## Rows of the sampled benches", "",
             "signoff runs the cbcm, cbcm_step and cbcm_leaky benches on the fixed sample structures/signoff.toml at "
             "typ, slow and fast. This run judges every structure of its list with the bounds of those rows, and the "
             "least or greatest value of each row over the list is below (sampled_rows.csv). A release needs a run "
             "with no miss here on the whole list at typ, slow and fast.", "",
             table(SAMPLED_COLUMNS, [(worst,) for worst in worsts]), ""]
    if misses:
        lines += ["Misses, which fail the run:", ""] + [f"- {miss}" for miss in misses] + [""]
    return Part(lines, [])
