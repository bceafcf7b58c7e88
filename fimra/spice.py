import collections
import concurrent.futures
import ctypes
import ctypes.util
import multiprocessing
import os
import re
import shutil
import signal
import sys
from pathlib import Path

import numpy as np

from fimra import FimraError, kit

KIT = kit.KIT
RUNS = Path("build/runs")
WORKER_MEMORY = 2 * 1024**3
POINT_LIMIT = 1_000_000
LOG_LINES = 5000
LOG_TAIL = 60

LOAD_ERRORS = re.compile(
    r"error|could not find|can't find|unable to find|unknown|not parsed|cannot recover"
    r"|not a valid|undefined parameter|cannot compute",
    re.IGNORECASE,
)
COMMAND_ERRORS = re.compile(
    r"error|no such|not possible|not available|unknown|invalid|cannot", re.IGNORECASE
)
NONCONVERGENCE = re.compile(
    r"timestep too small|simulation interrupted|simulation\(s\) aborted"
    r"|solution failed|could not be simulated|condition met|cannot recover",
    re.IGNORECASE,
)
POINT_LIMIT_REACHED = re.compile(r"condition met: stop\s+after", re.IGNORECASE)
RUN_ERRORS = re.compile(r"\berror\b|no such|not parsed", re.IGNORECASE)
FAILURES = re.compile(r"\bfail", re.IGNORECASE)
MEASURE_LINE = re.compile(r"^(\S+)\s*=\s*(\S+)")

_session = None
_slots = None
_runs = None


class SimulationError(FimraError):
    def __init__(self, message, deck="", log=""):
        super().__init__(message, deck, log)
        self.message = message
        self.deck = deck
        self.log = log

    def __str__(self):
        tail = self.log.splitlines()[-LOG_TAIL:]
        return "\n".join(
            [self.message, "--- deck ---", self.deck.rstrip(), f"--- log, last {len(tail)} lines ---", *tail]
        )


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.POINTER(ctypes.c_double)),
        ("v_length", ctypes.c_int),
    ]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)


def measure_names(deck):
    """Map each .meas name in the deck to its analysis, both in lower case."""
    names = {}
    for line in deck.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0].lower() in (".meas", ".measure"):
            names[fields[2].lower()] = fields[1].lower()
    return names


def save_lines(names, per_line=8):
    """Write .save lines for exactly the vectors a run reads."""
    names = list(names)
    if not names:
        raise ValueError("a .save line needs at least one vector")
    return "\n".join(
        ".save " + " ".join(names[start:start + per_line]) for start in range(0, len(names), per_line)
    )


def tran_steps(edge_time, points_per_edge, window, points_per_window):
    """Return (tstep, tmax) from point counts per clock edge and per window."""
    for count in (points_per_edge, points_per_window):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"a point count must be a positive integer, not {count!r}")
    if not edge_time > 0 or not window > 0:
        raise ValueError(f"edge time and window must be positive, not {edge_time!r} and {window!r}")
    return edge_time / points_per_edge, window / points_per_window


def _number(value):
    return repr(float(value))


