import argparse
import dataclasses
import math
import os
import shlex
import sys
import time
from pathlib import Path

from fimra import (FimraError, cache, calibrate, cbcm, cells, chain, corners, extract, factors, field, fit, handcalc,
                   kit, layout, liberty, predict, ring, sample, speed, spice, sta, stage, window, wirecorners, wires)
from fimra.reports import chain as chain_report
from fimra.reports import corners as corners_report
from fimra.reports import ring as ring_report
from fimra.reports import field as field_report
from fimra.reports import stage as stage_report
from fimra.reports import sweeps as sweep_report
from fimra.reports import wire_models as wire_report
from fimra.run import PACKAGE_ROOT, Part, Run, RunError, Stopped, first_line, write_summary
from fimra.tables import table

# the lists shipped beside the package, so a run from any folder finds them
DEFAULT_STRUCTURES = str(PACKAGE_ROOT / "structures" / "metal2.toml")
DEFAULT_PLAN = str(PACKAGE_ROOT / "structures" / "field.toml")

# the project's pending list, which names each wire model left out
PENDING = Path("signoff") / "pending"

# Clock edge of the CBCM bench in ns. Under 0.1 ns the switch charge of the 50 um line takes most of
# its error bound, and over 100 ns the capped step check of the 2000 um line nears the session's
# point limit.
EDGE_LIMITS = (0.1, 100.0)


def calibrations(plan_path, layers, folder, cap="typ", cache_folder=None):
    """The checked sidewall calibration of each layer at the CAP corner, keyed by layer, the kit's typical stack and
    the calibrations' cache keys."""
    return wires.calibrations(calibrate.read_plan(plan_path), layers, folder, cap, cache_folder)


def read_list(arguments):
    """The structures of the list, at the lengths asked for, and a warning for each one under the kit's minimum."""
    structures = layout.read_structures(arguments.structures)
    if arguments.lengths:
        structures = layout.at_lengths(structures, arguments.lengths)
    warnings = layout.below_minimum(structures)
    for warning in warnings:
        print(f"warning: {warning}", file=sys.stderr)
    return structures, warnings


def build_structures(arguments, folder, corner):
    """The list's structures, each drawn and extracted at the wire corner with its layer's calibrated tech."""
    structures, _ = read_list(arguments)
    stack, calibrated, keys = calibrations(arguments.plan, {structure.layer for structure in structures}, folder,
                                           corner.cap, arguments.cache)
    extractions = wires.extract_all(structures, calibrated, folder, corner, arguments.cache, keys)
    return structures, extractions, stack, calibrated


def beside(structures, stack, calibrated, folder):
    """Kit-rule extraction of each structure and the field solution of each line pair, for the report only.

    A comb has no field solution of its own, because the line pair's cross-section leaves out its spines,
    finger ends and the fingers on both sides.
    """
    kit = calibrate.measure(structures, Path(folder) / "field", extract.default_magicrc(), "kit")
    points = []
    for structure in structures:
        if structure.kind != "parallel_lines":
            points.append(None)
            continue
        calibration = calibrated[structure.layer]
        key = (structure.layer, structure.width, structure.space)
        if key not in calibration.points:
            calibration.points.update(calibrate.solve_points(calibration.stack, calibration.plan,
                                                             [(structure.width, structure.space)],
                                                             delta=calibration.delta))
        points.append(calibration.points[key])
    return kit, points


def bench_setup(arguments):
    pair = cbcm.SwitchPair()
    if arguments.switch:
        nmos, pmos = arguments.switch
        pair = cbcm.SwitchPair(nmos_width=nmos, pmos_width=pmos)
    edge = arguments.edge * 1e-9 if arguments.edge is not None else cbcm.Bench().edge
    return cbcm.Bench(pair=pair, edge=edge)


def sweep_plans(structures, extractions, condition, runs, bench):
    r_switch = cbcm.switch_resistance(condition, runs, bench)
    return r_switch, cbcm.plan_sweeps(structures, extractions, r_switch, bench)


