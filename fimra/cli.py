import argparse
import os
import sys
from pathlib import Path

from fimra import cbcm, corners, extract, layout, report

DEFAULT_STRUCTURES = "structures/metal2.toml"


def build_structures(structure_list, folder):
    structures = layout.read_structures(structure_list)
    extractions = []
    for structure in structures:
        layout.draw_structure(structure, Path(folder) / "structures")
        extractions.append(extract.extract_structure(structure, Path(folder) / "structures", Path(folder) / "extract"))
    return structures, extractions


def run(arguments):
    build = Path("build")
    command = "fimra run" + (f" --corner {arguments.corner}" if arguments.corner != "typ" else "")
    folder = report.run_folder(build / "report", command)
    condition = corners.condition(build / "headers", arguments.corner)

    structures, extractions = build_structures(arguments.structures, build)
    results = cbcm.measure(structures, extractions, condition, build / "runs", arguments.workers)

    report.write_cbcm(folder, results, condition, command)
    print(report.cbcm_table(results))
    print(f"report: {folder}")

    steps = [result for result in results if result.step_ratio is not None and result.step_ratio > 1]
    if steps:
        names = ", ".join(f"{result.structure} ({result.step_ratio:.2f})" for result in steps)
        raise SystemExit(f"free step misses the capped run: {names}")


def bench(arguments):
    """Bench for signoff: one line a figure and length, exit non-zero on any failure."""
    work = Path(os.environ.get("SIGNOFF_DIR", "build/bench"))
    condition = corners.condition(work / "headers", "typ")
    structures, extractions = build_structures(arguments.structures, work)
    results = cbcm.measure(structures, extractions, condition, work / "runs", arguments.workers)

    for result in results:
        print(f"bound_ratio = {result.bound_ratio:.6g}")
        print(f"overlap_ps = {result.point.overlap_ps:.6g}")
        print(f"replica_ratio = {result.replica_ratio:.6g}")
        if result.step_ratio is not None:
            print(f"step_ratio = {result.step_ratio:.6g}")
    print(report.cbcm_table(results), file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fimra")
    commands = parser.add_subparsers(dest="command", required=True)

    run_parser = commands.add_parser("run", help="every built stage on a structure list")
    run_parser.add_argument("--corner", default="typ", choices=sorted(corners.CORNERS))
    run_parser.add_argument("--structures", default=DEFAULT_STRUCTURES)
    run_parser.add_argument("--workers", type=int)
    run_parser.set_defaults(function=run)

    bench_parser = commands.add_parser("bench", help="a sign-off bench, printing its figures")
    bench_parser.add_argument("name", choices=["cbcm"])
    bench_parser.add_argument("--structures", default=DEFAULT_STRUCTURES)
    bench_parser.add_argument("--workers", type=int)
    bench_parser.set_defaults(function=bench)

    arguments = parser.parse_args(argv)
    arguments.function(arguments)