class Session:
    def __init__(self, folder=None, point_limit=POINT_LIMIT):
        global _session
        if _session is not None:
            raise RuntimeError(f"this process already holds an ngspice session in {_session.folder}")
        if isinstance(point_limit, bool) or not isinstance(point_limit, int) or point_limit < 1:
            raise ValueError(f"point limit must be a positive integer, not {point_limit!r}")

        spiceinit = kit.spiceinit()
        library = ctypes.util.find_library("ngspice")
        if library is None:
            raise RuntimeError("libngspice is not installed")

        # run folder
        self.folder = Path(folder if folder is not None else RUNS / "main").resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(spiceinit, self.folder / ".spiceinit")
        os.environ["PDK"] = KIT

        # The library reads .spiceinit from the working directory, so the
        # process moves into the run folder for good. Relative import paths
        # are pinned first to keep later imports working.
        sys.path[:] = [os.path.abspath(entry) for entry in sys.path]
        os.chdir(self.folder)

        self.point_limit = point_limit
        self.load_count = 0
        self.deck = ""
        self.plot = None
        self.measures = {}
        self.log = collections.deque(maxlen=LOG_LINES)
        self._capture = []
        self._exit_status = None
        self._expected = {}

        # library and callbacks
        self._library = ctypes.CDLL(library)
        self._library.ngSpice_Init.argtypes = [
            SEND_CHAR, SEND_STAT, CONTROLLED_EXIT, ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p
        ]
        self._library.ngSpice_Init.restype = ctypes.c_int
        self._library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._library.ngSpice_Command.restype = ctypes.c_int
        self._library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self._library.ngSpice_Circ.restype = ctypes.c_int
        self._library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self._callbacks = (SEND_CHAR(self._send_char), SEND_STAT(self._send_stat), CONTROLLED_EXIT(self._exit))

        _session = self
        self._capture = []
        status = self._library.ngSpice_Init(*self._callbacks, None, None, None, None)
        if status != 0:
            raise SimulationError(f"ngSpice_Init returned {status}", "", self.log_text())
        self._raise_on(self._capture, COMMAND_ERRORS, "ngspice start-up")
        self.command("set num_threads=1")

    def _send_char(self, text, ident, user):
        line = text.decode(errors="replace")
        self.log.append(line)
        self._capture.append(line)
        return 0

    def _send_stat(self, text, ident, user):
        return 0

    def _exit(self, status, immediate, quit, ident, user):
        self._exit_status = status
        return 0

    def log_text(self):
        return "\n".join(self.log)

    def _error(self, message):
        return SimulationError(message, self.deck, self.log_text())

    def _check_alive(self):
        if self._exit_status is not None:
            raise self._error(f"ngspice stopped with status {self._exit_status} and cannot be used again")

    def _raise_on(self, lines, pattern, what):
        for line in lines:
            if pattern.search(line):
                raise self._error(f"{what}: {_text(line)}")

    def _issue(self, text):
        self._capture = []
        status = self._library.ngSpice_Command(text.encode())
        output = self._capture
        self._check_alive()
        if status != 0:
            raise self._error(f"'{text}' returned {status}")
        return output

    def command(self, text):
        """Issue one ngspice command and return its output lines."""
        self._check_alive()
        if text.split()[:1] == ["reset"]:
            self.load_count += 1
        output = self._issue(text)
        self._raise_on(output, COMMAND_ERRORS, f"'{text}'")
        return output

    def load(self, deck):
        """Parse one circuit. A session holds exactly one."""
        self._check_alive()
        if self.load_count:
            raise RuntimeError("a session loads one circuit; start a new process for another deck")
        self.deck = deck
        self._expected = measure_names(deck)
        lines = [line.encode() for line in deck.splitlines()]
        array = (ctypes.c_char_p * (len(lines) + 1))(*lines, None)

        self._capture = []
        status = self._library.ngSpice_Circ(array)
        self.load_count += 1
        output = self._capture
        self._check_alive()
        if status != 0:
            raise self._error(f"ngSpice_Circ returned {status}")
        self._raise_on(output, LOAD_ERRORS, "circuit load")

        # ngspice keeps the breakpoint with the circuit, so it is set after the load
        self.command(f"stop after {self.point_limit + 1}")

    def alter(self, instance, value):
        """Set the value of an instance (alter r1 = 1000.0)."""
        self.command(f"alter {instance} = {_number(value)}")

    def alter_pulse(self, source, values):
        """Replace the PULSE vector of a source."""
        values = [_number(value) for value in values]
        # ngspice accepts a short vector without a word, so the length is held here
        if len(values) not in (7, 8):
            raise ValueError(f"a PULSE vector has 7 or 8 values, not {len(values)}")
        self.command(f"alter @{source}[pulse] = [ {' '.join(values)} ]")

    def run_tran(self, step, stop, start=0, max_step=None):
        """Run a transient and return its measures by name."""
        words = ["tran", _number(step), _number(stop), _number(start)]
        if max_step is not None:
            words.append(_number(max_step))
        return self._run(" ".join(words), "tran")

    def run_op(self):
        return self._run("op", "op")

    def _run(self, text, analysis):
        self._check_alive()
        if not self.load_count:
            raise RuntimeError("no circuit is loaded")
        # a failed run can leave a plot that was never recorded
        self.destroy()
        self.measures = {}

        output = self._issue(text)
        self._raise_on(output, POINT_LIMIT_REACHED, f"'{text}' reached the limit of {self.point_limit} points")
        self._raise_on(output, NONCONVERGENCE, f"'{text}' did not complete")
        self._raise_on(output, RUN_ERRORS, f"'{text}' printed an error")

        plot = self._library.ngSpice_CurPlot()
        plot = plot.decode() if plot else ""
        if not plot.startswith(analysis):
            raise self._error(f"'{text}' made no {analysis} plot (current plot '{plot}')")
        self.plot = plot

        measures = self._measures(output, text)
        expected = sorted(name for name, kind in self._expected.items() if kind == analysis)
        for name in expected:
            if name not in measures:
                raise self._error(f"measure {name} failed or is missing after '{text}'")
        self._raise_on(
            [line for line in output if not _text(line).lower().startswith("warning")],
            FAILURES,
            f"'{text}' reported a failure",
        )
        self.measures = measures
        return measures

    def _measures(self, output, text):
        measures = {}
        section = False
        for line in output:
            body = _text(line)
            if body.startswith("Measurements for"):
                section = True
                continue
            if not section or not line.startswith("stdout") or not body:
                continue
            match = MEASURE_LINE.match(body)
            if match is None:
                raise self._error(f"unparsed measure line after '{text}': {body}")
            name, value = match.group(1).lower(), match.group(2)
            if value.lower() == "failed":
                raise self._error(f"measure {name} failed after '{text}'")
            try:
                measures[name] = float(value)
            except ValueError:
                raise self._error(f"unparsed measure value after '{text}': {body}") from None
        return measures

    def vectors(self, names):
        """Read vectors of the last run's plot, then destroy the plot."""
        self._check_alive()
        if self.plot is None:
            raise self._error("no plot to read: no run since the last one was read or destroyed")
        result = {}
        for name in names:
            info = self._library.ngGet_Vec_Info(f"{self.plot}.{name}".encode())
            if not info:
                raise self._error(f"vector {name} is missing from plot {self.plot}")
            vector = info.contents
            if vector.v_length < 1:
                raise self._error(f"vector {name} in plot {self.plot} is empty")
            if vector.v_realdata:
                result[name] = np.ctypeslib.as_array(vector.v_realdata, (vector.v_length,)).copy()
            elif vector.v_compdata:
                pairs = np.ctypeslib.as_array(vector.v_compdata, (vector.v_length, 2))
                result[name] = pairs[:, 0] + 1j * pairs[:, 1]
            else:
                raise self._error(f"vector {name} in plot {self.plot} holds no data")
        self.destroy()
        return result

    def destroy(self):
        """Free every plot, because libngspice keeps them all."""
        self.command("destroy all")
        self.plot = None