def run(arguments):
    command = arguments.command_line
    bench = bench_setup(arguments)
    structures, warnings = read_list(arguments)
    library, planned, chain_notes = plan_chain(arguments.corner, arguments.cells, structures)
    rows = sample.rows()
    with Run(Path("build"), command, progress=sys.stderr) as this:
        work = this.work
        with this.stage("corner header"):
            condition = corners.condition(work / "headers", arguments.corner)
        wire_corner = condition.wire
        with this.stage("sidewall calibration"):
            stack, calibrated, keys = calibrations(arguments.plan, {structure.layer for structure in structures}, work,
                                                   wire_corner.cap, arguments.cache)
        with this.stage("drawing and extraction"):
            extractions = wires.extract_all(structures, calibrated, work, wire_corner, arguments.cache, keys)
        with this.stage("kit-rule extraction and field solutions"):
            kit, points = beside(structures, stack, calibrated, work)
        with this.stage("switch resistance and window plans"):
            r_switch, plans = sweep_plans(structures, extractions, condition, work / "runs", bench)
        with this.stage("leak-free sweeps, ideal switches and charge reference"):
            results = cbcm.measure(structures, extractions, condition, work / "runs", plans, arguments.workers, bench)
        with this.stage("leaky sweeps"):
            leaky = cbcm.measure(structures, extractions, condition, work / "runs", plans, arguments.workers, bench,
                                 leaky=True, ideal=False, reference=False)
            leaky = [dataclasses.replace(sweep, c_ref=result.c_ref) for sweep, result in zip(leaky, results)]
        with this.stage("step check"):
            steps = cbcm.check_steps(structures, extractions, condition, work / "runs", plans, arguments.workers,
                                     bench)
        hand = hand_estimates(structures, calibrated)
        with this.stage("sweep report"):
            sweeps = sweep_report.write_sweep_files(this.folder, command, structures, extractions, results, leaky,
                                                    steps, condition, bench, kit, points, hand)
            worsts, sampled_misses = sample.judge(rows, sampled_figures(results, leaky, steps))
            sampled = sweep_report.write_sampled(this.folder, worsts, sampled_misses)
        with this.stage("wire corners"):
            corner_part = wire_corners(this.folder, structures, extractions, results, calibrated, keys, wire_corner,
                                       work, arguments.cache)
        with this.stage("wire models and factor tests"):
            wire = factors.measure(structures, extractions, work / "runs", arguments.workers)
        with this.stage("wire-model report"):
            wire_part = Part(*wire_report.write_wire_models(this.folder, command, *wire, this.folder.name,
                                                              condition.corner, structures))
        with this.stage("driver cells and chain"):
            drivers = chain.measure(library, planned, structures, extractions, condition, work / "runs",
                                    arguments.workers)
        with this.stage("stage report"):
            stage_part = Part(*stage_report.write_stage(this.folder, command, library, drivers, condition.corner,
                                                         chain_notes + drivers.notes))
        with this.stage("OpenSTA chain"):
            timed = sta.measure(library.path, drivers, work / "sta")
        with this.stage("extracted cells"):
            extracted, charges, differences = extracted_cells(drivers, condition, work, arguments.workers)
        with this.stage("chain report"):
            timing_missed = sta.misses(timed.comparisons)
            written = chain_report.write_spef_set(this.folder, timed, timing_missed)
            chain_part = Part(*chain_report.write_chain(this.folder, command, library, timed.comparisons,
                                                        timing_missed, written, condition.corner, charges,
                                                        differences))
        with this.stage("rings"):
            rings, periods, kit_rings, cell_rings = rings_of(library, drivers, structures, extracted, work,
                                                             arguments.workers, wire_corner)
        with this.stage("ring report"):
            predictions, against_wire, ring_notes = predictions_of(rings, drivers.jobs)
            ring_part = Part(*ring_report.write_ring(this.folder, command, rings, periods, predictions, against_wire,
                                                     ring_notes, kit_rings, cell_rings))
        notes = warnings + outside_calibration(structures, calibrated) + chain_notes + drivers.notes + ring_notes
        with this.stage("summary"):
            write_run_summary(this, condition, bench, r_switch, list(calibrated.values()), hand, notes,
                              [sweeps, sampled, corner_part, wire_part, stage_part, chain_part, ring_part])
    this.show()

    misses = sampled_misses + run_misses(results, leaky, bench, condition, sweeps.fits, hand, sweeps.left)
    misses += factor_misses(wire[1])
    misses += chain.load_check_misses(drivers.load_checks)
    if misses:
        raise SystemExit("\n".join(misses))


def wire_corners(folder, structures, extractions, results, calibrated, keys, wire, work, cache_folder):
    """C', C0 and R' of the lines at the run's wire corner, and of the consistent cross-section that shares its CAP
    corner, extracted again with the other RES corner."""
    rows = corners_report.corner_lines("paired", wire, structures, extractions, results)
    consistent = corners_report.consistent_corner(wire)
    lines = [structure for structure in structures if structure.kind == "parallel_lines"]
    text = ("The lines at the run's wire corner, from the RC netlists and the CBCM sweeps (corners.csv). "
            "The wire corner is the corner table's pairing, and no consistent cross-section shares it.")
    if consistent is not None:
        again = wires.extract_all(lines, calibrated, work / "consistent", consistent, cache_folder, keys)
        rows += corners_report.corner_lines("consistent", consistent, lines, again)
        text = ("The lines at the run's wire corner, from the RC netlists and the CBCM sweeps, and the consistent "
                f"cross-section with the same CAP corner, extracted again at RES corner {consistent.res} "
                f"(corners.csv). The CBCM was not run on the consistent cross-section.")
    if not rows:
        text += f" No line cross-section of the list has the {fit.LEAST_POINTS} lengths that a fit needs."
    return Part(["## Wire corners", "", text, "", corners_report.write_corners(folder, rows), ""], [])


