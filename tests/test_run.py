import dataclasses
import importlib.metadata
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from fimra import calibrate, cbcm, cli, fit, report, spice, window
from fimra.layout import make_structure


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
    name = report.version()
    assert name.split("-")[0] == git(report.PACKAGE_ROOT, "rev-parse", "--short=10", "HEAD")
    assert git(other, "rev-parse", "--short=10", "HEAD") not in name


def test_run_outside_git_is_named_after_the_package_version(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert report.version(tmp_path) == "v" + importlib.metadata.version("fimra")


def test_package_inside_another_checkout_is_named_after_its_version(tmp_path):
    git(tmp_path, "init", "-q")
    inner = tmp_path / "site"
    inner.mkdir()
    assert report.version(inner) == "v" + importlib.metadata.version("fimra")


def test_run_without_checkout_or_package_fails(tmp_path, monkeypatch):
    def missing(name):
        raise importlib.metadata.PackageNotFoundError(name)

    monkeypatch.setattr(importlib.metadata, "version", missing)
    with pytest.raises(report.RunError, match="cannot name the run"):
        report.version(tmp_path)


def test_runs_started_together_have_folders_of_their_own(tmp_path):
    first = report.Run(tmp_path, "fimra run")
    second = report.Run(tmp_path, "fimra run")
    assert first.folder != second.folder and first.work != second.work
    assert first.work.is_dir() and second.work.is_dir()
    assert first.work.parent == tmp_path / "work"


# a failed run

def failing_run(tmp_path, error):
    this = report.Run(tmp_path, "fimra run --lengths 50")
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
    assert isinstance(raised, report.RunError) and raised.__cause__ is error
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
    assert text.count("| finished |") == 2 and "| sidewall calibration |" in text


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
    assert "list.toml" in message and "stage 'structure list' failed" in message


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


def test_summary_says_what_follows_the_corner_and_what_was_not_checked(tmp_path):
    from fimra.extract import Capacitances
    from fimra.handcalc import HandEstimate

    lines = [make_structure("parallel_lines", "Metal2", 0.2, 0.21, length) for length in (300, 700)]
    results = [sweep(line, 0.16 * line.length) for line in lines]
    leaky = [dataclasses.replace(result, leak=1e8) for result in results]
    extractions = [SimpleNamespace(capacitance_substrate=1e-15, capacitance_coupling=1e-15,
                                   capacitance_neighbour_substrate=1e-15, resistance_drawn=44.0,
                                   figures=figures(result.c)) for result in results]
    kit = [Capacitances(1e-15, 2e-15, 1e-15, 3e-15)] * 2
    condition = SimpleNamespace(corner="slow", vdd=1.08, temp=125)
    hand = {("Metal2", 0.2, 0.21): HandEstimate("Metal2", 0.184, 0.226, 2.4, 0.49, 4.5, 4.1, 0.0, 0.0, 0.16)}
    this = report.Run(tmp_path, "fimra run --corner slow --lengths 300 700")
    with this.stage("leak-free sweeps"):
        pass
    notes = ["pl_m2_w200_s190_l100: space 0.19 um is below the kit's minimum Metal2 space of 0.21 um"]
    fits, left = report.write_run(this, lines, extractions, results, leaky, [], condition, cbcm.Bench(), kit,
                                  [None, None], [], 11077.0, hand, notes)
    text = (this.folder / "summary.md").read_text()

    assert fits == [] and left == [(("parallel_lines", "Metal2", 0.2, 0.21), 2)]
    assert ("Only the switches follow the corner: the MOS models, the supply and the temperature are those of slow, "
            "while every wire is the typical extraction") in text
    assert ("C' of parallel_lines Metal2 0.2 / 0.21 um was not compared with its hand estimate, because the run "
            "has 2 length(s) of it and a length fit needs 3.") in text
    assert f"- {notes[0]}" in text
    assert "| leak-free sweeps |" in text
    assert (this.folder / "intercept.csv").read_text().count("\n") == 3


def test_a_cross_section_without_a_length_fit_fails_the_run():
    left = [(("parallel_lines", "Metal2", 0.2, 0.21), 2), (("comb", "Metal2", 0.2, 0.21), 1)]
    misses = cli.run_misses([], [], [], cbcm.Bench(), SimpleNamespace(vdd=1.2), [], {}, left)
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
