"""Generates the report cases beside this file: the inputs of each report writer as WRITER.json, and in
expected/WRITER/ the files that the writer makes of them. Run it from the repository with

    .venv/bin/python tests/cases/reports/make_report_cases.py

It runs `fimra run` on structures.toml with two workers and `fimra field` on the default plan structures/field.toml,
in process and in a temporary folder, and takes each writer's arguments as the run calls it (ngspice and Magic, a
few minutes). A PNG is kept as an empty file of its name, because its bytes depend on the matplotlib release.
"""
import dataclasses
import inspect
import json
import os
import shutil
import sys
import tempfile
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
TESTS = HERE.parent.parent
sys.path.insert(0, str(TESTS))

import results_codec  # noqa: E402
import test_report_files  # noqa: E402
from fimra import cli, spice, stage  # noqa: E402
from fimra.run import Run  # noqa: E402

# the names that the cases carry in place of each run's time-stamped folder
NAMES = {"run": "20260101-000000_0000000000_run", "field": "20260101-000000_0000000000_field"}
COMMANDS = {"run": "fimra run --structures tests/cases/reports/structures.toml --workers 2", "field": "fimra field"}

GENERATED = "by tests/cases/reports/make_report_cases.py"

# the stage that the "failed" case stops in, and the set time that it had run
FAILED_STAGE = "driver cells and chain"
FAILED_SECONDS = 1.5


class Recorder:
    """Each writer's arguments and returned value, with the real run names replaced."""

    def __init__(self, build, corner, cells):
        self.corner, self.cells = corner, cells
        self.cases, self.folders, self.kept = {}, {}, None
        # the temporary folder goes first, so that a path under it reads from build/
        self.real = {f"{build}/": ""}

    def named(self, folder, kind):
        self.real[folder.name] = NAMES[kind]
        self.folders[kind] = folder

    def rename(self, text):
        for real, fixed in self.real.items():
            text = text.replace(real, fixed)
        return text

    def run_state(self, run, kind):
        self.named(run.folder, kind)
        return {"folder": run.folder, "command": run.command, "finished": list(run.finished)}

    def wrap(self, module, name, kind):
        writer = getattr(module, name)

        def recorded(*args, **kwargs):
            arguments = dict(inspect.signature(writer).bind(*args, **kwargs).arguments)
            if name == "write_run_summary":
                # saved under the name of the writer's case
                arguments["run"] = arguments.pop("this")
                name_saved = "write_summary"
            else:
                name_saved = name
            if "folder" in arguments:
                self.named(Path(arguments["folder"]), kind)
            if "run" in arguments and isinstance(arguments["run"], Run):
                arguments["run"] = self.run_state(arguments["run"], kind)
            if name in ("write_stage", "write_chain"):
                # the test reads the Liberty from the kit, as the run does
                arguments["library"] = {"corner": self.corner, "cells": list(self.cells)}
            if name == "write_stage":
                # the writer reads no chain job, each of which holds a whole RC netlist
                arguments["result"] = dataclasses.replace(arguments["result"], jobs=())
                self.kept = sorted(path.name for path in Path(arguments["folder"]).iterdir())
            saved = results_codec.encode(arguments, self.rename)
            returned = writer(*args, **kwargs)
            self.cases[name_saved] = {"arguments": saved, "returned": results_codec.encode(returned, self.rename)}
            return returned

        setattr(module, name, recorded)


def failures(recorder):
    """The failure summary's cases, on the stages of the real run; the errors are set here."""
    run = results_codec.decode(recorder.cases["write_summary"]["arguments"]["run"])
    finished = run["finished"]
    before = finished[:[stage for stage, _ in finished].index(FAILED_STAGE)]
    base = {"folder": run["folder"], "command": run["command"]}
    return {
        "failed": {"run": {**base, "finished": before, "current": FAILED_STAGE, "elapsed": FAILED_SECONDS},
                   "kept": recorder.kept,
                   "error": spice.SimulationError("set failure of the report case", "* deck of the case\n.end",
                                                  "first log line\nlast log line")},
        "stopped": {"run": {**base, "finished": []}, "kept": [], "error": KeyboardInterrupt()},
        "crashed": {"run": {**base, "finished": finished[:1], "current": finished[1][0], "elapsed": FAILED_SECONDS},
                    "kept": [], "error": ValueError("set error from outside fimra")},
    }


def write_expected(recorder, build):
    """Each case written again from its saved JSON, checked against the real run's own files where it has them."""
    shutil.rmtree(HERE / "expected", ignore_errors=True)
    for name in test_report_files.CASE_NAMES:
        root = Path(tempfile.mkdtemp(dir=build))
        folder, _ = test_report_files.write_case(name, root)
        target = HERE / "expected" / name
        for path in sorted(folder.rglob("*")):
            if not path.is_file():
                continue
            relative = path.relative_to(folder)
            (target / relative).parent.mkdir(parents=True, exist_ok=True)
            if path.suffix == ".png":
                (target / relative).touch()
                source = build / recorder.folders["run"] / relative
                if not source.is_file():
                    raise SystemExit(f"{name}: the run drew no {source}")
                continue
            shutil.copyfile(path, target / relative)
            if name.startswith("write_failure"):
                continue
            source = build / recorder.folders["field" if name == "write_field" else "run"] / relative
            if recorder.rename(source.read_text()) != path.read_text():
                raise SystemExit(f"{name}: {relative} from the saved inputs differs from the run's own {source}")


def main():
    start = time.perf_counter()
    build = Path(tempfile.mkdtemp(prefix="report-cases-"))
    recorder = Recorder(build, "typ", list(stage.DRIVER_CELLS))
    recorder.wrap(cli.sweep_report, "write_sweep_files", "run")
    recorder.wrap(cli.corners_report, "write_corners", "run")
    recorder.wrap(cli.wire_report, "write_wire_models", "run")
    recorder.wrap(cli.stage_report, "write_stage", "run")
    recorder.wrap(cli.chain_report, "write_chain", "run")
    recorder.wrap(cli.ring_report, "write_ring", "run")
    recorder.wrap(cli, "write_run_summary", "run")
    recorder.wrap(cli.field_report, "write_field", "field")

    home = os.getcwd()
    os.chdir(build)
    try:
        words = ["run", "--structures", str(HERE / "structures.toml"), "--workers", "2",
                 "--corner", recorder.corner, "--cells", *recorder.cells]
        for kind, words in (("run", words), ("field", ["field"])):
            arguments = cli.parser().parse_args(words)
            arguments.command_line = COMMANDS[kind]
            try:
                arguments.function(arguments)
            except SystemExit as misses:
                print(f"the {kind} has misses, and its report is kept as written:\n{misses}", file=sys.stderr)
        os.chdir(home)

        for name, case in recorder.cases.items():
            text = json.dumps({"generated": GENERATED, **case}, indent=1, allow_nan=False)
            (HERE / f"{name}.json").write_text(text + "\n")
        results_codec.dump({"generated": GENERATED, "cases": failures(recorder)}, HERE / "write_failure.json")
        write_expected(recorder, build)
    finally:
        os.chdir(home)
        shutil.rmtree(build, ignore_errors=True)

    size = sum(path.stat().st_size for path in HERE.rglob("*") if path.is_file())
    print(f"{HERE}: {size / 1024:.0f} KiB, written in {time.perf_counter() - start:.0f} s")


if __name__ == "__main__":
    main()