def extracted_cells(drivers, condition, work, workers):
    """The input charge of each driver cell extracted from the kit's layout, and its chain on every wire, against
    the kit's netlists."""
    names = list(dict.fromkeys(run.cell for run in drivers.drivers))
    found = {name: cells.extract_cell(name, work / "cells") for name in names}
    charges = cells.input_charges(list(found.values()), condition, work / "runs", workers)
    jobs = [cells.CellChainJob(job, found[job.cell].path) for job in drivers.jobs]
    timings = spice.run_pool(cells.cell_chain_run, jobs, workers, work / "runs")
    differences = []
    for job, extracted in zip(drivers.jobs, timings):
        differences += cells.chain_differences(job.cell, job.line.name, drivers.timings[job.cell, job.line.name],
                                               extracted)
    return found, charges, differences


def rings_of(library, drivers, structures, extracted, work, workers, wire):
    """The ring of each cell and wire, its period against OpenSTA, and the same ring on the kit's Magic rule and
    with the extracted cells."""
    jobs = ring.jobs_of(drivers.jobs)
    driven = {job.line.name for job in jobs}
    kit_structures = [structure for structure in structures if structure.name in driven]
    kit_extractions = [extract.extract_structure(structure, work / "structures", work / "extract_kit",
                                                 magicrc=extract.default_magicrc(), corner=wire)
                       for structure in kit_structures]
    kit_lines = chain.lines_by_structure(kit_structures, kit_extractions)
    kit_jobs = [on_line(job, *kit_lines[job.line.name]) for job in jobs]
    cell_jobs = [dataclasses.replace(job, cells=extracted[job.cell].path) for job in jobs]
    found = spice.run_pool(ring.ring_run, jobs + kit_jobs + cell_jobs, workers, work / "runs")
    rings, kit_rings, cell_rings = found[:len(jobs)], found[len(jobs):2 * len(jobs)], found[2 * len(jobs):]
    periods = ring.against_sta(rings, {job.line.name: job.network for job in jobs}, library.path,
                               work / "sta_ring")
    return rings, periods, kit_rings, cell_rings


def on_line(job, line, network):
    """A ring job moved onto another extraction of its wire.

    The stage model's delays, which set the ring's stop time, belong to the first line, so they are scaled by the
    ratio of the wire capacitances where the new line is heavier: the kit's rule reads C_w up to about 1.5 times the
    calibrated one, and a ring that slow would run short of its cycles. The cell's own delay does not grow with
    C_w, so the scaled delays overstate the new ones and the ring runs a little longer than it needs.
    """
    scale = max(1.0, line.capacitance / job.line.capacitance)
    return dataclasses.replace(job, line=line, network=network,
                               delays={edge: delay * scale for edge, delay in job.delays.items()})


def predictions_of(rings, jobs):
    """The prediction of each cell that drives enough lengths, c against its line's 0.38 r c, and a note for each
    cell that does not."""
    predictions, wires, notes = [], {}, []
    for cell, pairs in ring.stage_delays(rings).items():
        try:
            found = predict.predict(cell, pairs)
        except predict.PredictionError as error:
            notes.append(f"no prediction for {cell}: {error}")
            continue
        predictions.append(found)
        mine = [job for job in jobs if job.cell == cell]
        per_micron = predict.line_per_micron([job.length for job in mine], [job.line.resistance for job in mine],
                                             [job.line.capacitance for job in mine])
        wires[cell] = predict.against_wire(found, *per_micron)
    return predictions, wires, notes


def write_run_summary(this, condition, bench, r_switch, calibrations, hand, notes, parts):
    """summary.md of a finished run, opened with the bench set-up and the notes of every stage."""
    sweeps = next(part for part in parts if isinstance(part, sweep_report.SweepPart))
    setup, paragraphs, unmade = sweep_report.run_opening(condition, bench, r_switch, calibrations, hand, sweeps)
    write_summary(this, setup, paragraphs, notes + unmade, parts)


def outside_calibration(structures, calibrated):
    """A note naming the structures whose width or space the sidewall fit does not cover."""
    notes = []
    for layer, calibration in calibrated.items():
        plan = calibration.plan
        outside = [structure.name for structure in structures
                   if structure.layer == layer and not plan.covers(structure)]
        if outside:
            notes.append(f"The {layer} sidewall rule was fitted on {plan.width:g} um lines at drawn spaces from "
                         f"{min(plan.fit_spaces):g} to {max(plan.fit_spaces):g} um, and row extraction_field judges "
                         f"it there only. These structures lie outside that range, so their extracted capacitance "
                         f"and total_field_ratio are not covered by it: {', '.join(outside)}.")
    return notes


