from pathlib import Path

from fimra import chain, plots, stage, wiremodel
from fimra.tables import JUDGED_COLUMNS, LENGTH_COLUMN, entries, named, table, write_csv


DRIVER_COLUMNS = [
    ("cell", "{}", lambda run, edge, point, received, c_load: run.cell),
    ("edge", "{}", lambda run, edge, point, received, c_load: edge),
    ("load_ff", "{:.5g}", lambda run, edge, point, received, c_load: point.load * 1e15),
    ("delay_ps", "{:.6g}", lambda run, edge, point, received, c_load: point.delay * 1e12),
    ("slew_ps", "{:.6g}", lambda run, edge, point, received, c_load: point.slew * 1e12),
    ("input_slew_ps", "{:.6g}", lambda run, edge, point, received, c_load: point.input_slew * 1e12),
    ("with_delay_ps", "{:.6g}", lambda run, edge, point, received, c_load: received.delay * 1e12),
    ("with_input_slew_ps", "{:.6g}", lambda run, edge, point, received, c_load: received.input_slew * 1e12),
    ("c_l_ff", "{:.4f}", lambda run, edge, point, received, c_load: c_load * 1e15),
]


BRACKET_COLUMNS = [
    ("cell", "{}", lambda cell, edge, pair: cell),
    ("edge", "{}", lambda cell, edge, pair: edge),
    ("low_ff", "{:.5g}", lambda cell, edge, pair: pair.low.load * 1e15),
    ("high_ff", "{:.5g}", lambda cell, edge, pair: pair.high.load * 1e15),
    ("r_dr_ohm", "{:.5g}", lambda cell, edge, pair: pair.resistance),
    ("c_int_ff", "{:.4f}", lambda cell, edge, pair: pair.c_int * 1e15),
]


def liberty_capacitance(pin, edge):
    value = pin.rise_capacitance if edge == "rise" else pin.fall_capacitance
    return pin.capacitance if value is None else value


def capacitance_range(pin, edge):
    found = pin.rise_capacitance_range if edge == "rise" else pin.fall_capacitance_range
    return "none" if found is None else f"{found[0] * 1e15:.4g} to {found[1] * 1e15:.4g}"


PIN_COLUMNS = [
    ("cell", "{}", lambda run, pin, edge, loads: run.cell),
    ("input_edge", "{}", lambda run, pin, edge, loads: edge),
    ("c_l_least_ff", "{:.4f}", lambda run, pin, edge, loads: min(c for _, c in loads) * 1e15),
    ("c_l_greatest_ff", "{:.4f}", lambda run, pin, edge, loads: max(c for _, c in loads) * 1e15),
    ("c_out_ff", "{:.4f}", lambda run, pin, edge, loads: run.pin_capacitance[edge] * 1e15),
    ("c_half_ff", "{:.4f}", lambda run, pin, edge, loads: run.pin_half[edge] * 1e15),
    ("liberty_ff", "{:.4f}", lambda run, pin, edge, loads: liberty_capacitance(pin, edge) * 1e15),
    ("liberty_range_ff", "{}", lambda run, pin, edge, loads: capacitance_range(pin, edge)),
    ("c_out_over_liberty", "{:.3f}",
     lambda run, pin, edge, loads: run.pin_capacitance[edge] / liberty_capacitance(pin, edge)),
]


LOAD_CHECK_COLUMNS = [
    ("cell", "{}", lambda check: check.cell),
    ("edge", "{}", lambda check: check.edge),
    ("load_ff", "{:.5g}", lambda check: check.load * 1e15),
    ("c_l_ff", "{:.4f}", lambda check: check.c_load * 1e15),
    ("r_dr_ohm", "{:.5g}", lambda check: check.bracket.resistance),
    ("c_int_ff", "{:.4f}", lambda check: check.bracket.c_int * 1e15),
    ("ngspice_ps", "{:.6g}", lambda check: check.delay * 1e12),
    ("model_ps", "{:.6g}", lambda check: check.model * 1e12),
    ("error_pct", "{:+.3f}", lambda check: check.error_pct),
    ("swapped_error_pct", "{:+.3f}", lambda check: check.swapped_error_pct),
]


