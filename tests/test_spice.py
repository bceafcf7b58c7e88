import concurrent.futures
import math
import multiprocessing
import os
import pickle
from pathlib import Path

import numpy as np
import pytest

from fimra import spice

CASES = Path(__file__).parent / "cases"
KIT_SPICEINIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
CAPACITANCE = 1e-12
DELAY = 1e-9
RISE = 10e-12


def deck(name):
    return (CASES / name).read_text()


def in_process(function, *args):
    """Run function in a fresh spawned process, because libngspice holds one session a process."""
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(1, mp_context=context) as executor:
        return executor.submit(function, *args).result()


def rc_transient(session, resistance):
    tau = resistance * CAPACITANCE
    step, max_step = spice.tran_steps(RISE, 10, tau, 100)
    return session.run_tran(step, DELAY + 10 * tau, max_step=max_step)


# session runs

def alter_and_rerun(folder, text):
    session = spice.Session(folder)
    session.load(text)
    results = []
    for index, resistance in enumerate((1e3, 2.2e3, 4.7e3)):
        if index:
            session.alter("r1", resistance)
        if index == 2:
            session.alter_pulse("v1", [0, 1, 2 * DELAY, RISE, RISE, 50e-9, 100e-9])
        results.append((resistance, rc_transient(session, resistance)))

    with pytest.raises(RuntimeError):
        session.load(text)
    with pytest.raises(RuntimeError):
        spice.Session(folder)
    return results, session.load_count


def test_alter_reruns_one_circuit(tmp_path):
    results, load_count = in_process(alter_and_rerun, tmp_path / "run", deck("spice_rc_delay.sp"))

    assert load_count == 1
    for index, (resistance, measures) in enumerate(results):
        hand = 0.693 * resistance * CAPACITANCE
        assert measures["tdelay"] == pytest.approx(hand, rel=0.01, abs=0)
        start = (2 if index == 2 else 1) * DELAY + RISE / 2
        assert measures["tcross"] == pytest.approx(start + hand, rel=0.01, abs=0)
    for (first, first_measures), (second, second_measures) in zip(results, results[1:]):
        ratio = second_measures["tdelay"] / first_measures["tdelay"]
        assert ratio == pytest.approx(second / first, rel=0.005, abs=0)


def point_limit_run(folder, text, point_limit):
    session = spice.Session(folder, point_limit=point_limit)
    session.load(text)
    session.run_tran(1e-12, 10e-9, max_step=1e-12)
    return len(session.vectors(["time"])["time"])


def test_point_limit(tmp_path):
    # the 1 ps step over 10 ns gives this deck 10014 points
    text = deck("spice_rc_delay.sp")
    assert in_process(point_limit_run, tmp_path / "at", text, 10014) == 10014
    with pytest.raises(spice.SimulationError, match="reached the limit of 10013 points"):
        in_process(point_limit_run, tmp_path / "past", text, 10013)


def failing_run(folder, text):
    session = spice.Session(folder)
    session.load(text)
    rc_transient(session, 1e3)


def test_failed_measure_raises(tmp_path):
    text = deck("spice_never_crosses.sp")
    with pytest.raises(spice.SimulationError) as caught:
        in_process(failing_run, tmp_path / "run", text)

    error = caught.value
    assert "measure tnever failed" in error.message
    assert error.deck == text
    assert "failed!" in error.log
    assert text.rstrip() in str(error) and "failed!" in str(error)


def param_after_alter(folder, text):
    session = spice.Session(folder)
    session.load(text)
    first = rc_transient(session, 1e3)
    session.alter("r1", 2e3)
    try:
        rc_transient(session, 2e3)
    except spice.SimulationError as error:
        return first, error
    return first, None


def test_param_measure_failing_after_alter_raises(tmp_path):
    first, error = in_process(param_after_alter, tmp_path / "run", deck("spice_param_measure.sp"))

    # ngspice prints a param measure to six digits
    assert first["tdouble"] == pytest.approx(float(f"{2 * first['tdelay']:.6g}"), rel=1e-6, abs=0)
    assert error is not None
    assert "measure tdouble failed" in error.message