def hand_estimates(structures, calibrated):
    """The hand estimate of C' for each parallel-lines cross-section of the list, in its layer's stack and printed
    width at the CAP corner of the calibration."""
    shapes = {(s.layer, s.width, s.space) for s in structures if s.kind == "parallel_lines"}
    return {shape: handcalc.line_capacitance(calibrated[shape[0]].stack, *shape, delta=calibrated[shape[0]].delta)
            for shape in sorted(shapes)}


def run_misses(results, leaky, bench, condition, fits, hand, left=()):
    """What fimra run refuses once its report is written, besides the rows of the sampled benches."""
    misses = []
    for sweep in results + leaky:
        where = f"{sweep.structure}, {'leaky' if sweep.leak else 'leak-free'}"
        try:
            leakage = sweep.fit.leakage_bound()
        except fit.SignFault as fault:
            misses.append(f"{where}: {fault}")
            continue
        misses += [f"{where}: {miss}" for miss in window.outside(sweep.plan, bench.edge, bench.dead, leakage,
                                                                 condition.vdd)]
    for sweep in leaky:
        if abs(sweep.intercept_ratio - 1) > cbcm.INTERCEPT_LIMIT:
            misses.append(f"{sweep.structure}: leaky intercept {sweep.fit.leakage * 1e9:.4g} nA is "
                          f"{sweep.intercept_ratio:.3f} of V / (2 R_leak) (limit 1 +/- {cbcm.INTERCEPT_LIMIT})")
    for kind, layer, width, space, label, line in fits:
        if kind == "parallel_lines" and label == "cbcm":
            ratio = line.slope / hand[(layer, width, space)].total
            if abs(ratio - 1) > handcalc.LIMIT:
                misses.append(f"C' {line.slope:.5f} fF/um of {layer} {width:g}/{space:g} um is {ratio:.3f} of the "
                              f"hand estimate (limit 1 +/- {handcalc.LIMIT})")
    misses += sweep_report.unmade_hand_checks(left)
    return misses


def factor_misses(comparisons):
    """A line for each judged factor comparison over its bound."""
    return [f"{c.figure} of {c.structure}: {c.quantity} {c.error_pct:+.2f}% against ngspice "
            f"(bound ratio {c.bound_ratio:.3f})"
            for c in comparisons if c.judged and c.figure in factors.FACTOR_FIGURES and c.bound_ratio > 1]


def bench(arguments):
    """Bench for signoff: one line a figure and structure, exit non-zero on any failure.

    A failure's whole text (a simulation's deck and log) goes to error.txt in the bench's folder.
    """
    work = Path(os.environ.get("SIGNOFF_DIR", "build/bench"))
    (work / "error.txt").unlink(missing_ok=True)
    try:
        run_bench(arguments, work)
        print(cache.TALLY.line(), file=sys.stderr)
    except FimraError as error:
        work.mkdir(parents=True, exist_ok=True)
        (work / "error.txt").write_text(f"{error}\n")
        raise RunError(f"bench {arguments.name} failed: {first_line(error)} "
                       f"(details: {work / 'error.txt'})") from error


def run_bench(arguments, work):
    if arguments.name == "field":
        field_bench(arguments, work)
        return
    if arguments.name == "factors":
        factors_bench(arguments, work)
        return
    if arguments.name == "chain":
        chain_bench(arguments, work)
        return
    if arguments.name == "ring":
        ring_bench(arguments, work)
        return
    condition = corners.condition(work / "headers", "typ")
    structures, extractions, _, _ = build_structures(arguments, work, condition.wire)
    bench_setting = cbcm.Bench()
    _, plans = sweep_plans(structures, extractions, condition, work / "runs", bench_setting)
    runs = work / "runs"

    if arguments.name == "cbcm_step":
        steps = cbcm.check_steps(structures, extractions, condition, runs, plans, arguments.workers)
        for step in steps:
            for name, value in step_figures(step):
                print(f"{name} = {value:.6g}")
        print(table(sweep_report.STEP_COLUMNS, [(step,) for step in steps]), file=sys.stderr)
        return

    options, figures, tables = SWEEP_BENCHES[arguments.name]
    results = cbcm.measure(structures, extractions, condition, runs, plans, arguments.workers, **options)
    for result in results:
        for name, value in figures(result):
            print(f"{name} = {value:.6g}")
    for columns, rows in tables:
        print(table(columns, rows(results)), file=sys.stderr)


def call(figure):
    return figure()


