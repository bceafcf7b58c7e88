import argparse
import os
import shlex
import sys
from pathlib import Path

from fimra import cbcm, corners, extract, layout, report

DEFAULT_STRUCTURES = "structures/metal2.toml"


def build_structures(arguments, folder):
    structures = layout.read_structures(arguments.structures)
    if arguments.lengths:
        structures = layout.at_lengths(structures, arguments.lengths)
    extractions = []
    for structure in structures:
        layout.draw_structure(structure, Path(folder) / "structures")
        extractions.append(extract.extract_structure(structure, Path(folder) / "structures", Path(folder) / "extract"))
    return structures, extractions


def bench_setup(arguments):
    pair = cbcm.SwitchPair()
    if arguments.switch:
        nmos, pmos = arguments.switch
        pair = cbcm.SwitchPair(nmos_width=nmos, pmos_width=pmos)
    edge = arguments.edge * 1e-9 if arguments.edge is not None else cbcm.Bench().edge
    return cbcm.Bench(pair=pair, edge=edge)


def run(arguments):
    build = Path("build")
    command = arguments.command_line
    folder = report.run_folder(build / "report", command)
    condition = corners.condition(build / "headers", arguments.corner)
    bench = bench_setup(arguments)

    structures, extractions = build_structures(arguments, build)
    results = cbcm.measure(structures, extractions, condition, build / "runs", arguments.workers, bench)
    steps = cbcm.check_steps(structures, extractions, condition, build / "runs", arguments.workers, bench)

    report.write_run(folder, structures, extractions, results, steps, condition, command, bench)
    print((folder / "summary.md").read_text())
    print(f"report: {folder}")

    misses = [step for step in steps if step.step_ratio > 1]
    if misses:
        names = ", ".join(f"{step.structure} at {step.frequency:g} Hz ({step.step_ratio:.2f})" for step in misses)
        raise SystemExit(f"free step misses the capped run: {names}")


def bench(arguments):
    """Bench for signoff: one line a figure and structure, exit non-zero on any failure."""
    work = Path(os.environ.get("SIGNOFF_DIR", "build/bench"))
    condition = corners.condition(work / "headers", "typ")
    structures, extractions = build_structures(arguments, work)

    if arguments.name == "cbcm":
        results = cbcm.measure(structures, extractions, condition, work / "runs", arguments.workers)
        for result in results:
            print(f"bound_ratio = {result.bound_ratio:.6g}")
            print(f"overlap_ps = {result.point.overlap_ps:.6g}")
            print(f"replica_ratio = {result.replica_ratio:.6g}")
            print(f"switch_charge = {result.switch_charge:.6g}")
        print(report.table(report.CBCM_COLUMNS, [(result,) for result in results]), file=sys.stderr)
    else:
        steps = cbcm.check_steps(structures, extractions, condition, work / "runs", arguments.workers)
        for step in steps:
            print(f"step_ratio = {step.step_ratio:.6g}")
        print(report.table(report.STEP_COLUMNS, [(step,) for step in steps]), file=sys.stderr)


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
    bench_parser.add_argument("name", choices=["cbcm", "cbcm_step"])
    bench_parser.set_defaults(function=bench)

    for sub in (run_parser, bench_parser):
        sub.add_argument("--structures", default=DEFAULT_STRUCTURES)
        sub.add_argument("--lengths", type=float, nargs="+", help="run each kind of the list at these lengths in um")
        sub.add_argument("--workers", type=int, help="worker processes (default: every core, at most memory / 2 GB)")

    words = sys.argv[1:] if argv is None else list(argv)
    arguments = parser.parse_args(words)
    arguments.command_line = shlex.join(["fimra", *words])
    arguments.function(arguments)