CELL_CHECK_COLUMNS = [
    ("cell", "{}", lambda check: check.cell),
    ("edge", "{}", lambda check: check.edge),
    ("load_ff", "{:.5g}", lambda check: check.load * 1e15),
    ("input_slew_ps", "{:.5g}", lambda check: check.input_slew * 1e12),
    ("ngspice_ps", "{:.5g}", lambda check: check.delay * 1e12),
    ("table_ps", "{:.5g}", lambda check: check.table * 1e12),
    ("error_pct", "{:+.2f}", lambda check: check.error_pct),
]


CHAIN_COLUMNS = [*named("cell", "edge"), LENGTH_COLUMN, *named("structure", "stage", "figure", "quantity"),
                 *JUDGED_COLUMNS]


SLEW_COLUMNS = [
    *entries("cell", "structure", "variant", "stage", "edge"),
    ("delay_ps", "{:.6g}", lambda key, timing: timing.delay * 1e12),
    ("input_slew_ps", "{:.6g}", lambda key, timing: timing.input_slew * 1e12),
    ("load_slew_ps", "{:.6g}", lambda key, timing: timing.load_slew * 1e12),
    ("near_delay_ps", "{:.6g}", lambda key, timing: timing.near_delay * 1e12),
    ("near_slew_ps", "{:.6g}", lambda key, timing: timing.near_slew * 1e12),
]


def slew_lines(timings):
    """Input slew of every compared stage of the chain of full RC netlists, one row a cell, wire and edge."""
    header = ["cell", "structure", "edge", *[f"stage {index} (ps)" for index in chain.COMPARED_STAGES]]
    lines = ["| " + " | ".join(header) + " |", "|" + " --- |" * len(header)]
    for (cell, structure), found in timings.items():
        for edge in stage.EDGES:
            slews = [f"{found['full', index, edge].input_slew * 1e12:.2f}" for index in chain.COMPARED_STAGES]
            lines.append("| " + " | ".join([cell, structure, edge, *slews]) + " |")
    return lines


STAGE_MODEL_COLUMNS = [
    ("cell", "{}", lambda m, t: m.cell),
    ("edge", "{}", lambda m, t: m.edge),
    ("length_um", "{:g}", lambda m, t: m.length),
    ("structure", "{}", lambda m, t: m.structure),
    ("r_w_ohm", "{:.4f}", lambda m, t: m.resistance),
    ("c_w_ff", "{:.4f}", lambda m, t: m.capacitance * 1e15),
    ("c_l_ff", "{:.4f}", lambda m, t: m.c_load * 1e15),
    ("low_ff", "{:.5g}", lambda m, t: m.bracket.low.load * 1e15),
    ("high_ff", "{:.5g}", lambda m, t: m.bracket.high.load * 1e15),
    ("r_dr_ohm", "{:.5g}", lambda m, t: m.bracket.resistance),
    ("c_int_ff", "{:.4f}", lambda m, t: m.bracket.c_int * 1e15),
    ("delay_ps", "{:.6g}", lambda m, t: m.delay * 1e12),
    ("d2m_ps", "{:.6g}", lambda m, t: m.d2m * 1e12),
    ("low_input_slew_ps", "{:.6g}", lambda m, t: m.bracket.low.input_slew * 1e12),
    ("high_input_slew_ps", "{:.6g}", lambda m, t: m.bracket.high.input_slew * 1e12),
    ("input_threshold_pct", "{:g}", lambda m, t: 100 * t.input[stage.opposite(m.edge)]),
    ("output_threshold_pct", "{:g}", lambda m, t: 100 * t.output[m.edge]),
    ("slew_lower_pct", "{:g}", lambda m, t: 100 * t.lower[stage.opposite(m.edge)]),
    ("slew_upper_pct", "{:g}", lambda m, t: 100 * t.upper[stage.opposite(m.edge)]),
    ("slew_derate", "{:g}", lambda m, t: t.derate),
]


# the figures of the summary's error table, each with the quantity it is judged or printed on
STAGE_FIGURES = [
    ("stage_model", "stage delay"),
    ("transfer_pi", "stage delay"),
    ("driving_pi", "near-end delay"),
    ("driving_pi", "near-end slew"),
    ("d2m", "stage delay"),
]