def cbcm_figures(result, attempt=call):
    yield "bound_ratio", result.bound_ratio
    for point, ratio in zip(result.points, result.point_bound_ratios):
        yield "bound_ratio", ratio
        yield "overlap_ps", point.overlap_ps
        yield "replica_ratio", point.c_replica / result.replica_hand
        yield "charge_margin", attempt(lambda: point.charge_margin)
    yield "signal_margin", attempt(result.signal_margin)
    yield "switch_charge", result.switch_charge


def leaky_figures(result, attempt=call):
    yield "bound_ratio", result.bound_ratio


def step_figures(step):
    yield "step_ratio", step.step_ratio


def each(results):
    return [(result,) for result in results]


# the sweep benches: what cbcm.measure runs, the figures printed a structure, and the tables on standard error
SWEEP_BENCHES = {
    "cbcm": ({}, cbcm_figures, [(sweep_report.CBCM_COLUMNS, each), (sweep_report.FIT_COLUMNS, each),
                                (sweep_report.SWEEP_COLUMNS, sweep_report.sweep_rows)]),
    "cbcm_leaky": ({"leaky": True, "ideal": False}, leaky_figures, [(sweep_report.LEAKY_COLUMNS, each)]),
}


def kept(figure):
    """The figure, or where it cannot be computed its error's text, for the judging to name."""
    try:
        return figure()
    except FimraError as error:
        return first_line(error)


def sampled_figures(results, leaky, steps):
    """The figures that the cbcm, cbcm_leaky and cbcm_step benches print, for each structure of the run."""
    figures = {name: {result.structure: list(SWEEP_BENCHES[name][1](result, kept)) for result in sweeps}
               for name, sweeps in (("cbcm", results), ("cbcm_leaky", leaky))}
    figures["cbcm_step"] = {}
    for step in steps:
        figures["cbcm_step"].setdefault(step.structure, []).extend(step_figures(step))
    return figures


def field_bench(arguments, work):
    """Solver plate and grid checks, then the calibrated rule at unseen spaces against the field solution, on the
    cross-section of the CAP corner."""
    cap = corners.condition(work / "headers", "typ").wire.cap
    stack = field.read_itf(field.default_itf())
    print(f"plate_ratio = {calibrate.plate_ratio():.6g}")
    rows, over = [], []
    for plan in calibrate.read_plan(arguments.plan):
        calibration, _ = wires.calibration_for(plan, stack, work / "field", cap, arguments.cache, checked=False)
        changes = calibrate.solver_changes(calibration.stack, plan, delta=calibration.delta)
        unseen = calibrate.unseen(calibration, work / "field")
        print(f"grid_change_pct = {changes['grid']:.4g}")
        print(f"boundary_change_pct = {changes['boundary']:.4g}")
        over += solver_misses(plan, changes)
        deviation, _ = calibration.confirmation
        print(f"rule_confirm_pct = {100 * deviation:.4g}")
        print(f"ground_confirm_pct = {100 * calibration.ground_confirmation:.4g}")
        rows += unseen
    error, structure, figure = calibrate.field_error(rows)
    print(f"field_error_pct = {error:.4g}")
    print(f"worst: {structure} ({figure})", file=sys.stderr)
    print(table(field_report.FIELD_COLUMNS, [(row,) for row in rows]), file=sys.stderr)
    if over:
        raise SystemExit("\n".join(over))


def factors_bench(arguments, work):
    """RC factors and model playback against ngspice on line A of every structure, extracted at the wire corner of
    the condition.

    A model that the pending list names for a structure at the condition's corner is left out of the playback
    figures, and must still miss there.
    """
    condition = corners.condition(work / "headers", "typ")
    listed = factors.listed_misses(PENDING, condition.corner)
    structures, extractions, _, _ = build_structures(arguments, work, condition.wire)
    _, comparisons = factors.measure(structures, extractions, work / "runs", arguments.workers)
    for comparison in comparisons:
        if not comparison.judged:
            continue
        if comparison.figure in factors.FACTOR_FIGURES:
            print(f"bound_ratio_{comparison.figure.removeprefix('factor_')} = {comparison.bound_ratio:.6g}")
        elif (comparison.figure, comparison.structure) not in listed:
            print(f"playback_bound_ratio = {comparison.bound_ratio:.6g}")
    print(table(wire_report.FACTOR_COLUMNS, [(comparison,) for comparison in comparisons]), file=sys.stderr)

    missed = factors.misses(comparisons)
    names = {structure.name for structure in structures}
    passing = sorted(f"{model}/{name}/{condition.corner}" for model, name in listed
                     if name in names and (model, name) not in missed)
    if passing:
        raise SystemExit(f"{PENDING} lists these as misses, and they now meet the bound: {', '.join(passing)}")


def library_of(corner, cells):
    """The kit's Liberty of a corner, with the named cells."""
    if corner not in corners.CORNERS:
        raise liberty.LibertyError(f"no Liberty is known for corner {corner!r}; known: {', '.join(corners.CORNERS)}")
    return liberty.read(liberty.library_path(corners.CORNERS[corner]), cells)


