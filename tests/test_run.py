import dataclasses
import importlib.metadata
import io
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from fimra import FimraError, calibrate, cbcm, cli, corners, factors, fit, layout, spice, stage, window
from fimra import run as fimra_run
from fimra.layout import make_structure
from fimra.reports import sweeps as sweep_report


def git(folder, *words):
    return subprocess.run(["git", "-C", str(folder), *words], capture_output=True, text=True, check=True).stdout.strip()


# run names

def test_run_is_named_after_fimra_in_another_checkout(tmp_path, monkeypatch):
    other = tmp_path / "other"
    other.mkdir()
    git(other, "init", "-q")
    (other / "file").write_text("other\n")
    git(other, "add", "file")
    git(other, "-c", "user.name=fimra", "-c", "user.email=fimra@localhost", "commit", "-q", "-m", "other")
    monkeypatch.chdir(other)
    name = fimra_run.version()
    assert name.split("-")[0] == git(fimra_run.PACKAGE_ROOT, "rev-parse", "--short=10", "HEAD")
    assert git(other, "rev-parse", "--short=10", "HEAD") not in name


def test_run_outside_git_is_named_after_the_package_version(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert fimra_run.version(tmp_path) == "v" + importlib.metadata.version("fimra")


def test_package_inside_another_checkout_is_named_after_its_version(tmp_path):
    git(tmp_path, "init", "-q")
    inner = tmp_path / "site"
    inner.mkdir()
    assert fimra_run.version(inner) == "v" + importlib.metadata.version("fimra")


def test_run_without_checkout_or_package_fails(tmp_path, monkeypatch):
    def missing(name):
        raise importlib.metadata.PackageNotFoundError(name)

    monkeypatch.setattr(importlib.metadata, "version", missing)
    with pytest.raises(fimra_run.RunError, match="cannot name the run"):
        fimra_run.version(tmp_path)


def test_runs_started_together_have_folders_of_their_own(tmp_path):
    first = fimra_run.Run(tmp_path, "fimra run")
    second = fimra_run.Run(tmp_path, "fimra run")
    assert first.folder != second.folder and first.work != second.work
    assert first.work.is_dir() and second.work.is_dir()
    assert first.work.parent == tmp_path / "work"


# a failed run

def failing_run(tmp_path, error):
    this = fimra_run.Run(tmp_path, "fimra run --lengths 50")
    with pytest.raises(Exception) as raised:
        with this:
            with this.stage("corner header"):
                pass
            with this.stage("structure list"):
                pass
            with this.stage("switch resistance and window plans"):
                raise error
    return this, raised.value, (this.folder / "summary.md").read_text()


def test_failed_run_writes_what_finished_and_where_it_stopped(tmp_path):
    error = spice.SimulationError("'op' did not complete", "* switch resistance deck\n.end",
                                  "Parameter W is out of bounds!")
    this, raised, text = failing_run(tmp_path, error)
    assert isinstance(raised, fimra_run.RunError) and raised.__cause__ is error
    assert str(raised).startswith("stage 'switch resistance and window plans' failed: 'op' did not complete")
    assert str(this.folder / "summary.md") in str(raised) and "\n" not in str(raised)
    assert "failed in stage 'switch resistance and window plans' with SimulationError: 'op' did not complete" in text
    assert "| corner header |" in text and "| structure list |" in text
    assert text.count("| finished |") == 2 and text.count("| failed |") == 1
    assert "* switch resistance deck" in text and "Parameter W is out of bounds!" in text


def test_failed_run_on_a_fault_of_the_code_keeps_its_traceback(tmp_path):
    this, raised, text = failing_run(tmp_path, ZeroDivisionError("division by zero"))
    assert isinstance(raised, ZeroDivisionError)
    assert "with ZeroDivisionError: division by zero" in text and "Traceback" in text


def test_failed_run_through_the_command_line(tmp_path, monkeypatch, capsys):
    def broken(*arguments):
        raise spice.SimulationError("'op' did not complete", "deck", "log")

    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(cli, "calibrations", broken)
    with pytest.raises(SystemExit) as raised:
        cli.main(["run", "--lengths", "50"])
    message = str(raised.value.code)
    assert message.startswith("fimra: stage 'sidewall calibration' failed: 'op' did not complete")
    assert "\n" not in message
    (summary,) = list((tmp_path / "build" / "report").glob("*/summary.md"))
    text = summary.read_text()
    assert text.count("| finished |") == 1 and "| sidewall calibration |" in text


# errors a user sees

def one_line(capsys, words):
    with pytest.raises(SystemExit) as raised:
        cli.main(words)
    code = raised.value.code
    message = code if isinstance(code, str) else capsys.readouterr().err.strip().splitlines()[-1]
    assert code != 0
    assert "Traceback" not in message and "\n" not in message
    return message


def test_garbled_structure_list_is_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "list.toml").write_text("[[structure]\n")
    message = one_line(capsys, ["run", "--structures", "list.toml"])
    assert message.startswith("fimra: list.toml: ")
    assert not (tmp_path / "build").exists()


