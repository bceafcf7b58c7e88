import json
import shutil
import sys
import time
from pathlib import Path

import numpy as np
import pytest

import results_codec
from fimra import cli, corners, extract, liberty, spice
from fimra import run as fimra_run
from fimra.reports import chain as chain_report
from fimra.reports import corners as corners_report
from fimra.reports import field as field_report
from fimra.reports import ring as ring_report
from fimra.reports import stage as stage_report
from fimra.reports import sweeps as sweep_report
from fimra.reports import wire_models as wire_report

CASES = Path(__file__).resolve().parent / "cases" / "reports"
EXPECTED = CASES / "expected"



# writer calls

def run_of(saved, root):
    """The run a writer reads, in its saved folder under root, with the saved stages and times."""
    run = object.__new__(fimra_run.Run)
    run.folder, run.command, run.work, run.progress = root / saved["folder"], saved["command"], None, None
    run.finished = list(saved["finished"])
    run.current = saved.get("current")
    # set back by a tenth-second figure, so the printed elapsed time cannot round the other way
    run.started = time.perf_counter() - saved["elapsed"] if run.current else None
    return run


def write_sweep_files(root, folder, **arguments):
    return sweep_report.write_sweep_files(root / folder, **arguments)


def write_corners(root, folder, **arguments):
    return corners_report.write_corners(root / folder, **arguments)


def write_wire_models(root, folder, **arguments):
    return wire_report.write_wire_models(root / folder, **arguments)


def write_stage(root, folder, library, **arguments):
    read = liberty.read(liberty.library_path(corners.CORNERS[library["corner"]]), library["cells"])
    return stage_report.write_stage(root / folder, library=read, **arguments)


def write_chain(root, folder, library, **arguments):
    read = liberty.read(liberty.library_path(corners.CORNERS[library["corner"]]), library["cells"])
    return chain_report.write_chain(root / folder, library=read, **arguments)


def write_ring(root, folder, **arguments):
    return ring_report.write_ring(root / folder, **arguments)


def write_summary(root, run, **arguments):
    return cli.write_run_summary(run_of(run, root), **arguments)


def write_field(root, run, **arguments):
    return field_report.write_field(run_of(run, root), **arguments)


def write_failure(root, run, kept, error):
    this = run_of(run, root)
    for name in kept:
        (this.folder / name).touch()
    this.write_failure(error)
    for name in kept:
        (this.folder / name).unlink()


WRITERS = {"write_sweep_files": write_sweep_files, "write_corners": write_corners,
           "write_wire_models": write_wire_models,
           "write_stage": write_stage, "write_chain": write_chain, "write_ring": write_ring,
           "write_summary": write_summary,
           "write_field": write_field, "write_failure": write_failure}

# a failed stage, Ctrl-C before the first stage, and an error from outside fimra
FAILURES = ("failed", "stopped", "crashed")

CASE_NAMES = [name for name in WRITERS if name != "write_failure"] + [f"write_failure/{name}" for name in FAILURES]


def load_case(name):
    """The saved arguments of one writer case and what the writer returned."""
    writer, _, failure = name.partition("/")
    data = results_codec.load(CASES / f"{writer}.json")
    if failure:
        cases = data["cases"]
        if sorted(cases) != sorted(FAILURES):
            raise results_codec.CodecError(f"{writer}.json holds cases {sorted(cases)}, not {sorted(FAILURES)}")
        return cases[failure], None
    return data["arguments"], data["returned"]


def write_case(name, root):
    """One writer case into its run folder under root; the folder and the writer's value."""
    arguments, _ = load_case(name)
    saved = arguments["folder"] if "folder" in arguments else arguments["run"]["folder"]
    folder = root / saved
    folder.mkdir(parents=True)
    returned = WRITERS[name.partition("/")[0]](root, **arguments)
    return folder, returned


# comparison

def files(folder):
    return sorted(str(path.relative_to(folder)) for path in Path(folder).rglob("*") if path.is_file())