def driver_cells(corner, cells):
    """The Liberty of the corner with the driver cells, each found in it and in the kit's cell netlist as an
    inverter."""
    try:
        library = library_of(corner, cells)
        netlist = stage.netlist_cells()
        missing = [name for name in cells if name.lower() not in netlist]
        if missing:
            raise stage.StageError(f"{stage.cells_netlist()} has no subcircuit {', '.join(missing)}")
        for name in cells:
            chain.check_inverter(library.cells[name])
    except FimraError as error:
        raise stage.StageError(f"argument --cells: {first_line(error)}") from error
    return library


def hand_capacitance(stack):
    """Line A's capacitance in F by the hand estimate of its cross-section, which the run checks against C'."""
    def capacitance(structure):
        estimate = handcalc.line_capacitance(stack, structure.layer, structure.width, structure.space)
        return estimate.total * structure.length * 1e-15
    return capacitance


def plan_chain(corner, cells, structures):
    """The driver cells and the wires that each drives by the hand estimate, with a note for what is kept off."""
    library = driver_cells(corner, cells)
    planned = chain.drives(library, cells, structures, hand_capacitance(field.read_itf(field.default_itf())))
    notes = chain.drive_notes(planned, cells, "from the hand estimate")
    for note in notes:
        print(f"note: {note}", file=sys.stderr)
    return library, planned, notes


def driven_pairs(arguments, bench_name, corner):
    """The Liberty with the driver cells, the plan of the list's wires, and the (cell, structure) pairs driven.

    A bench refuses a list that leaves a cell without a wire, because it would have nothing to judge for it.
    """
    structures, _ = read_list(arguments)
    library, planned, _ = plan_chain(corner, arguments.cells, structures)
    driven = [drive for drive in planned if drive.driven]
    idle = [cell for cell in arguments.cells if not any(drive.cell == cell for drive in driven)]
    if idle:
        raise stage.StageError(f"{arguments.structures} gives {', '.join(idle)} no parallel lines inside "
                               f"max_capacitance, so the {bench_name} bench has nothing to judge")
    return structures, library, planned, {(drive.cell, drive.structure) for drive in driven}


def driven_lines(arguments, structures, planned, work, condition):
    """The driven parallel lines of the list, drawn and extracted with the calibrated rule at the condition's wire
    corner."""
    names = {drive.structure for drive in planned if drive.driven}
    structures = [structure for structure in structures if structure.name in names]
    _, calibrated, keys = calibrations(arguments.plan, {structure.layer for structure in structures}, work,
                                       condition.wire.cap, arguments.cache)
    return structures, wires.extract_all(structures, calibrated, work, condition.wire, arguments.cache, keys)


def chain_bench(arguments, work):
    """Stage model, pi playback and OpenSTA against the ngspice chain of each driver cell and wire.

    Every cell must drive a wire of the list. A cell and wire that the pending list names for a figure is left
    out of that figure's lines, and must still miss there.
    """
    condition = corners.condition(work / "headers", "typ")
    structures, library, planned, pairs = driven_pairs(arguments, "chain", condition.corner)
    listed = chain.listed_misses(PENDING, pairs, condition.corner)
    timing_listed = sta.listed_misses(PENDING, pairs, condition.corner)
    structures, extractions = driven_lines(arguments, structures, planned, work, condition)
    result = chain.measure(library, planned, structures, extractions, condition, work / "runs", arguments.workers)
    print(table(stage_report.CELL_CHECK_COLUMNS, [(check,) for check in result.checks]), file=sys.stderr)
    print(table(stage_report.LOAD_CHECK_COLUMNS, [(check,) for check in result.load_checks]), file=sys.stderr)

    worst = chain.worst_of_each(result.comparisons, lambda c: (c.figure, c.cell, c.structure, c.edge))
    for (figure, cell, structure, _), comparison in worst.items():
        if (figure, cell, structure) in listed:
            continue
        name = "stage_bound_ratio" if figure in chain.MODEL_FIGURES else "pi_bound_ratio"
        print(f"{name} = {comparison.bound_ratio:.6g}")
    print(table(stage_report.CHAIN_COLUMNS, [(c,) for c in result.comparisons]), file=sys.stderr)

    timed = sta.measure(library.path, result, work / "sta")
    print(table(chain_report.STA_COLUMNS, [(c,) for c in timed.comparisons]), file=sys.stderr)
    judged = [c for c in timed.comparisons if c.judged and (c.cell, c.structure) not in timing_listed]
    for name, rows in (("stage_error_pct", [c for c in judged if c.stage != "chain"]),
                       ("chain_error_pct", [c for c in judged if c.stage == "chain"])):
        if rows:
            print(f"{name} = {sta.worst(rows).error_pct:.6g}")

    missed = chain.misses(result.comparisons)
    passing = sorted(f"{figure}/{cell}/{structure}/{condition.corner}" for figure, cell, structure in listed
                     if (figure, cell, structure) not in missed)
    timing_missed = sta.misses(timed.comparisons)
    passing += sorted(f"chain/{cell}/{structure}/{condition.corner}" for cell, structure in timing_listed
                      if (cell, structure) not in timing_missed)
    failures = [f"no chain: {note}" for note in result.notes]
    failures += chain.load_check_misses(result.load_checks)
    if passing:
        failures.append(f"{PENDING} lists these as misses, and they now meet the bound: {', '.join(passing)}")
    if failures:
        raise SystemExit("\n".join(failures))


