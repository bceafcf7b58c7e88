import argparse
import dataclasses
import os
import shlex
import sys
import time
from pathlib import Path

from fimra import calibrate, cbcm, corners, extract, field, fit, handcalc, layout, report, speed, window

DEFAULT_STRUCTURES = "structures/metal2.toml"
DEFAULT_PLAN = "structures/field.toml"


def calibrations(plan_path, layers, folder):
    """The checked sidewall calibration of each layer, keyed by layer."""
    plans = {plan.layer: plan for plan in calibrate.read_plan(plan_path)}
    stack = field.read_itf(field.default_itf())
    found = {}
    for layer in sorted(layers):
        if layer not in plans:
            raise SystemExit(f"{plan_path}: no calibration for {layer}")
        found[layer] = calibrate.calibrate(plans[layer], stack, Path(folder) / "field").check()
    return stack, found


def build_structures(arguments, folder):
    """Draw every structure and extract it with its layer's calibrated tech."""
    structures = layout.read_structures(arguments.structures)
    if arguments.lengths:
        structures = layout.at_lengths(structures, arguments.lengths)
    stack, calibrated = calibrations(arguments.plan, {structure.layer for structure in structures}, folder)
    extractions = []
    for structure in structures:
        layout.draw_structure(structure, Path(folder) / "structures")
        extractions.append(extract.extract_structure(structure, Path(folder) / "structures", Path(folder) / "extract",
                                                     magicrc=calibrated[structure.layer].magicrc))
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
        plan = calibrated[structure.layer].plan
        key = (structure.layer, structure.width, structure.space)
        if key not in calibrated[structure.layer].points:
            calibrated[structure.layer].points.update(
                calibrate.solve_points(stack, plan, [(structure.width, structure.space)]))
        points.append(calibrated[structure.layer].points[key])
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
    build = Path("build")
    command = arguments.command_line
    folder = report.run_folder(build / "report", command)
    condition = corners.condition(build / "headers", arguments.corner)
    bench = bench_setup(arguments)

    structures, extractions, stack, calibrated = build_structures(arguments, build)
    kit, points = beside(structures, stack, calibrated, build)
    r_switch, plans = sweep_plans(structures, extractions, condition, build / "runs", bench)
    results = cbcm.measure(structures, extractions, condition, build / "runs", plans, arguments.workers, bench)
    leaky = cbcm.measure(structures, extractions, condition, build / "runs", plans, arguments.workers, bench,
                         leaky=True, ideal=False, reference=False)
    leaky = [dataclasses.replace(sweep, c_ref=result.c_ref) for sweep, result in zip(leaky, results)]
    steps = cbcm.check_steps(structures, extractions, condition, build / "runs", plans, arguments.workers, bench)
    hand = hand_estimates(structures, stack)

    fits = report.write_run(folder, structures, extractions, results, leaky, steps, condition, command, bench,
                            kit, points, list(calibrated.values()), r_switch, hand)
    print((folder / "summary.md").read_text())
    print(f"report: {folder}")

    misses = run_misses(results, leaky, steps, bench, condition, fits, hand)
    if misses:
        raise SystemExit("\n".join(misses))


def hand_estimates(structures, stack):
    """The hand estimate of C' for each parallel-lines cross-section of the list."""
    shapes = {(s.layer, s.width, s.space) for s in structures if s.kind == "parallel_lines"}
    return {shape: handcalc.line_capacitance(stack, *shape) for shape in sorted(shapes)}


def run_misses(results, leaky, steps, bench, condition, fits, hand):
    """What fimra run refuses once its report is written."""
    misses = [f"free step misses the capped run: {step.structure} at {step.frequency:g} Hz ({step.step_ratio:.2f})"
              for step in steps if step.step_ratio > 1]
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
    return misses


def bench(arguments):
    """Bench for signoff: one line a figure and structure, exit non-zero on any failure."""
    work = Path(os.environ.get("SIGNOFF_DIR", "build/bench"))
    if arguments.name == "field":
        field_bench(arguments, work)
        return
    condition = corners.condition(work / "headers", "typ")
    structures, extractions, _, _ = build_structures(arguments, work)
    bench_setting = cbcm.Bench()
    _, plans = sweep_plans(structures, extractions, condition, work / "runs", bench_setting)
    runs = work / "runs"

    if arguments.name == "cbcm_step":
        steps = cbcm.check_steps(structures, extractions, condition, runs, plans, arguments.workers)
        for step in steps:
            print(f"step_ratio = {step.step_ratio:.6g}")
        print(report.table(report.STEP_COLUMNS, [(step,) for step in steps]), file=sys.stderr)
        return

    options, figures, tables = SWEEP_BENCHES[arguments.name]
    results = cbcm.measure(structures, extractions, condition, runs, plans, arguments.workers, **options)
    for result in results:
        for name, value in figures(result):
            print(f"{name} = {value:.6g}")
    for columns, rows in tables:
        print(report.table(columns, rows(results)), file=sys.stderr)


def cbcm_figures(result):
    yield "bound_ratio", result.bound_ratio
    for point, ratio in zip(result.points, result.point_bound_ratios):
        yield "bound_ratio", ratio
        yield "overlap_ps", point.overlap_ps
        yield "replica_ratio", point.c_replica / result.replica_hand
        yield "charge_margin", point.charge_margin
    yield "switch_charge", result.switch_charge


def each(results):
    return [(result,) for result in results]