def test_unknown_layer_is_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "list.toml").write_text('[[structure]]\nkind = "parallel_lines"\nlayer = "nokit"\nwidth = 0.2\n'
                                        'space = 0.21\nlengths = [100]\n')
    message = one_line(capsys, ["run", "--structures", "list.toml"])
    assert "list.toml: structure 1: unknown layer 'nokit'" in message


def test_unset_kit_is_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    assert "PDK_ROOT is not set" in one_line(capsys, ["run"])


def test_unwritable_build_is_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build").write_text("a file where the build folder belongs\n")
    assert one_line(capsys, ["run"]).startswith("fimra: build")


def test_read_only_build_is_one_line(tmp_path, monkeypatch, capsys):
    # root writes into a read-only folder, so the refusal is raised where the folder is made
    def refused(self, *arguments, **options):
        raise PermissionError(13, "Permission denied", str(self))

    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(Path, "mkdir", refused)
    assert one_line(capsys, ["run"]) == "fimra: build/report: Permission denied"


def test_missing_structure_list_names_the_option(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    message = one_line(capsys, ["run", "--structures", "none.toml"])
    assert "argument --structures: 'none.toml' is not a file" in message


@pytest.mark.parametrize("words, option", [
    (["--lengths", "0"], "--lengths"),
    (["--lengths", "100", "100"], "--lengths"),
    (["--workers", "-1"], "--workers"),
    (["--edge", "1e9"], "--edge"),
    (["--switch", "0.001,0.001"], "--switch"),
])
def test_bad_option_names_itself(tmp_path, monkeypatch, capsys, words, option):
    monkeypatch.chdir(tmp_path)
    assert f"argument {option}:" in one_line(capsys, ["run", *words])
    assert not (tmp_path / "build").exists()


# the summary of a run

def sweep(structure, c, frequencies=(1e6, 2e6, 4e6, 8e6, 16e6), currents=None):
    currents = currents or [c * 1.2 * f * 1e-15 for f in frequencies]
    points = tuple(cbcm.CbcmPoint(f, 1.2, i, 0.0, i, i / (1.2 * f) * 1e15, 0.45, 0.0, 1e-3)
                   for f, i in zip(frequencies, currents))
    plan = window.Plan(structure.name, frequencies, 1e-9, 1e4, 50.0, c * 1e-15)
    return cbcm.SweepResult(structure.name, structure.kind, structure.length, plan, points,
                            fit.fit_frequency(frequencies, currents, 1.2), c, 0.45, c, c)


def figures(c):
    return SimpleNamespace(capacitance=c * 1e-15, resistance=47.8, resistance_target=47.8, capacitance_ratio=1,
                           resistance_ratio=1, first_moment=1e-12, first_moment_ratio=1, delay=1e-12, delay_ratio=1)


def test_summary_says_how_the_wires_follow_the_corner_and_what_was_not_checked(tmp_path):
    from fimra.extract import Capacitances
    from fimra.handcalc import HandEstimate

    lines = [make_structure("parallel_lines", "Metal2", 0.2, 0.21, length) for length in (300, 700)]
    results = [sweep(line, 0.16 * line.length) for line in lines]
    leaky = [dataclasses.replace(result, leak=1e8) for result in results]
    extractions = [SimpleNamespace(capacitance_substrate=1e-15, capacitance_coupling=1e-15,
                                   capacitance_neighbour_substrate=1e-15, resistance_drawn=44.0,
                                   figures=figures(result.c)) for result in results]
    kit = [Capacitances(1e-15, 2e-15, 1e-15, 3e-15)] * 2
    condition = SimpleNamespace(corner="slow", vdd=1.08, temp=125, wire=corners.CORNERS["slow"].wire)
    hand = {("Metal2", 0.2, 0.21): HandEstimate("Metal2", 0.184, 0.226, 2.4, 0.49, 4.5, 4.1, 0.0, 0.0, 0.16)}
    this = fimra_run.Run(tmp_path, "fimra run --corner slow --lengths 300 700")
    with this.stage("leak-free sweeps"):
        pass
    notes = ["pl_m2_w200_s190_l100: space 0.19 um is below the kit's minimum Metal2 space of 0.21 um"]
    sweeps = sweep_report.write_sweep_files(this.folder, this.command, lines, extractions, results, leaky, [], condition,
                                      cbcm.Bench(), kit, [None, None], hand)
    setup, paragraphs, unmade = sweep_report.run_opening(condition, cbcm.Bench(), 11077.0, [], hand, sweeps)
    fimra_run.write_summary(this, setup, paragraphs, notes + unmade, [sweeps])
    text = (this.folder / "summary.md").read_text()

    assert sweeps.fits == [] and sweeps.left == [(("parallel_lines", "Metal2", 0.2, 0.21), 2)]
    # 1 + 3500e-6 x (125 - 25)
    assert ("The switches and the wires follow the corner. The MOS models, the supply and the temperature are those "
            "of slow. R_w is RSMET2 of RES corner wcs (103 mohm/sq) over the width printed -56 nm from the drawn one, "
            "at 125 C (1.3500 of its value at 25 C). C is extracted with the calibration of CAP corner wcs, whose "
            "cross-section prints +24 nm wide with 1.2055 of the typical Metal2 thickness.") in text
    assert ("C' of parallel_lines Metal2 0.2 / 0.21 um was not compared with its hand estimate, because the run "
            "has 2 length(s) of it and a length fit needs 3.") in text
    assert f"- {notes[0]}" in text
    assert "| leak-free sweeps |" in text
    assert (this.folder / "intercept.csv").read_text().count("\n") == 3


def test_a_cross_section_without_a_length_fit_fails_the_run():
    left = [(("parallel_lines", "Metal2", 0.2, 0.21), 2), (("comb", "Metal2", 0.2, 0.21), 1)]
    misses = cli.run_misses([], [], cbcm.Bench(), SimpleNamespace(vdd=1.2), [], {}, left)
    assert len(misses) == 1 and "not compared with its hand estimate" in misses[0]


def test_structures_outside_the_calibrated_range_are_named():
    plan = calibrate.Plan("Metal2", 0.2, 100, (0.21, 0.3, 2.5), (0.25,), (), ())
    calibrated = {"Metal2": SimpleNamespace(plan=plan)}
    inside = [make_structure("parallel_lines", "Metal2", 0.2, space, 100) for space in (0.21, 2.5)]
    inside.append(make_structure("comb", "Metal2", 0.2, 0.21, 10))
    assert cli.outside_calibration(inside, calibrated) == []
    outside = [make_structure("parallel_lines", "Metal2", 0.2, 0.209, 100),
               make_structure("parallel_lines", "Metal2", 0.2, 2.501, 100),
               make_structure("parallel_lines", "Metal2", 0.1, 0.1, 100),
               make_structure("parallel_lines", "Metal2", 0.201, 0.21, 100)]
    (note,) = cli.outside_calibration(inside + outside, calibrated)
    assert note.endswith(": " + ", ".join(structure.name for structure in outside) + ".")
    assert "from 0.21 to 2.5 um" in note


def test_failed_bench_keeps_its_whole_error_beside_one_line(tmp_path, monkeypatch):
    def broken(arguments, work):
        raise spice.SimulationError("'tran' did not complete", "* cbcm deck\n.end", "timestep too small")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))
    monkeypatch.setattr(cli, "run_bench", broken)
    with pytest.raises(SystemExit) as raised:
        cli.main(["bench", "cbcm"])
    message = str(raised.value.code)
    assert message.startswith("fimra: bench cbcm failed: 'tran' did not complete (details: ")
    assert "\n" not in message
    text = (tmp_path / "bench" / "error.txt").read_text()
    assert "* cbcm deck" in text and "timestep too small" in text