def ring_bench(arguments, work):
    """Ring period against OpenSTA, and the stage delay against length predicted at each unseen inner length."""
    condition = corners.condition(work / "headers", "typ")
    structures, library, planned, _ = driven_pairs(arguments, "ring", condition.corner)
    structures, extractions = driven_lines(arguments, structures, planned, work, condition)
    ready = chain.prepare(library, planned, structures, extractions, condition, work / "runs", arguments.workers)
    rings = spice.run_pool(ring.ring_run, ring.jobs_of(ready.jobs), arguments.workers, work / "runs")
    periods = ring.against_sta(rings, {job.line.name: job.network for job in ready.jobs}, library.path,
                               work / "sta")
    print(table(ring_report.PERIOD_COLUMNS, [(c,) for c in periods]), file=sys.stderr)
    print(f"period_error_pct = {ring.worst(periods).error_pct:.6g}")

    predictions = [predict.predict(cell, pairs) for cell, pairs in ring.stage_delays(rings).items()]
    print(table(ring_report.HELD_OUT_COLUMNS, [(held,) for found in predictions for held in found.held_out]),
          file=sys.stderr)
    print(f"prediction_bound_ratio = {predict.worst_prediction(predictions).bound_ratio:.6g}")
    failures = [f"no chain: {note}" for note in ready.notes]
    failures += chain.load_check_misses(ready.load_checks)
    if failures:
        raise SystemExit("\n".join(failures))


def solver_misses(plan, changes):
    limits = {"grid": calibrate.GRID_LIMIT_PCT, "boundary": calibrate.BOUNDARY_LIMIT_PCT}
    return [f"{plan.layer}: {name} change {change:.3f}% is over {limits[name]}%"
            for name, change in changes.items() if change > limits[name]]


def field_run(arguments):
    """Field reference, calibration and every comparison into a run folder, at the CAP corner of a corner."""
    cap = corners.corner_named(arguments.corner).wire.cap
    with Run(Path("build"), arguments.command_line, progress=sys.stderr) as this:
        with this.stage("ITF and plate check"):
            stack = field.read_itf(field.default_itf())
            plate = calibrate.plate_ratio()
        sections = []
        for plan in calibrate.read_plan(arguments.plan):
            with this.stage(f"{plan.layer} field solutions, calibration and comparisons"):
                # magic runs in child processes, so this counts the solves and fits of the layer
                start = time.process_time()
                changes, calibration, rows = calibrate.judge(plan, stack, this.work / "field", full=True, cap=cap)
                calibration.check()
                seconds = time.process_time() - start
                rows = calibrate.with_kit(rows, this.work / "field", extract.default_magicrc())
                sections.append((calibration, changes, rows, seconds))
        with this.stage("area capacitance"):
            # in the stack of the corner, which the calibration of Metal2 made
            moved = next((c.stack for c, _, _, _ in sections if c.plan.layer == wirecorners.LAYER), stack)
            areas = [(name, layer, below, spec, calibrate.area_capacitance(moved, layer, below))
                     for name, layer, below, spec in calibrate.AREA_CAPACITANCE]
        with this.stage("report"):
            field_report.write_field(this, plate, areas, sections, cap)
    this.show()
    over = [miss for calibration, changes, _, _ in sections for miss in solver_misses(calibration.plan, changes)]
    if over:
        raise SystemExit("\n".join(over))


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not a finite number")
    return value


def widths(text):
    """NMOS and PMOS switch widths in um, each at least the kit's least width of its model."""
    words = text.split(",")
    if len(words) != 2:
        raise argparse.ArgumentTypeError(f"'{text}' is not two widths NMOS,PMOS in um")
    values = [number(word) for word in words]
    for value, model in zip(values, cbcm.SWITCH_MODELS):
        least = kit.mos_minimum_width(model)
        if value < least:
            raise argparse.ArgumentTypeError(f"{value:g} um is below the kit's least {model} width of {least:g} um")
    return values


def edge(text):
    """Clock edge in ns, inside EDGE_LIMITS."""
    value = number(text)
    low, high = EDGE_LIMITS
    if not low <= value <= high:
        raise argparse.ArgumentTypeError(f"{value:g} ns is outside {low:g} to {high:g} ns")
    return value