def test_unknown_model_raises_at_load(tmp_path):
    text = deck("spice_unknown_model.sp")
    with pytest.raises(spice.SimulationError, match="circuit load") as caught:
        in_process(failing_run, tmp_path / "run", text)
    assert "nomodel" in caught.value.log
    assert caught.value.deck == text


def test_timestep_too_small_raises(tmp_path):
    with pytest.raises(spice.SimulationError, match="(?i)timestep too small"):
        in_process(failing_run, tmp_path / "run", deck("spice_timestep_too_small.sp"))


# vectors

def read_vectors(folder, text):
    session = spice.Session(folder)
    session.load(text)
    outcomes = {}

    rc_transient(session, 1e3)
    try:
        session.vectors(["v(out)", "v(nothere)"])
    except spice.SimulationError as error:
        outcomes["missing"] = error.message

    rc_transient(session, 1e3)
    try:
        session.vectors(["i(v1)"])
    except spice.SimulationError as error:
        outcomes["unsaved"] = error.message

    session.alter("r1", 2e3)
    measures = rc_transient(session, 2e3)
    outcomes["tcross"] = measures["tcross"]
    outcomes["vectors"] = session.vectors(["time", "v(out)"])
    try:
        session.vectors(["v(out)"])
    except spice.SimulationError as error:
        outcomes["destroyed"] = error.message
    return outcomes


def test_vectors(tmp_path):
    outcomes = in_process(read_vectors, tmp_path / "run", deck("spice_rc_delay.sp"))

    assert "v(nothere) is missing" in outcomes["missing"]
    assert "i(v1) is missing" in outcomes["unsaved"]
    assert "no plot" in outcomes["destroyed"]

    # the waveform read belongs to the 2 kohm run, not to an older plot
    time, out = outcomes["vectors"]["time"], outcomes["vectors"]["v(out)"]
    crossing = np.interp(0.5, out[time > DELAY], time[time > DELAY])
    assert crossing == pytest.approx(outcomes["tcross"], rel=1e-3, abs=0)
    assert crossing == pytest.approx(DELAY + RISE / 2 + math.log(2) * 2e3 * CAPACITANCE, rel=0.01, abs=0)


# kit models

def nmos_operating_point(folder, text):
    pdk_root = os.environ.pop("PDK_ROOT")
    try:
        spice.Session(folder)
    except RuntimeError as error:
        unset = str(error)
    os.environ["PDK_ROOT"] = pdk_root

    session = spice.Session(folder)
    session.load(text)
    session.run_op()
    current = session.vectors(["i(vd)"])["i(vd)"]
    copied = (Path(folder) / ".spiceinit").read_text()
    return unset, copied, current, os.getcwd(), os.environ["PDK"]


def test_kit_spiceinit_and_psp_model(tmp_path):
    folder = tmp_path / "run"
    unset, copied, current, cwd, pdk = in_process(nmos_operating_point, folder, deck("spice_nmos_op.sp"))

    assert "PDK_ROOT" in unset
    assert copied == KIT_SPICEINIT.read_text()
    assert Path(cwd) == folder.resolve()
    assert pdk == "ihp-sg13g2"
    # plausibility only: drain current of a 1 um device drawn from vd
    assert current.shape == (1,)
    assert -1e-3 < current[0] < -1e-4


# pool

def pool_job(session, job):
    text, resistance, barrier = job
    session.load(text)
    barrier.wait()
    session.alter("r1", resistance)
    measures = rc_transient(session, resistance)
    return os.getpid(), os.getcwd(), measures["tdelay"]