def test_missing_calibration_plan_of_the_field_run_names_the_option(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert "argument --plan: 'none.toml' is not a file" in one_line(capsys, ["field", "--plan", "none.toml"])


def test_commands_without_lengths_reach_their_function(monkeypatch):
    called = []
    monkeypatch.setattr(cli, "field_run", lambda arguments: called.append(arguments.command_line))
    cli.main(["field"])
    assert called == ["fimra field"]


def test_unwritable_work_folder_leaves_no_report_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "work").write_text("a file where the work folders belong\n")
    message = one_line(capsys, ["run"])
    assert message.startswith("fimra: cannot make the work folder build/work/")
    assert list((tmp_path / "build" / "report").iterdir()) == []


# driver cells and the wires they drive

def test_unknown_cell_is_refused_before_the_run(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    message = one_line(capsys, ["run", "--cells", "nokit"])
    assert message.startswith("fimra: argument --cells: ") and message.endswith("no cell nokit")
    assert not (tmp_path / "build").exists()


def test_cell_missing_from_the_cell_netlist_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(stage, "netlist_cells", lambda: {"sg13g2_inv_4"})
    message = one_line(capsys, ["run", "--cells", "sg13g2_inv_1", "sg13g2_inv_4"])
    assert message.startswith("fimra: argument --cells: ") and message.endswith("has no subcircuit sg13g2_inv_1")


def test_cell_that_is_no_inverter_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert "sg13g2_buf_1 is not an inverter" in one_line(capsys, ["run", "--cells", "sg13g2_buf_1"])


def test_cell_given_twice_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    message = one_line(capsys, ["run", "--cells", "sg13g2_inv_1", "sg13g2_inv_1"])
    assert "argument --cells: sg13g2_inv_1 given twice" in message


def test_netlist_cells_of_a_missing_file_fail(tmp_path):
    with pytest.raises(FimraError, match="No such file"):
        stage.netlist_cells(tmp_path / "cells.spice")


def test_netlist_cells_of_the_kit():
    found = stage.netlist_cells()
    assert {"sg13g2_inv_1", "sg13g2_inv_4"} <= found and "nokit" not in found


def test_list_of_three_cross_sections_drives_each(capsys):
    structures = layout.read_structures(fimra_run.PACKAGE_ROOT / "structures" / "metal2_width_delta.toml")
    _, planned, notes = cli.plan_chain("typ", list(stage.DRIVER_CELLS), structures)
    assert notes == []
    assert [(drive.cell, drive.structure) for drive in planned if drive.driven] == [
        (cell, structure.name) for cell in stage.DRIVER_CELLS for structure in structures]


def test_list_without_a_driven_length_is_noted_before_the_first_stage(tmp_path, monkeypatch, capsys):
    def stopped(*arguments):
        raise FimraError("stopped after the plan")

    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(corners, "condition", stopped)
    with pytest.raises(SystemExit):
        cli.main(["run", "--lengths", "2000"])
    lines = capsys.readouterr().err.splitlines()
    notes = [index for index, line in enumerate(lines) if line.startswith("note: sg13g2_inv_1 ")]
    start = next(index for index, line in enumerate(lines) if line.endswith("start corner header"))
    assert len(notes) == 2 and max(notes) < start
    assert "drives no parallel lines of the list" in lines[notes[1]]
    assert not any(line.startswith("note: sg13g2_inv_4") for line in lines)


def test_chain_bench_refuses_a_list_that_gives_a_cell_no_wire(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))
    with pytest.raises(SystemExit) as raised:
        cli.main(["bench", "chain", "--lengths", "2000"])
    message = str(raised.value.code)
    assert "gives sg13g2_inv_1 no parallel lines inside max_capacitance" in message
    assert not (tmp_path / "bench" / "work").exists() and not (tmp_path / "bench" / "runs").exists()


