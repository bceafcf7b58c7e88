import os

import pytest

from fimra.reports import citime
from fimra.reports.citime import TimeError


def made_run(folder, seconds, start=1_000_000.0):
    folder.mkdir(parents=True)
    command, log = folder / "command.log.cmd", folder / "command.log"
    command.write_text("command\n")
    log.write_text("log\n")
    os.utime(command, (start, start))
    os.utime(log, (start + seconds, start + seconds))


def made_signoff(root, benches, faults=()):
    for bench, corners in benches.items():
        for corner, seconds in corners.items():
            made_run(root / "spec" / bench / corner, seconds)
    for fault, bench, corners in faults:
        for corner, seconds in corners.items():
            made_run(root / "faults" / fault / "run" / "spec" / bench / corner, seconds)
    return root


def test_times_of_benches_and_faults(tmp_path):
    out = made_signoff(tmp_path, {"cbcm": {"typ": 10, "slow": 20, "fast": 30}, "ring": {"typ": 5}},
                       [("long_nmos", "chain", {"typ": 7, "slow": 8})])
    assert citime.times(out) == [
        ("bench", "cbcm", {"fast": 30, "slow": 20, "typ": 10}),
        ("bench", "ring", {"typ": 5}),
        ("fault", "long_nmos", {"slow": 8, "typ": 7}),
    ]


def test_table_of_two_sign_offs_and_their_ratio(tmp_path):
    first = made_signoff(tmp_path / "a", {"cbcm": {"typ": 10, "slow": 30}}, [("f", "cbcm", {"typ": 60})])
    second = made_signoff(tmp_path / "b", {"cbcm": {"typ": 5, "slow": 15}})
    lines = citime.table([first, second])
    assert lines[0] == "| part | typ (1) | slow (1) | total (1) | typ (2) | slow (2) | total (2) |"
    assert "| bench cbcm | 10 | 30 | 40 | 5 | 15 | 20 |" in lines
    assert "| fault f | 60 |  | 60 |  |  |  |" in lines
    assert lines[-3:] == ["run time of sign-off 1: 100 s", "run time of sign-off 2: 20 s",
                          "ratio of sign-off 2 to sign-off 1: 0.200"]


def test_run_without_its_log_fails(tmp_path):
    out = made_signoff(tmp_path, {"cbcm": {"typ": 10}})
    (out / "spec" / "cbcm" / "typ" / "command.log").unlink()
    with pytest.raises(TimeError, match="did not finish"):
        citime.times(out)


def test_log_older_than_its_command_fails(tmp_path):
    out = made_signoff(tmp_path, {"cbcm": {"typ": -1}})
    with pytest.raises(TimeError, match="older"):
        citime.times(out)


@pytest.mark.parametrize("damage", ["no spec", "empty spec", "nokit corner", "two benches in a fault"])
def test_garbled_out_folder_fails(tmp_path, damage):
    out = made_signoff(tmp_path, {"cbcm": {"typ": 10}}, [("f", "cbcm", {"typ": 3})])
    if damage == "no spec":
        (out / "spec" / "cbcm" / "typ" / "command.log").unlink()
        (out / "spec" / "cbcm" / "typ" / "command.log.cmd").unlink()
        for path in (out / "spec" / "cbcm" / "typ", out / "spec" / "cbcm", out / "spec"):
            path.rmdir()
    elif damage == "empty spec":
        out = tmp_path / "empty"
        (out / "spec").mkdir(parents=True)
    elif damage == "nokit corner":
        made_run(out / "spec" / "cbcm" / "nokit", 1)
    else:
        made_run(out / "faults" / "f" / "run" / "spec" / "ring" / "typ", 1)
    with pytest.raises(TimeError):
        citime.times(out)