def test_pool_runs_in_distinct_workers(tmp_path):
    text = deck("spice_rc_delay.sp")
    with multiprocessing.get_context("spawn").Manager() as manager:
        barrier = manager.Barrier(2)
        results = spice.run_pool(pool_job, [(text, 1e3, barrier), (text, 3e3, barrier)], workers=2, runs=tmp_path)

    assert len({pid for pid, _, _ in results}) == 2
    assert sorted(Path(cwd) for _, cwd, _ in results) == [tmp_path.resolve() / "w0", tmp_path.resolve() / "w1"]
    assert results[1][2] / results[0][2] == pytest.approx(3.0, rel=0.005, abs=0)


def counting_pool_job(session, text):
    session.load(text)
    session.run_tran(1e-12, 5e-9)
    return os.getpid(), os.getcwd(), session.load_count


def test_pool_gives_each_job_a_session(tmp_path):
    text = deck("spice_rc_delay.sp")
    results = spice.run_pool(counting_pool_job, [text] * 3, workers=2, runs=tmp_path)

    assert len({pid for pid, _, _ in results}) == 3
    assert {Path(cwd).name for _, cwd, _ in results} <= {"w0", "w1"}
    assert [count for _, _, count in results] == [1, 1, 1]


def failing_pool_job(session, text):
    session.load(text)
    rc_transient(session, 1e3)


def test_pool_raises_worker_error(tmp_path):
    text = deck("spice_never_crosses.sp")
    with pytest.raises(spice.SimulationError) as caught:
        spice.run_pool(failing_pool_job, [text], workers=1, runs=tmp_path)
    assert caught.value.deck == text
    assert "failed!" in caught.value.log


def meminfo(tmp_path, text):
    path = tmp_path / "meminfo"
    path.write_text(text)
    return path


@pytest.mark.parametrize(
    "kilobytes, processors, workers",
    [
        (3 * 1024**2, 8, 1),
        (4 * 1024**2, 8, 2),
        (4 * 1024**2 - 1, 8, 1),
        (24 * 1024**2, 8, 8),
        (24 * 1024**2, 16, 12),
        (24 * 1024**2, 2, 2),
    ],
)
def test_pool_size(tmp_path, monkeypatch, kilobytes, processors, workers):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(processors)))
    path = meminfo(tmp_path, f"MemTotal:       {kilobytes} kB\nMemFree:         1024 kB\n")
    assert spice.pool_size(path) == workers


@pytest.mark.parametrize(
    "text",
    [
        "MemTotal:       2097151 kB\n",
        "MemTotal:       24 GB\n",
        "MemTotal:       lots kB\n",
        "MemFree:        25165824 kB\n",
        "",
    ],
)
def test_pool_size_refuses(tmp_path, text):
    with pytest.raises(RuntimeError):
        spice.pool_size(meminfo(tmp_path, text))


# helpers

def test_tran_steps():
    assert spice.tran_steps(20e-12, 10, 1e-6, 400) == pytest.approx((2e-12, 2.5e-9), rel=1e-6, abs=0)
    for counts in [(0, 400), (10, 0), (10.0, 400), (10, True)]:
        with pytest.raises(ValueError):
            spice.tran_steps(20e-12, counts[0], 1e-6, counts[1])
    with pytest.raises(ValueError):
        spice.tran_steps(0.0, 10, 1e-6, 400)


def test_save_lines():
    names = [f"v(n{index})" for index in range(10)]
    lines = spice.save_lines(names).splitlines()
    assert lines == [".save " + " ".join(names[:8]), ".save " + " ".join(names[8:])]
    with pytest.raises(ValueError):
        spice.save_lines([])


def test_measure_names():
    assert spice.measure_names(deck("spice_param_measure.sp")) == {"tdelay": "tran", "tdouble": "tran"}


def test_error_keeps_deck_and_log_across_processes():
    error = pickle.loads(pickle.dumps(spice.SimulationError("run failed", "* title\n.end\n", "one\ntwo")))
    assert (error.message, error.deck, error.log) == ("run failed", "* title\n.end\n", "one\ntwo")
    assert "* title" in str(error) and "two" in str(error)