def test_bench_clears_its_stale_error(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "error.txt").write_text("an earlier bench's failure\n")
    monkeypatch.setattr(cli, "run_bench", lambda arguments, work: None)
    cli.main(["bench", "cbcm"])
    assert not (tmp_path / "bench" / "error.txt").exists()


# progress

def test_each_stage_prints_its_start_and_end(tmp_path):
    lines = io.StringIO()
    this = fimra_run.Run(tmp_path, "fimra run", progress=lines)
    with this:
        with this.stage("corner header"):
            pass
    start, end = lines.getvalue().splitlines()
    assert re.fullmatch(r"\d\d:\d\d:\d\d start corner header", start)
    assert re.fullmatch(r"\d\d:\d\d:\d\d end   corner header \(\d+\.\d s\)", end)


def test_run_without_progress_prints_nothing(tmp_path, capsys):
    this = fimra_run.Run(tmp_path, "fimra run")
    with this:
        with this.stage("corner header"):
            pass
    assert capsys.readouterr() == ("", "")


# Ctrl-C

def test_ctrl_c_stops_the_workers_and_prints_one_line(tmp_path):
    # the group is sent SIGINT as a terminal sends it, so the workers see it too
    marks = tmp_path / "marks"
    marks.mkdir()
    script = Path(__file__).parent / "cases" / "stalled_run.py"
    process = subprocess.Popen([sys.executable, str(script), str(marks)], cwd=tmp_path, start_new_session=True,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    try:
        for _ in range(3000):
            if len(list(marks.iterdir())) == 2 or process.poll() is not None:
                break
            time.sleep(0.01)
        assert len(list(marks.iterdir())) == 2, process.communicate()
        os.killpg(process.pid, signal.SIGINT)
        _, err = process.communicate(timeout=60)
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
    lines = [line for line in err.splitlines() if not line.startswith("note: ")]
    assert process.returncode == 130
    for _ in range(500):
        try:
            os.killpg(process.pid, 0)
        except ProcessLookupError:
            break
        time.sleep(0.01)
    else:
        pytest.fail("a worker of the stopped run is still running")
    assert "Traceback" not in err
    assert lines[0].endswith("start corner header") and len(lines) == 2
    assert lines[1].startswith("fimra: stopped by Ctrl-C in stage 'corner header' (report: build/report/")
    (summary,) = (tmp_path / "build" / "report").glob("*/summary.md")
    text = summary.read_text()
    assert "The run was stopped by Ctrl-C in stage 'corner header'." in text and "| stopped |" in text


# a late failure keeps the files of the stages that finished

def test_failure_after_the_sweeps_keeps_their_files(tmp_path, monkeypatch):
    def broken(*arguments):
        raise spice.SimulationError("'tran' did not complete", "* wire model deck\n.end", "timestep too small")

    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(factors, "measure", broken)
    with pytest.raises(SystemExit) as raised:
        cli.main(["run", "--lengths", "50", "--workers", "2"])
    assert str(raised.value.code).startswith("fimra: stage 'wire models and factor tests' failed: 'tran' did not")
    (folder,) = (tmp_path / "build" / "report").iterdir()
    kept = {path.name for path in folder.iterdir()}
    sweep_files = {"extraction.csv", "plan.csv", "cbcm.csv", "fit.csv", "intercept.csv", "leaky.csv", "sweep.csv",
                   "cbcm_step.csv", "length_fit.csv", "sweeps.md"}
    assert sweep_files <= kept
    assert not kept & {"wire-models.md", "factors.csv", "stage.md", "chain.csv"}
    text = (folder / "summary.md").read_text()
    assert "| sweep report | " in text and "| wire models and factor tests | " in text and "| failed |" in text
    assert "- cbcm.csv" in text and "timestep too small" in text
    assert (folder / "cbcm.csv").read_text().count("\n") == 3


def test_bench_figures_stay_whole_lines_beside_its_tables(tmp_path):
    # standard output and standard error go to one file, as under signoff, with Python's own buffering
    script = Path(__file__).parent / "cases" / "bench_lines.py"
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONUNBUFFERED"}
    with open(tmp_path / "bench.log", "w") as log:
        subprocess.run([sys.executable, str(script)], cwd=tmp_path, stdout=log, stderr=subprocess.STDOUT, check=True,
                       env={**environment, "SIGNOFF_DIR": str(tmp_path / "bench")})
    lines = (tmp_path / "bench.log").read_text().splitlines()
    figures = [line for line in lines if line.startswith("playback_bound_ratio = ")]
    tables = [line for line in lines if line.startswith("| pl_")]
    assert all(re.fullmatch(r"playback_bound_ratio = [0-9.e+]+", line) for line in figures)
    assert all(re.fullmatch(r"\| pl_\d+ \| playback \|", line) for line in tables)
    # and the cache's tally after the figures
    assert (len(figures), len(tables), len(lines)) == (3000, 429, 3430)
    assert lines[-1] == "cache: not used"


def test_stop_between_stages_names_the_stage_before(tmp_path):
    this = fimra_run.Run(tmp_path, "fimra run")
    with pytest.raises(fimra_run.Stopped, match="stopped by Ctrl-C after stage 'corner header'"):
        with this:
            with this.stage("corner header"):
                pass
            raise KeyboardInterrupt
    assert "The run was stopped by Ctrl-C after stage 'corner header'." in (this.folder / "summary.md").read_text()