def _text(line):
    for stream in ("stdout", "stderr"):
        if line.startswith(stream):
            return line[len(stream):].strip()
    return line.strip()


def session():
    """The session of this process."""
    if _session is None:
        raise RuntimeError("this process holds no ngspice session")
    return _session


def pool_size(meminfo="/proc/meminfo"):
    """min(nproc, memory / 2 GB), from the processors this process may use."""
    text = Path(meminfo).read_text()
    match = re.search(r"^MemTotal:\s+(\d+)\s+kB\s*$", text, re.MULTILINE)
    if match is None:
        raise RuntimeError(f"{meminfo} has no MemTotal reading in kB")
    workers = min(len(os.sched_getaffinity(0)), int(match.group(1)) * 1024 // WORKER_MEMORY)
    if workers < 1:
        raise RuntimeError(f"{meminfo} reports less memory than one worker needs ({WORKER_MEMORY} bytes)")
    return workers


def _start_worker(indices, runs):
    global _slots, _runs
    _slots, _runs = indices, Path(runs)
    # Ctrl-C reaches every process of the terminal's group, and the parent stops the workers itself
    signal.signal(signal.SIGINT, signal.SIG_IGN)


def _run_job(function, job):
    # each job has a process, so a session, of its own; only its run folder is reused
    index = _slots.get()
    try:
        return function(Session(_runs / f"w{index}"), job)
    finally:
        _slots.put(index)


def run_pool(function, jobs, workers=None, runs=RUNS):
    """Run function(session, job) for each job in a fresh process, one run folder a worker."""
    jobs = list(jobs)
    if not jobs:
        return []
    workers = min(workers or pool_size(), len(jobs))
    context = multiprocessing.get_context("spawn")
    indices = context.Queue()
    for index in range(workers):
        indices.put(index)

    with concurrent.futures.ProcessPoolExecutor(
        workers,
        mp_context=context,
        initializer=_start_worker,
        initargs=(indices, str(Path(runs).resolve())),
        max_tasks_per_child=1,
    ) as executor:
        futures = [executor.submit(_run_job, function, job) for job in jobs]
        try:
            return [future.result() for future in futures]
        except KeyboardInterrupt:
            # the workers ignore Ctrl-C, so a running job would hold shutdown until it ends
            for process in list(executor._processes.values()):
                process.terminate()
            executor.shutdown(wait=False, cancel_futures=True)
            raise
        except BaseException:
            executor.shutdown(cancel_futures=True)
            raise