def header_facts(library):
    header = library.header
    rows = [("time unit", f"{header.time_unit:g} s"), ("capacitive load unit", f"{header.capacitance_unit:g} F")]
    for name, values in (("input_threshold_pct", header.input_threshold),
                         ("output_threshold_pct", header.output_threshold),
                         ("slew_lower_threshold_pct", header.slew_lower),
                         ("slew_upper_threshold_pct", header.slew_upper)):
        rows += [(f"{name}_{edge}", f"{100 * values[edge]:g}") for edge in stage.EDGES]
    rows.append(("slew_derate_from_library", f"{header.slew_derate:g}"))
    return ["| attribute | value |", "| --- | --- |", *[f"| {name} | {value} |" for name, value in rows]]


def stage_error_table(comparisons):
    """The worst comparison a cell, wire and figure over both edges and every compared stage."""
    groups = {}
    for c in comparisons:
        groups.setdefault((c.cell, c.structure, c.figure, c.quantity), []).append(c)
    header = ["cell", "structure", *[f"{figure} {quantity}" for figure, quantity in STAGE_FIGURES]]
    lines = ["| " + " | ".join(header) + " |", "|" + " --- |" * len(header)]
    for cell, structure in dict.fromkeys((c.cell, c.structure) for c in comparisons):
        cells = [cell, structure]
        for figure, quantity in STAGE_FIGURES:
            members = groups.get((cell, structure, figure, quantity))
            if not members:
                cells.append("none")
                continue
            worst = wiremodel.worst(members)
            cells.append(f"{worst.error_pct:+.2f}% ({worst.bound_ratio:.2f}, {worst.edge})")
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def write_stage(folder, command, library, result, corner, notes=()):
    """Driver runs, cell check, stage model, chain comparisons, histograms and the stage summary into a run folder.

    A cell and wire whose stage model misses its bound on either edge is left out of stage_models.csv.
    Returns the lines for the run's summary and the plots drawn.
    """
    folder = Path(folder)
    missed = chain.misses(result.comparisons)
    cells = {run.cell: library.cells[run.cell] for run in result.drivers}
    pins = {name: chain.pins(cell)[0] for name, cell in cells.items()}
    driver_rows = [(run, edge, point, received, c_load) for run in result.drivers for edge in stage.EDGES
                   for point, received, (_, c_load) in zip(run.points[edge], run.received[edge],
                                                           result.loads[run.cell, edge])]
    brackets = [(run.cell, edge, stage.Bracket(low, high)) for run in result.drivers for edge in stage.EDGES
                for low, high in zip(run.points[edge], run.points[edge][1:])]
    pin_rows = [(run, pins[run.cell], edge, result.loads[run.cell, edge]) for run in result.drivers
                for edge in stage.EDGES]
    load_checks = [(check,) for check in result.load_checks]
    written = [model for model in result.models if ("stage_model", model.cell, model.structure) not in missed]
    thresholds = stage.Thresholds.of(library.header)
    slews = [((cell, structure, *key), timing) for (cell, structure), found in result.timings.items()
             for key, timing in found.items()]

    write_csv(folder / "drivers.csv", DRIVER_COLUMNS, driver_rows)
    write_csv(folder / "brackets.csv", BRACKET_COLUMNS, brackets)
    write_csv(folder / "pins.csv", PIN_COLUMNS, pin_rows)
    write_csv(folder / "load_check.csv", LOAD_CHECK_COLUMNS, load_checks)
    write_csv(folder / "cell_check.csv", CELL_CHECK_COLUMNS, [(check,) for check in result.checks])
    write_csv(folder / "chain.csv", CHAIN_COLUMNS, [(c,) for c in result.comparisons])
    write_csv(folder / "slews.csv", SLEW_COLUMNS, slews)
    write_csv(folder / "stage_models.csv", STAGE_MODEL_COLUMNS, [(model, thresholds) for model in written])
    figures = plots.stage_error_histograms(folder, result.comparisons)

    overall = chain.worst_of_each(result.comparisons, lambda c: c.figure)
    worst_rows = [(overall[figure],) for figure in chain.MODEL_FIGURES + chain.PI_FIGURES if figure in overall]
    order = sorted(missed.values(), key=lambda c: (c.figure, c.cell, c.length, c.structure))
    misses = [f"- `{chain.miss_key(c, corner)}`: {c.figure} {c.quantity} {c.error_pct:+.2f}% ({c.edge}, stage {c.stage}, "
              f"bound ratio {c.bound_ratio:.2f})" for c in order]
    text = [
        f"# Driver cells and stage delay of run {folder.name}",
        "",
        f"Written by `{command}` (fimra/reports/stage.py). The cells are the kit's SPICE netlists, and every delay and "
        f"slew is measured at the thresholds of {library.path.name}, read from its header:",
        "",
        *header_facts(library),
        "",
        "## Cell check",
        "",
        f"Each cell drives entry {stage.CHECK_INDEX} (counted from 0) of the load index of the kit's delay table "
        f"from an identical cell on the same load, and the kit's table is read at the input slew that ngspice shows, "
        f"by linear interpolation in slew.",
        "",
        table(CELL_CHECK_COLUMNS, [(check,) for check in result.checks]),
        "",
        "## Driver resistance and internal capacitance",
        "",
        f"Each pair of neighbouring lumped loads of the driver runs ({stage.LOAD_COUNT} loads from "
        f"{stage.LEAST_LOAD * 1e15:g} fF to the cell's max_capacitance) gives R_dr and C_int. An edge names the "
        f"driving cell's output.",
        "",
        table(BRACKET_COLUMNS, brackets),
        "",
        "## Load capacitance",
        "",
        "C_L is the delay that a receiving cell adds to the driving cell on a lumped load over 0.69 R_dr of the "
        "bracket whose lower load is that load, for the receiving cell's input edge, and is what the stage model "
        "uses (drivers.csv has it at every load). C_out, the input charge of a lone cell over a full swing of its "
        "A pin over the supply, and C_half, the charge up to the pin's midpoint over half the supply, are printed "
        "beside and not used.",
        "",
        table(PIN_COLUMNS, pin_rows),
        "",
        "## Load check",
        "",
        f"The driving cell with its receiving cell on the geometric mean of the two lightest loads, against "
        f"0.69 R_dr (C_int + L + C_L) with the bracket and C_L that the stage model takes for that load. The limit "
        f"is {100 * stage.LOAD_CHECK_FRACTION:g}%, and a run that misses it fails. swapped_error_pct is the same "
        f"model with the other edge's C_L, printed and not judged.",
        "",
        table(LOAD_CHECK_COLUMNS, load_checks),
        "",
        "## Stage errors",
        "",
        f"Each entry is the worst of both edges and the {chain.COMPARED} compared stages of the ngspice chain "
        f"(full RC netlists), as the signed error, the bound ratio (over the larger of "
        f"{100 * wiremodel.ERROR_FRACTION:g}% and {wiremodel.ERROR_FLOOR * 1e12:g} ps) and the edge. The stage "
        f"model, the transfer pi to the load and the driving-point pi at the driver output are judged. D2M of R_dr "
        f"through the full RC netlist into C_L is printed and not judged.",
        "",
        *stage_error_table(result.comparisons),
        "",
        "## Worst of each judged figure",
        "",
        table(CHAIN_COLUMNS, worst_rows),
        "",
        "## Models left out",
        "",
        *(misses or ["None."]),
        "",
        "## Wires without a chain",
        "",
        f"A cell drives each parallel-lines structure of the list whose load stays inside the lumped loads of its "
        f"driver runs, from {stage.LEAST_LOAD * 1e15:g} fF to the max_capacitance of its output pin: before the run "
        f"by the hand estimate of C_w, alone and with the receiving cell's largest input capacitance in the Liberty, "
        f"and in the chain stage by the extracted C_w with C_L of the lightest load.",
        "",
        *([f"- {note}" for note in notes] or ["None."]),
        "",
        "## Slews",
        "",
        "Input slew of each compared stage of the chain of full RC netlists, an edge naming the stage's output "
        "(slews.csv has every variant and the delays).",
        "",
        *slew_lines(result.timings),
        "",
    ]
    (folder / "stage.md").write_text("\n".join(text))

    summary = ["## Driver cells and stage delay", "", "Cell check against the kit's table (stage.md).", "",
               table(CELL_CHECK_COLUMNS, [(check,) for check in result.checks]), "",
               "Load check of C_L (stage.md, load_check.csv).", "", table(LOAD_CHECK_COLUMNS, load_checks), "",
               "Worst of each judged figure against the ngspice chain (stage.md, chain.csv).", "",
               table(CHAIN_COLUMNS, worst_rows), "", "Models left out:", "", *(misses or ["None."]), ""]
    return summary, figures
