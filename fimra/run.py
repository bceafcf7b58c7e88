import contextlib
import datetime
import importlib.metadata
import re
import subprocess
import time
import traceback
from dataclasses import dataclass
from pathlib import Path

from fimra import FimraError
from fimra.tables import table

PACKAGE_ROOT = Path(__file__).resolve().parent.parent


# a run folder of the same name is taken by another run started in the same second
FOLDER_ATTEMPTS = 100


class RunError(FimraError):
    pass


class Stopped(RunError):
    """A run stopped by Ctrl-C, after its summary was written."""


def _git(root, *words):
    try:
        result = subprocess.run(["git", "-C", str(root), *words], capture_output=True, text=True)
    except OSError:
        return None
    return result.stdout.strip() if result.returncode == 0 else None


def version(root=PACKAGE_ROOT):
    """The commit of fimra's own checkout, or the installed package's version where fimra is not a checkout."""
    root = Path(root).resolve()
    top = _git(root, "rev-parse", "--show-toplevel")
    if top is not None and Path(top).resolve() == root:
        described = _git(root, "describe", "--always", "--dirty", "--abbrev=10")
        if described:
            return described
    try:
        return "v" + importlib.metadata.version("fimra")
    except importlib.metadata.PackageNotFoundError:
        raise RunError(f"cannot name the run: {root} is not a git checkout of fimra and fimra is not installed") \
            from None


def run_folder(root, command):
    stamp = datetime.datetime.now().strftime("%Y%m%d-%H%M%S")
    words = re.sub(r"[^\w.,-]", "", command.replace("fimra ", "").replace("--", "-").replace("/", "-"))
    name = "_".join([stamp, version(), words])
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    for attempt in range(1, FOLDER_ATTEMPTS + 1):
        folder = root / (name if attempt == 1 else f"{name}-{attempt}")
        try:
            folder.mkdir()
        except FileExistsError:
            continue
        return folder
    raise RunError(f"{root}: {FOLDER_ATTEMPTS} run folders named {name} exist already")


class Run:
    """A run folder under build/report, a work folder of its own under build/work, and the stages that finished.

    A run that raises writes summary.md with the stages that finished, the one that raised and the error.
    """

    def __init__(self, build, command, progress=None):
        build = Path(build)
        self.command = command
        self.folder = run_folder(build / "report", command)
        self.work = build / "work" / self.folder.name
        try:
            self.work.mkdir(parents=True)
        except OSError as error:
            # a report folder without its work folder would read as a run that wrote nothing
            self.folder.rmdir()
            raise RunError(f"cannot make the work folder {self.work}: {error.strerror}") from None
        self.progress = progress
        self.finished = []
        self.current = None
        self.started = None

    def say(self, text):
        if self.progress is not None:
            print(f"{datetime.datetime.now():%H:%M:%S} {text}", file=self.progress, flush=True)

    @contextlib.contextmanager
    def stage(self, name):
        self.current, self.started = name, time.perf_counter()
        self.say(f"start {name}")
        yield
        seconds = time.perf_counter() - self.started
        self.finished.append((name, seconds))
        self.say(f"end   {name} ({seconds:.1f} s)")
        self.current = None

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if error is None:
            return False
        self.write_failure(error)
        if isinstance(error, KeyboardInterrupt):
            where = self.where()
            raise Stopped(f"stopped by Ctrl-C {where} (report: {self.folder / 'summary.md'})") from None
        if isinstance(error, FimraError):
            where = f"stage '{self.current}'" if self.current else "the run"
            raise RunError(f"{where} failed: {first_line(error)} (report: {self.folder / 'summary.md'})") from error
        return False

    def where(self):
        if self.current:
            return f"in stage '{self.current}'"
        if self.finished:
            return f"after stage '{self.finished[-1][0]}'"
        return "before its first stage"

    def show(self):
        print((self.folder / "summary.md").read_text())
        print(f"report: {self.folder}")

    def stage_table(self, failed=None):
        rows = [(name, f"{seconds:.1f}", "finished") for name, seconds in self.finished]
        if failed is not None and self.current is not None:
            rows.append((self.current, f"{time.perf_counter() - self.started:.1f}", failed))
        return table(STAGE_COLUMNS, [(row,) for row in rows])

    def write_failure(self, error):
        where = self.where()
        if isinstance(error, KeyboardInterrupt):
            state, opening, detail = "stopped", f"The run was stopped by Ctrl-C {where}.", None
        else:
            state = "failed"
            opening = f"The run failed {where} with {type(error).__name__}: {first_line(error)}"
            if isinstance(error, FimraError):
                detail = str(error)
            else:
                detail = "".join(traceback.format_exception(error)).rstrip()
        kept = sorted(path.name for path in self.folder.iterdir() if path.name != "summary.md")
        lines = [
            f"# Run {self.folder.name}",
            "",
            f"Written by `{self.command}` (fimra/run.py). {opening}",
            "",
            "## Stages",
            "",
            self.stage_table(failed=state),
            "",
            "## Files",
            "",
            "The files of the stages that finished:" if kept else "No stage wrote its files before the run ended.",
            "",
            *[f"- {name}" for name in kept],
            "",
        ]
        if detail is not None:
            lines += ["## Error", "", "```", detail, "```", ""]
        (self.folder / "summary.md").write_text("\n".join(lines))


STAGE_COLUMNS = [
    ("stage", "{}", lambda row: row[0]),
    ("seconds", "{}", lambda row: row[1]),
    ("state", "{}", lambda row: row[2]),
]


def first_line(error):
    text = getattr(error, "message", None) or str(error) or type(error).__name__
    return text.strip().splitlines()[0]


@dataclass(frozen=True)
class Part:
    """What one stage's writer gives the run's summary: its sections and the plots it drew."""
    lines: list
    figures: list


def write_summary(run, setup, paragraphs, notes, parts):
    """summary.md of a finished run: the set-up sentence, the paragraphs and notes under it, and the sections and
    plots of each stage's writer."""
    summary = [f"# Run {run.folder.name}", "", f"Written by `{run.command}` (fimra/run.py) {setup}", ""]
    for paragraph in paragraphs:
        summary += [paragraph, ""]
    if notes:
        summary += ["## Notes", ""] + [f"- {note}" for note in notes] + [""]
    figures = []
    for part in parts:
        summary += part.lines
        figures += part.figures
    summary += ["## Plots", "", *[f"- {path.name}" for path in figures], ""]
    summary += ["## Stages", "", "Wall time of each stage before the summary.", "", run.stage_table(), ""]
    (run.folder / "summary.md").write_text("\n".join(summary))