def lengths(text):
    """One length in um, positive and on the drawing grid."""
    value = number(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{value:g} um is not a positive length")
    if abs(round(value / layout.DATABASE_UNIT) * layout.DATABASE_UNIT - value) > 1e-9:
        raise argparse.ArgumentTypeError(f"{value:g} um is off the {layout.DATABASE_UNIT:g} um drawing grid")
    return value


def workers(text):
    """A count of simulator processes, from one to the pool the machine allows."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
    most = spice.pool_size()
    if not 1 <= value <= most:
        raise argparse.ArgumentTypeError(f"{value} is outside 1 to {most}, the processes this machine allows "
                                         f"(one a core, at most one for every 2 GB)")
    return value


def existing(text):
    path = Path(text)
    if not path.is_file():
        raise argparse.ArgumentTypeError(f"'{text}' is not a file")
    return text


def parser():
    top = argparse.ArgumentParser(prog="fimra")
    commands = top.add_subparsers(dest="command", required=True)

    run_parser = commands.add_parser("run", help="every built stage on a structure list")
    run_parser.add_argument("--corner", default="typ", choices=sorted(corners.CORNERS))
    run_parser.add_argument("--edge", type=edge, help="clock edge in ns (default 4)")
    run_parser.add_argument("--switch", type=widths, help="switch widths NMOS,PMOS in um (default 0.15,0.3)")
    run_parser.set_defaults(function=run)

    bench_parser = commands.add_parser("bench", help="a sign-off bench, printing its figures")
    bench_parser.add_argument("name", choices=["cbcm", "cbcm_step", "cbcm_leaky", "field", "factors", "chain", "ring"])
    bench_parser.set_defaults(function=bench)

    field_parser = commands.add_parser("field", help="field reference and sidewall calibration with every comparison")
    field_parser.add_argument("--plan", type=existing, default=DEFAULT_PLAN, help="calibration plan in TOML")
    field_parser.add_argument("--corner", default="typ", choices=sorted(corners.CORNERS),
                              help="corner whose CAP corner the stack and the calibration take (default typ)")
    field_parser.set_defaults(function=field_run)

    speed_parser = commands.add_parser("speed", help="session load time against one ngspice process a point")
    speed.add_arguments(speed_parser)
    speed_parser.set_defaults(function=speed.run)

    for sub in (run_parser, bench_parser):
        sub.add_argument("--plan", type=existing, default=DEFAULT_PLAN, help="calibration plan in TOML")
        sub.add_argument("--structures", type=existing, default=DEFAULT_STRUCTURES)
        sub.add_argument("--lengths", type=lengths, nargs="+", help="run each kind of the list at these lengths in um")
        sub.add_argument("--workers", type=workers,
                         help="worker processes (default: one a core, at most one for every 2 GB)")
        sub.add_argument("--cells", nargs="+", default=list(stage.DRIVER_CELLS), metavar="CELL",
                         help="driver cells of the kit (default: " + " ".join(stage.DRIVER_CELLS) + ")")
        sub.add_argument("--cache", metavar="FOLDER",
                         help="keep the calibrations and extractions in FOLDER, keyed by their inputs, and take them "
                              "from it (default: none, every run builds its own)")
    return top


def main(argv=None):
    words = sys.argv[1:] if argv is None else list(argv)
    # A bench's figures go to standard output and its tables to standard error, and signoff reads both from one
    # file. A block-buffered standard output would be cut mid-line by a table written between two of its blocks.
    for stream in (sys.stdout, sys.stderr):
        if hasattr(stream, "reconfigure"):
            stream.reconfigure(line_buffering=True)
    try:
        options = parser()
        arguments = options.parse_args(words)
        given = getattr(arguments, "lengths", None) or []
        repeated = sorted({length for length in given if given.count(length) > 1})
        if repeated:
            options.error(f"argument --lengths: {', '.join(f'{length:g}' for length in repeated)} um given twice")
        named = getattr(arguments, "cells", None) or []
        twice = sorted({name for name in named if named.count(name) > 1})
        if twice:
            options.error(f"argument --cells: {', '.join(twice)} given twice")
        arguments.command_line = shlex.join(["fimra", *words])
        arguments.function(arguments)
    except Stopped as stopped:
        print(f"fimra: {stopped}", file=sys.stderr)
        raise SystemExit(130) from None
    except KeyboardInterrupt:
        print("fimra: stopped by Ctrl-C", file=sys.stderr)
        raise SystemExit(130) from None
    except FimraError as error:
        raise SystemExit(f"fimra: {first_line(error)}") from None
    except OSError as error:
        if error.filename is None:
            raise
        raise SystemExit(f"fimra: {error.filename}: {error.strerror}") from None