# the sweep benches: what cbcm.measure runs, the figures printed a structure, and the tables on standard error
SWEEP_BENCHES = {
    "cbcm": ({}, cbcm_figures, [(report.CBCM_COLUMNS, each), (report.SWEEP_COLUMNS, report.sweep_rows)]),
    "fit": ({"ideal": False, "reference": False}, lambda result: [("signal_margin", result.signal_margin())],
            [(report.FIT_COLUMNS, each)]),
    "cbcm_leaky": ({"leaky": True, "ideal": False}, lambda result: [("bound_ratio", result.bound_ratio)],
                   [(report.LEAKY_COLUMNS, each)]),
}


def field_bench(arguments, work):
    """Solver plate and grid checks, then the calibrated rule at unseen spaces against the field solution."""
    stack = field.read_itf(field.default_itf())
    print(f"plate_ratio = {calibrate.plate_ratio():.6g}")
    rows, over = [], []
    for plan in calibrate.read_plan(arguments.plan):
        changes, calibration, unseen = calibrate.judge(plan, stack, work / "field")
        print(f"grid_change_pct = {changes['grid']:.4g}")
        print(f"boundary_change_pct = {changes['boundary']:.4g}")
        over += solver_misses(plan, changes)
        deviation, _ = calibration.confirmation
        print(f"rule_confirm_pct = {100 * deviation:.4g}")
        rows += unseen
    error, structure, figure = calibrate.field_error(rows)
    print(f"field_error_pct = {error:.4g}")
    print(f"worst: {structure} ({figure})", file=sys.stderr)
    print(report.table(report.FIELD_COLUMNS, [(row,) for row in rows]), file=sys.stderr)
    if over:
        raise SystemExit("\n".join(over))


def solver_misses(plan, changes):
    limits = {"grid": calibrate.GRID_LIMIT_PCT, "boundary": calibrate.BOUNDARY_LIMIT_PCT}
    return [f"{plan.layer}: {name} change {change:.3f}% is over {limits[name]}%"
            for name, change in changes.items() if change > limits[name]]


def field_run(arguments):
    """Field reference, calibration and every comparison into a run folder."""
    build = Path("build")
    folder = report.run_folder(build / "report", arguments.command_line)
    stack = field.read_itf(field.default_itf())
    plate = calibrate.plate_ratio()
    areas = [(name, layer, below, spec, calibrate.area_capacitance(stack, layer, below))
             for name, layer, below, spec in calibrate.AREA_CAPACITANCE]
    sections = []
    for plan in calibrate.read_plan(arguments.plan):
        # magic runs in child processes, so this counts the solves and fits of the layer
        start = time.process_time()
        changes, calibration, rows = calibrate.judge(plan, stack, build / "field", full=True)
        calibration.check()
        seconds = time.process_time() - start
        rows = calibrate.with_kit(rows, build / "field", extract.default_magicrc())
        sections.append((calibration, changes, rows, seconds))

    report.write_field(folder, arguments.command_line, plate, areas, sections)
    print((folder / "summary.md").read_text())
    print(f"report: {folder}")
    over = [miss for calibration, changes, _, _ in sections for miss in solver_misses(calibration.plan, changes)]
    if over:
        raise SystemExit("\n".join(over))


def widths(text):
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not NMOS,PMOS widths in um") from None
    if len(values) != 2 or not all(value > 0 for value in values):
        raise argparse.ArgumentTypeError(f"'{text}' is not two positive widths NMOS,PMOS in um")
    return values


def positive(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not value > 0:
        raise argparse.ArgumentTypeError(f"'{text}' is not positive")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fimra")
    commands = parser.add_subparsers(dest="command", required=True)

    run_parser = commands.add_parser("run", help="every built stage on a structure list")
    run_parser.add_argument("--corner", default="typ", choices=sorted(corners.CORNERS))
    run_parser.add_argument("--edge", type=positive, help="clock edge in ns (default 4)")
    run_parser.add_argument("--switch", type=widths, help="switch widths NMOS,PMOS in um (default 0.15,0.3)")
    run_parser.set_defaults(function=run)

    bench_parser = commands.add_parser("bench", help="a sign-off bench, printing its figures")
    bench_parser.add_argument("name", choices=["cbcm", "cbcm_step", "cbcm_leaky", "fit", "field"])
    bench_parser.set_defaults(function=bench)

    field_parser = commands.add_parser("field", help="field reference and sidewall calibration with every comparison")
    field_parser.add_argument("--plan", default=DEFAULT_PLAN, help="calibration plan in TOML")
    field_parser.set_defaults(function=field_run)

    speed_parser = commands.add_parser("speed", help="session load time against one ngspice process a point")
    speed.add_arguments(speed_parser)
    speed_parser.set_defaults(function=speed.run)

    for sub in (run_parser, bench_parser):
        sub.add_argument("--plan", default=DEFAULT_PLAN, help="calibration plan in TOML")
        sub.add_argument("--structures", default=DEFAULT_STRUCTURES)
        sub.add_argument("--lengths", type=float, nargs="+", help="run each kind of the list at these lengths in um")
        sub.add_argument("--workers", type=int, help="worker processes (default: every core, at most memory / 2 GB)")

    words = sys.argv[1:] if argv is None else list(argv)
    arguments = parser.parse_args(words)
    arguments.command_line = shlex.join(["fimra", *words])
    arguments.function(arguments)