def differences(written, expected):
    """The first difference between a written run folder and its expected copy, or None."""
    found, wanted = files(written), files(expected)
    if found != wanted:
        missing = sorted(set(wanted) - set(found))
        extra = sorted(set(found) - set(wanted))
        return f"file names differ: missing {missing}, not expected {extra}"
    for name in wanted:
        if name.endswith(".png"):
            continue
        new, old = (Path(written) / name).read_bytes(), (Path(expected) / name).read_bytes()
        if new == old:
            continue
        new_lines, old_lines = new.split(b"\n"), old.split(b"\n")
        for number, (line, expected_line) in enumerate(zip(new_lines, old_lines), start=1):
            if line != expected_line:
                return f"{name} line {number}:\n  expected {expected_line!r}\n  written  {line!r}"
        return f"{name}: {len(old_lines)} lines expected, {len(new_lines)} written"
    return None


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """Each case written once for the tests of this file: its root, run folder and the writer's value."""
    found = {}

    def write(name):
        if name not in found:
            root = tmp_path_factory.mktemp("case")
            found[name] = (root, *write_case(name, root))
        return found[name]
    return write


@pytest.mark.parametrize("name", CASE_NAMES)
def test_report_files_match_the_expected_copy(name, written):
    root, folder, returned = written(name)
    found = differences(folder, EXPECTED / name)
    assert found is None, found

    # the sections and plots that the run's summary takes from this writer
    _, saved = load_case(name)
    given = results_codec.encode(returned, lambda text: text.replace(f"{root}/", ""))
    assert given == results_codec.encode(saved)


def test_a_changed_byte_is_caught(tmp_path, written):
    _, folder, _ = written("write_sweep_files")
    expected = tmp_path / "expected"
    shutil.copytree(EXPECTED / "write_sweep_files", expected)
    assert differences(folder, expected) is None

    # one digit of the second row of cbcm.csv
    path = expected / "cbcm.csv"
    text = bytearray(path.read_bytes())
    at = text.index(b"\n", text.index(b"\n") + 1) - 1
    text[at] = ord("1") if text[at] != ord("1") else ord("2")
    path.write_bytes(bytes(text))
    found = differences(folder, expected)
    assert found is not None and found.startswith("cbcm.csv line 2:")


def test_a_missing_or_extra_plot_is_caught(tmp_path, written):
    _, folder, _ = written("write_wire_models")
    expected = tmp_path / "expected"
    shutil.copytree(EXPECTED / "write_wire_models", expected)
    plot = next(expected.glob("*.png"))
    plot.unlink()
    assert f"not expected ['{plot.name}']" in differences(folder, expected)
    plot.touch()
    (expected / "extra.png").touch()
    assert "missing ['extra.png']" in differences(folder, expected)


def test_a_missing_case_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "CASES", tmp_path)
    with pytest.raises(FileNotFoundError):
        load_case("write_stage")


@pytest.mark.parametrize("garble", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace('"class": "fimra.cbcm:SweepResult"', '"class": "fimra.cbcm:NoSuchResult"', 1),
    lambda text: text.replace('"c_netlist":', '"c_network":', 1),
    lambda text: text.replace('"tuple": [', '"extra": 1, "tuple": [', 1),
])
def test_a_garbled_case_fails(tmp_path, monkeypatch, garble):
    text = (CASES / "write_sweep_files.json").read_text()
    changed = garble(text)
    assert changed != text
    (tmp_path / "write_sweep_files.json").write_text(changed)
    monkeypatch.setattr(sys.modules[__name__], "CASES", tmp_path)
    with pytest.raises(results_codec.CodecError):
        load_case("write_sweep_files")


def test_codec_keeps_what_the_writers_read():
    value = {
        ("Metal2", 0.2, 0.21): [1.5, float("nan"), float("inf"), -float("inf"), (1, "a")],
        "class": Path("build/x.spice"),
        "array": np.array([[1.0, 2.5], [float("nan"), 4.0]]),
        "scalar": np.float64(0.1),
        "error": spice.SimulationError("message", "deck", "log"),
        "figures": extract.Capacitances(1e-15, 2e-15, 3e-16, float("nan")),
    }
    data = results_codec.encode(value)
    back = results_codec.decode(json.loads(json.dumps(data, allow_nan=False)))
    assert list(back) == list(value)
    assert results_codec.encode(back) == data
    assert isinstance(back[("Metal2", 0.2, 0.21)][4], tuple)
    assert type(back["scalar"]) is np.float64 and back["array"].shape == (2, 2)
    assert str(back["error"]) == str(value["error"])
