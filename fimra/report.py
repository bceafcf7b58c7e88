import contextlib
import csv
import datetime
import importlib.metadata
import re
import subprocess
import time
import traceback
from dataclasses import dataclass
from pathlib import Path

from fimra import FimraError, calibrate, cbcm, chain, factors, fit, plots, stage, window, wiremodel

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
            where = f"in stage '{self.current}'" if self.current else "before its first stage"
            raise Stopped(f"stopped by Ctrl-C {where} (report: {self.folder / 'summary.md'})") from None
        if isinstance(error, FimraError):
            where = f"stage '{self.current}'" if self.current else "the run"
            raise RunError(f"{where} failed: {first_line(error)} (report: {self.folder / 'summary.md'})") from error
        return False

    def show(self):
        print((self.folder / "summary.md").read_text())
        print(f"report: {self.folder}")

    def stage_table(self, failed=None):
        rows = [(name, f"{seconds:.1f}", "finished") for name, seconds in self.finished]
        if failed is not None and self.current is not None:
            rows.append((self.current, f"{time.perf_counter() - self.started:.1f}", failed))
        return table(STAGE_COLUMNS, [(row,) for row in rows])

    def write_failure(self, error):
        where = f"in stage '{self.current}'" if self.current else "before its first stage"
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
            f"Written by `{self.command}` (fimra/report.py). {opening}",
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


NAN = float("nan")

# each column: name, format, value of one item
EXTRACTION_COLUMNS = [
    ("structure", "{}", lambda s, e, k, p: s.name),
    ("length_um", "{:g}", lambda s, e, k, p: s.length),
    ("c_sub_ff", "{:.4f}", lambda s, e, k, p: e.capacitance_substrate * 1e15),
    ("c_ab_ff", "{:.4f}", lambda s, e, k, p: e.capacitance_coupling * 1e15),
    ("c_b_sub_ff", "{:.4f}", lambda s, e, k, p: e.capacitance_neighbour_substrate * 1e15),
    ("c_total_ff", "{:.4f}", lambda s, e, k, p: e.figures.capacitance * 1e15),
    ("c_per_um_ff", "{:.4f}", lambda s, e, k, p: e.figures.capacitance * 1e15 / s.length),
    ("c_sub_kit_ff", "{:.4f}", lambda s, e, k, p: k.substrate * 1e15),
    ("c_ab_kit_ff", "{:.4f}", lambda s, e, k, p: k.coupling * 1e15),
    ("c_sub_field_ff", "{:.4f}", lambda s, e, k, p: p.ground * s.length * 1e-3 if p else NAN),
    ("c_ab_field_ff", "{:.4f}", lambda s, e, k, p: p.coupling * s.length * 1e-3 if p else NAN),
    ("total_field_ratio", "{:.4f}", lambda s, e, k, p: e.figures.capacitance / (p.total * s.length * 1e-18)
     if p else NAN),
    ("r_w_ohm", "{:.3f}", lambda s, e, k, p: e.figures.resistance),
    ("r_drawn_ohm", "{:.3f}", lambda s, e, k, p: e.resistance_drawn),
    ("r_target_ohm", "{:.3f}", lambda s, e, k, p: e.figures.resistance_target),
    ("c_ratio", "{:.4f}", lambda s, e, k, p: e.figures.capacitance_ratio),
    ("r_ratio", "{:.4f}", lambda s, e, k, p: e.figures.resistance_ratio),
    ("m1_ps", "{:.5g}", lambda s, e, k, p: e.figures.first_moment * 1e12),
    ("m1_ratio", "{:.4f}", lambda s, e, k, p: e.figures.first_moment_ratio),
    ("t50_ps", "{:.5g}", lambda s, e, k, p: e.figures.delay * 1e12),
    ("t50_ratio", "{:.4f}", lambda s, e, k, p: e.figures.delay_ratio),
]

# one structure against the field solution of its printed cross-section
FIELD_COLUMNS = [
    ("structure", "{}", lambda r: r.structure),
    ("role", "{}", lambda r: r.role),
    ("width_um", "{:g}", lambda r: r.width),
    ("space_um", "{:g}", lambda r: r.space),
    ("c_sub_kit_ff", "{:.4f}", lambda r: r.kit.substrate * 1e15 if r.kit else NAN),
    ("c_ab_kit_ff", "{:.4f}", lambda r: r.kit.coupling * 1e15 if r.kit else NAN),
    ("c_sub_ff", "{:.4f}", lambda r: r.calibrated.substrate * 1e15),
    ("c_ab_ff", "{:.4f}", lambda r: r.calibrated.coupling * 1e15),
    ("c_sub_field_ff", "{:.4f}", lambda r: r.field_ground * 1e15),
    ("c_ab_field_ff", "{:.4f}", lambda r: r.field_coupling * 1e15),
    ("kit_sub_ratio", "{:.3f}", lambda r: r.kit.substrate / r.field_ground if r.kit else NAN),
    ("kit_ab_ratio", "{:.3f}", lambda r: r.kit_coupling_ratio),
    ("sub_ratio", "{:.3f}", lambda r: r.calibrated.substrate / r.field_ground),
    ("ab_error_pct", "{:+.2f}", lambda r: r.coupling_error_pct),
    ("total_error_pct", "{:+.2f}", lambda r: r.total_error_pct),
    ("total_drawn_field_ff", "{:.4f}", lambda r: r.point.drawn_total * r.length * 1e-3),
]

CBCM_COLUMNS = [
    ("structure", "{}", lambda r: r.structure),
    ("length_um", "{:g}", lambda r: r.length),
    ("c_ff", "{:.4f}", lambda r: r.c),
    ("c_error_ff", "{:.2e}", lambda r: r.fit.c_error),
    ("c_ref_ff", "{:.4f}", lambda r: r.c_ref),
    ("c_netlist_ff", "{:.4f}", lambda r: r.c_netlist),
    ("ref_deviation_pct", "{:+.5f}", lambda r: r.reference_deviation * 100),
    ("error_pct", "{:+.3f}", lambda r: r.error_pct),
    ("bound_ratio", "{:.3f}", lambda r: r.bound_ratio),
    ("worst_point_ratio", "{:.3f}", lambda r: max(r.point_bound_ratios)),
    ("middle_hz", "{:.4g}", lambda r: r.point.frequency),
    ("c_middle_ff", "{:.4f}", lambda r: r.point.c),
    ("c_ideal_ff", "{:.4f}", lambda r: r.c_ideal),
    ("switch_charge_ff", "{:.4f}", lambda r: r.switch_charge),
    ("replica_ratio", "{:.3f}", lambda r: r.replica_ratio),
    ("overlap_ps", "{:.3g}", lambda r: max(point.overlap_ps for point in r.points)),
    ("charge_margin", "{:.3f}", lambda r: r.charge_margin),
]

# one row a sweep point
SWEEP_COLUMNS = [
    ("structure", "{}", lambda r, p, e: r.structure),
    ("variant", "{}", lambda r, p, e: "leaky" if r.leak else "leak-free"),
    ("length_um", "{:g}", lambda r, p, e: r.length),
    ("frequency_hz", "{:.4g}", lambda r, p, e: p.frequency),
    ("current_na", "{:.5g}", lambda r, p, e: p.current * 1e9),
    ("residual_na", "{:+.3g}", lambda r, p, e: e * 1e9),
    ("c_dividing_ff", "{:.4f}", lambda r, p, e: p.c),
    ("dividing_error_pct", "{:+.3f}", lambda r, p, e: (p.c - r.c_ref) / r.c_ref * 100),
    ("c_replica_ff", "{:.4f}", lambda r, p, e: p.c_replica),
    ("overlap_ps", "{:.3g}", lambda r, p, e: p.overlap_ps),
    ("far_residual_mv", "{:.3g}", lambda r, p, e: p.residual * 1e3),
    ("charge_margin", "{:.3f}", lambda r, p, e: p.charge_margin),
]


def sweep_rows(results):
    return [(result, point, residual) for result in results
            for point, residual in zip(result.points, result.fit.line.residuals)]


# one row a sweep, leak-free or leaky
FIT_COLUMNS = [
    ("structure", "{}", lambda r: r.structure),
    ("variant", "{}", lambda r: "leaky" if r.leak else "leak-free"),
    ("length_um", "{:g}", lambda r: r.length),
    ("lowest_hz", "{:.4g}", lambda r: r.plan.lowest),
    ("highest_hz", "{:.4g}", lambda r: r.plan.highest),
    ("c_ff", "{:.4f}", lambda r: r.c),
    ("c_error_ff", "{:.2e}", lambda r: r.fit.c_error),
    ("leakage_na", "{:+.4g}", lambda r: r.fit.leakage * 1e9),
    ("leakage_error_na", "{:.2g}", lambda r: r.fit.leakage_error * 1e9),
    ("leakage_bound_na", "{:.4g}", lambda r: r.fit.leakage_bound() * 1e9),
    ("signal_margin", "{:.4g}", lambda r: r.signal_margin()),
]

LEAKY_COLUMNS = [
    ("structure", "{}", lambda r: r.structure),
    ("length_um", "{:g}", lambda r: r.length),
    ("r_leak_mohm", "{:.4g}", lambda r: r.leak * 1e-6),
    ("c_ff", "{:.4f}", lambda r: r.c),
    ("c_error_ff", "{:.2e}", lambda r: r.fit.c_error),
    ("c_ref_ff", "{:.4f}", lambda r: r.c_ref),
    ("error_pct", "{:+.3f}", lambda r: r.error_pct),
    ("bound_ratio", "{:.3f}", lambda r: r.bound_ratio),
    ("intercept_na", "{:.4g}", lambda r: r.fit.leakage * 1e9),
    ("intercept_hand_na", "{:.4g}", lambda r: r.intercept_hand * 1e9),
    ("intercept_ratio", "{:.4f}", lambda r: r.intercept_ratio),
    ("dividing_low_pct", "{:+.2f}", lambda r: r.dividing_error_pct[0]),
    ("dividing_high_pct", "{:+.2f}", lambda r: r.dividing_error_pct[-1]),
]

PLAN_COLUMNS = [
    ("structure", "{}", lambda p, b: p.structure),
    ("r_switch_ohm", "{:.5g}", lambda p, b: p.r_switch),
    ("r_w_ohm", "{:.4g}", lambda p, b: p.r_wire),
    ("c_ff", "{:.4f}", lambda p, b: p.c * 1e15),
    ("tau_ns", "{:.4g}", lambda p, b: p.tau * 1e9),
    ("frequencies_mhz", "{}", lambda p, b: " ".join(f"{f * 1e-6:.4g}" for f in p.frequencies)),
    ("top_over_5tau", "{:.4f}", lambda p, b: window.conduction_time(p.highest, b.edge, b.dead)
     / (window.CHARGE_TIME_CONSTANTS * p.tau)),
]

STEP_COLUMNS = [
    ("structure", "{}", lambda r: r.structure),
    ("length_um", "{:g}", lambda r: r.length),
    ("frequency_hz", "{:.6g}", lambda r: r.frequency),
    ("c_ff", "{:.4f}", lambda r: r.c),
    ("c_capped_ff", "{:.4f}", lambda r: r.c_capped),
    ("step_ratio", "{:.4f}", lambda r: r.step_ratio),
    ("c_replica_ff", "{:.4f}", lambda r: r.c_replica),
]

LENGTH_FIT_COLUMNS = [
    ("kind", "{}", lambda row, hand: row[0]),
    ("layer", "{}", lambda row, hand: row[1]),
    ("width_um", "{:g}", lambda row, hand: row[2]),
    ("space_um", "{:g}", lambda row, hand: row[3]),
    ("capacitance", "{}", lambda row, hand: row[4]),
    ("c_per_um_ff", "{:.5f}", lambda row, hand: row[5].slope),
    ("c_per_um_error_ff", "{:.2e}", lambda row, hand: row[5].slope_error),
    ("c0_ff", "{:.4f}", lambda row, hand: row[5].intercept),
    ("c0_error_ff", "{:.4f}", lambda row, hand: row[5].intercept_error),
    ("hand_ratio", "{:.3f}", lambda row, hand: row[5].slope / hand.total if hand else NAN),
]

# capacitance of line A that the length fit is made on
LENGTH_FIT_SOURCES = [
    ("cbcm", lambda r: r.c),
    ("cbcm dividing, middle point", lambda r: r.point.c),
    ("ideal switches", lambda r: r.c_ideal),
    ("charge reference", lambda r: r.c_ref),
]


def table(columns, items):
    lines = [
        "| " + " | ".join(name for name, _, _ in columns) + " |",
        "|" + " --- |" * len(columns),
    ]
    for item in items:
        lines.append("| " + " | ".join(form.format(value(*item)) for _, form, value in columns) + " |")
    return "\n".join(lines)


def write_csv(path, columns, items):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow([name for name, _, _ in columns])
        for item in items:
            writer.writerow([form.format(value(*item)) for _, form, value in columns])


def length_fits(structures, results, sources=LENGTH_FIT_SOURCES):
    """C against length for each drawn cross-section with three lengths or more, and the others with their count."""
    shapes = {}
    for structure, result in zip(structures, results):
        shapes.setdefault((structure.kind, structure.layer, structure.width, structure.space), []).append(result)
    fits, left = [], []
    for shape, members in shapes.items():
        if len(members) < fit.LEAST_POINTS:
            left.append((shape, len(members)))
            continue
        lengths = [result.length for result in members]
        for label, capacitance in sources:
            fits.append((*shape, label, fit.fit_line(lengths, [capacitance(result) for result in members])))
    return fits, left


def unmade_hand_checks(left):
    """A sentence for each line cross-section whose C' could not be fitted, so was not compared with its hand
    estimate."""
    return [f"C' of {kind} {layer} {width:g} / {space:g} um was not compared with its hand estimate, because the run "
            f"has {count} length(s) of it and a length fit needs {fit.LEAST_POINTS}"
            for (kind, layer, width, space), count in left if kind == "parallel_lines"]


def corner_sentence(condition):
    return (f"Only the switches follow the corner: the MOS models, the supply and the temperature are those of "
            f"{condition.corner}, while every wire is the typical extraction, because the wire corners are not "
            f"built yet.")


# a leak-free intercept read again without the top point, and with the lowest point at its capped-step value
INTERCEPT_COLUMNS = [
    ("structure", "{}", lambda r: r.structure),
    ("length_um", "{:g}", lambda r: r.sweep.length),
    ("leakage_na", "{:+.4g}", lambda r: r.sweep.fit.leakage * 1e9),
    ("leakage_errors", "{:+.2f}", lambda r: r.sweep.fit.leakage / r.sweep.fit.leakage_error),
    ("without_top_na", "{:+.4g}", lambda r: r.without_top.leakage * 1e9),
    ("without_top_errors", "{:+.2f}", lambda r: r.without_top.leakage / r.without_top.leakage_error),
    ("capped_low_na", "{:+.4g}", lambda r: r.capped_low.leakage * 1e9 if r.capped_low else NAN),
    ("capped_low_errors", "{:+.2f}", lambda r: r.capped_low.leakage / r.capped_low.leakage_error
     if r.capped_low else NAN),
]


def intercept_rows(results, steps):
    """Each leak-free sweep fitted again without its top point, and, where the step check ran at its lowest
    frequency, with that point's current moved to the capped-step reading."""
    capped = {(step.structure, step.frequency): step for step in steps}
    rows = []
    for result in results:
        frequencies, currents, vdd = result.fit.frequencies, list(result.fit.currents), result.fit.vdd
        top = frequencies.index(max(frequencies))
        without_top = fit.fit_frequency(frequencies[:top] + frequencies[top + 1:], currents[:top] + currents[top + 1:],
                                        vdd)
        low = frequencies.index(min(frequencies))
        step = capped.get((result.structure, frequencies[low]))
        capped_low = None
        if step is not None:
            currents[low] += (step.c_capped - step.c) * 1e-15 * vdd * frequencies[low]
            capped_low = fit.fit_frequency(frequencies, currents, vdd)
        rows.append(InterceptRow(result.structure, result, without_top, capped_low))
    return rows


@dataclass(frozen=True)
class InterceptRow:
    structure: str
    sweep: object
    without_top: fit.FrequencyFit
    capped_low: fit.FrequencyFit | None


@dataclass(frozen=True)
class Part:
    """What one stage's writer gives the run's summary: its sections and the plots it drew."""
    lines: list
    figures: list


@dataclass(frozen=True)
class SweepPart(Part):
    fits: list
    left: list


def write_sweep_files(folder, command, structures, extractions, results, leaky, steps, condition, bench, kit, points,
                      hand):
    """The extraction and every sweep figure into a run folder: CSV tables, sweeps.md and plots.

    Returns the summary's sections, the plots, the length fits and the cross-sections left without one, with
    their length counts.
    """
    folder = Path(folder)
    fits, left = length_fits(structures, results)
    leaky_fits, _ = length_fits(structures, leaky, LENGTH_FIT_SOURCES[:1])
    fits += [(*row[:4], f"{row[4]}, leaky", row[5]) for row in leaky_fits]
    fit_rows = [(row, hand.get(row[1:4]) if row[0] == "parallel_lines" else None) for row in fits]
    sections = [
        ("Extraction", "extraction.csv", EXTRACTION_COLUMNS, list(zip(structures, extractions, kit, points))),
        ("Window plan", "plan.csv", PLAN_COLUMNS, [(result.plan, bench) for result in results]),
        ("CBCM", "cbcm.csv", CBCM_COLUMNS, [(result,) for result in results]),
        ("Frequency fits", "fit.csv", FIT_COLUMNS, [(result,) for result in results + leaky]),
        ("Leak-free intercepts", "intercept.csv", INTERCEPT_COLUMNS,
         [(row,) for row in intercept_rows(results, steps)]),
        ("Leaky variant", "leaky.csv", LEAKY_COLUMNS, [(result,) for result in leaky]),
        ("Sweep points", "sweep.csv", SWEEP_COLUMNS, sweep_rows(results + leaky)),
        ("Step check", "cbcm_step.csv", STEP_COLUMNS, [(step,) for step in steps]),
        ("Length fit", "length_fit.csv", LENGTH_FIT_COLUMNS, fit_rows),
    ]

    lines = []
    for title, name, columns, items in sections:
        write_csv(folder / name, columns, items)
        lines += [f"## {title}", "", table(columns, items), ""]
    for (kind, layer, width, space), count in left:
        lines += [f"No length fit for {kind} {layer} {width:g} / {space:g} um: {count} length(s), "
                  f"and a fit needs {fit.LEAST_POINTS}.", ""]
    for shape, estimate in hand.items():
        lines += [f"Hand estimate for {shape[0]} {shape[1]:g} / {shape[2]:g} um: plate {estimate.plate:.5f}, "
                  f"fringe {estimate.fringe:.5f} and coupling {estimate.coupling:.5f}, "
                  f"in all {estimate.total:.5f} fF/um.", ""]
    write_sweeps(folder, command, condition, results, leaky, fit_rows, hand)
    figures = plots.write_plots(folder, results, leaky, fits)
    return SweepPart(lines, figures, fits, left)


def write_summary(run, condition, bench, r_switch, calibrations, hand, notes, parts):
    """summary.md of a finished run: the set-up, the notes and the sections of each stage's writer."""
    folder, command = run.folder, run.command
    pair = bench.pair
    summary = [
        f"# Run {folder.name}",
        "",
        f"Written by `{command}` (fimra/report.py) at {condition.corner}, {condition.vdd:g} V, {condition.temp:g} C. "
        f"Switch pair NMOS {pair.nmos_width:g} um and PMOS {pair.pmos_width:g} um wide, {pair.length:g} um long, "
        f"clock edges {bench.edge * 1e9:g} ns, dead time {bench.dead * 1e9:g} ns. "
        f"The switch resistance of the window is {r_switch:.5g} ohm.",
        "",
        corner_sentence(condition),
        "",
    ]
    for calibration in calibrations:
        summary += [sidewall_sentence(calibration), ""]
    unmade = [line for part in parts if isinstance(part, SweepPart) for line in unmade_hand_checks(part.left)]
    if not hand:
        unmade.append("C' was compared with no hand estimate, because the list holds no parallel lines")
    if notes or unmade:
        summary += ["## Notes", ""] + [f"- {note}" for note in notes] + [f"- {line}." for line in unmade] + [""]
    figures = []
    for part in parts:
        summary += part.lines
        figures += part.figures
    summary += ["## Plots", "", *[f"- {path.name}" for path in figures], ""]
    summary += ["## Stages", "", "Wall time of each stage before the summary.", "", run.stage_table(), ""]
    (folder / "summary.md").write_text("\n".join(summary))


# one row a structure, leak-free and leaky side by side, for the short sweeps summary
SWEEPS_COLUMNS = [
    ("structure", "{}", lambda r, k: r.structure),
    ("length_um", "{:g}", lambda r, k: r.length),
    ("f_mhz", "{}", lambda r, k: f"{r.plan.lowest * 1e-6:.3g} to {r.plan.highest * 1e-6:.3g}"),
    ("c_ff", "{:.4f}", lambda r, k: r.c),
    ("c_error_ff", "{:.1e}", lambda r, k: r.fit.c_error),
    ("c_ref_ff", "{:.4f}", lambda r, k: r.c_ref),
    ("error_pct", "{:+.3f}", lambda r, k: r.error_pct),
    ("dividing_pct", "{}", lambda r, k: f"{min(r.dividing_error_pct):+.3f} to {max(r.dividing_error_pct):+.3f}"),
    ("leakage_na", "{}", lambda r, k: f"{r.fit.leakage * 1e9:+.3f} ± {r.fit.leakage_error * 1e9:.3f}"),
    ("signal_margin", "{:.4g}", lambda r, k: r.signal_margin()),
    ("charge_margin", "{:.3f}", lambda r, k: r.charge_margin),
    ("leaky_c_ff", "{:.4f}", lambda r, k: k.c),
    ("leaky_error_pct", "{:+.3f}", lambda r, k: k.error_pct),
    ("leaky_intercept_ratio", "{:.4f}", lambda r, k: k.intercept_ratio),
    ("leaky_dividing_pct", "{}", lambda r, k: f"{min(k.dividing_error_pct):+.2f} to {max(k.dividing_error_pct):+.2f}"),
]


def write_sweeps(folder, command, condition, results, leaky, fit_rows, hand):
    """The short summary of the sweeps: C, leakage and errors a structure, C' and C0 a cross-section."""
    folder = Path(folder)
    worst = max(results + leaky, key=lambda result: result.bound_ratio)
    summary = [
        f"# Sweeps of run {folder.name}",
        "",
        f"Written by `{command}` (fimra/report.py) at {condition.corner}, {condition.vdd:g} V, {condition.temp:g} C. "
        f"Each structure was swept over the {len(results[0].points)} frequencies of its window plan, leak-free and "
        f"with a resistor from line A's far end to ground that carries {100 * cbcm.LEAK_FRACTION:g}% of the signal "
        f"at the plan's centre. C is the slope of the current against frequency over V, and every error is against "
        f"the charge-integration reference of the same RC netlist. The dividing method's errors are those of its "
        f"lowest and highest point.",
        "",
        table(SWEEPS_COLUMNS, list(zip(results, leaky))),
        "",
        f"The largest bound ratio is {worst.bound_ratio:.3f} ({worst.structure}, "
        f"{'leaky' if worst.leak else 'leak-free'}).",
        "",
        "## C against length",
        "",
        table(LENGTH_FIT_COLUMNS, fit_rows),
        "",
    ]
    for shape, estimate in hand.items():
        summary += [f"The hand estimate for {shape[0]} {shape[1]:g} / {shape[2]:g} um is "
                    f"{estimate.total:.5f} fF/um (plate {estimate.plate:.5f}, fringe {estimate.fringe:.5f}, "
                    f"coupling {estimate.coupling:.5f}), from the printed cross-section and the typical ITF stack "
                    f"(fimra/handcalc.py).", ""]
    (folder / "sweeps.md").write_text("\n".join(summary))


def sidewall_sentence(calibration):
    rule, kit = calibration.rule, calibration.kit_rule
    return (f"{rule.layer} extracted with the calibrated sidewall rule a = {rule.a:.3f} aF/um, b = {rule.b:.3f} um "
            f"(the kit's is a = {kit.a:.3f} aF/um, b = {kit.b:.3f} um).")


AREA_COLUMNS = [
    ("name", "{}", lambda row: row[0]),
    ("plate", "{}", lambda row: row[1] + (f" over {row[2]}" if row[2] else " over substrate")),
    ("field_af_um2", "{:.2f}", lambda row: row[4]),
    ("min", "{:g}", lambda row: row[3][0]),
    ("target", "{:g}", lambda row: row[3][1]),
    ("max", "{:g}", lambda row: row[3][2]),
    ("inside", "{}", lambda row: "yes" if row[3][0] <= row[4] <= row[3][2] else "no"),
]


def write_field(run, plate, areas, sections):
    """The field reference run: solver checks, fitted rules and every structure against the field."""
    folder, command = run.folder, run.command
    summary = [
        f"# Run {folder.name}",
        "",
        f"Written by `{command}` (fimra/report.py) on the typical ITF stack. "
        f"The plate in a uniform dielectric reads {plate:.6f} of epsilon / h.",
        "",
        "## Area capacitance",
        "",
        table(AREA_COLUMNS, [(area,) for area in areas]),
        "",
    ]
    write_csv(folder / "area.csv", AREA_COLUMNS, [(area,) for area in areas])
    for calibration, changes, rows, seconds in sections:
        layer = calibration.plan.layer
        summary += [
            f"## {layer}",
            "",
            sidewall_sentence(calibration),
            f"The grid change is {changes['grid']:.3f}% and the boundary change {changes['boundary']:.3f}%. "
            f"The solves and fits of this layer took {seconds:.1f} s of CPU (Magic's runs not counted).",
            "",
            table(FIELD_COLUMNS, [(row,) for row in rows]),
            "",
        ]
        judged = [row for row in rows if row.role == "unseen"]
        if judged:
            error, structure, figure = calibrate.field_error(judged)
            summary += [f"The worst error at the unseen spaces is {error:.2f}% ({figure} of {structure}).", ""]
        write_csv(folder / f"field_{layer.lower()}.csv", FIELD_COLUMNS, [(row,) for row in rows])
    summary += ["## Stages", "", "Wall time of each stage before the report.", "", run.stage_table(), ""]
    (folder / "summary.md").write_text("\n".join(summary))


# one factor or model against ngspice on the full RC netlist
FACTOR_COLUMNS = [
    ("structure", "{}", lambda c: c.structure),
    ("length_um", "{:g}", lambda c: c.length),
    ("figure", "{}", lambda c: c.figure),
    ("quantity", "{}", lambda c: c.quantity),
    ("source_ohm", "{:.5g}", lambda c: c.source_resistance),
    ("load_ff", "{:g}", lambda c: c.load * 1e15),
    ("model_ps", "{:.6g}", lambda c: c.value * 1e12),
    ("ngspice_ps", "{:.6g}", lambda c: c.reference * 1e12),
    ("error_pct", "{:+.3f}", lambda c: c.error_pct),
    ("bound_ratio", "{:.3f}", lambda c: c.bound_ratio),
    ("judged", "{}", lambda c: "yes" if c.judged else "no"),
    ("reason", "{}", lambda c: c.reason),
]

MOMENT_COLUMNS = [
    ("structure", "{}", lambda line, node: line.name),
    ("node", "{}", lambda line, node: node),
    ("m1_ps", "{:.6g}", lambda line, node: line.nodes[node][1] * 1e12),
    ("m2_ps2", "{:.6g}", lambda line, node: line.nodes[node][2] * 1e24),
]

def model_value(line, left, model, key, form):
    """One figure of a model as written, or 'left out' where the model missed its bound."""
    return "left out" if model in left else form.format(line.model(model)[key])


WIRE_MODEL_COLUMNS = [
    ("structure", "{}", lambda line, left: line.name),
    ("r_w_ohm", "{:.4f}", lambda line, left: line.resistance),
    ("c_w_ff", "{:.4f}", lambda line, left: line.capacitance * 1e15),
    ("elmore_ps", "{}", lambda line, left: model_value(line, left, "elmore", "elmore_ps", "{:.5g}")),
    ("m2_ps2", "{}", lambda line, left: model_value(line, left, "d2m", "m2_ps2", "{:.5g}")),
    ("d2m_ps", "{}", lambda line, left: model_value(line, left, "d2m", "d2m_ps", "{:.5g}")),
    ("driving_c_near_ff", "{}", lambda line, left: model_value(line, left, "driving_pi", "c_near_ff", "{:.4f}")),
    ("driving_r_ohm", "{}", lambda line, left: model_value(line, left, "driving_pi", "r_ohm", "{:.4f}")),
    ("driving_c_far_ff", "{}", lambda line, left: model_value(line, left, "driving_pi", "c_far_ff", "{:.4f}")),
    ("transfer_c_ff", "{}", lambda line, left: model_value(line, left, "transfer_pi", "c_near_ff", "{:.4f}")),
    ("transfer_r_ohm", "{}", lambda line, left: model_value(line, left, "transfer_pi", "r_ohm", "{:.4f}")),
]

# the judged figures a structure, in the order of the summary's table
WIRE_FIGURES = factors.FACTOR_FIGURES + wiremodel.MODELS


def model_notes(run, corner, structure, worst):
    """The comment lines of a written pi: its run, corner and structure, and its worst judged comparison."""
    return [f"run {run}, corner {corner}, with the typical extraction of the wire",
            f"structure {structure.name}: {structure.kind} on {structure.layer}, width {structure.width:g} um, "
            f"space {structure.space:g} um, length {structure.length:g} um",
            f"worst bound ratio {worst.bound_ratio:.3f} against ngspice on the full RC netlist: {worst.quantity} "
            f"{worst.error_pct:+.2f}% at R_s {worst.source_resistance:.4g} ohm and {worst.load * 1e15:g} fF"]


def write_wire_models(folder, command, lines, comparisons, run, corner, structures):
    """Models, moments, comparisons, histograms and the short summary of the wire models into a run folder.

    A model that misses its bound at any playback point of a structure is not written for that structure. Each
    written pi names the run, the corner, its structure and its worst judged comparison.
    Returns the lines for the run's summary and the plots drawn.
    """
    folder = Path(folder)
    missed = factors.misses(comparisons)
    left = {line.name: [model for model in wiremodel.MODELS if (model, line.name) in missed] for line in lines}
    worst = factors.worst_of_each(comparisons, lambda comparison: (comparison.structure, comparison.figure))
    shapes = {structure.name: structure for structure in structures}

    models = folder / "models"
    models.mkdir(exist_ok=True)
    for line in lines:
        if line.name not in shapes:
            raise RunError(f"wire models of {line.name}, which the structure list does not hold")
        for model, pi in (("driving_pi", line.driving), ("transfer_pi", line.transfer)):
            if model in left[line.name]:
                continue
            if (line.name, model) not in worst:
                raise RunError(f"{model} of {line.name} has no judged comparison, so its error is not known")
            notes = model_notes(run, corner, shapes[line.name], worst[line.name, model])
            pi.write(models / f"{line.name}_{model}.spice", f"{line.name}_{model}", line.name, notes)
    written = [(line, left[line.name]) for line in lines]
    write_csv(folder / "wire_models.csv", WIRE_MODEL_COLUMNS, written)
    write_csv(folder / "moments.csv", MOMENT_COLUMNS,
              [(line, node) for line in lines for node in sorted(line.nodes, key=lambda node: -line.nodes[node][1])])
    write_csv(folder / "factors.csv", FACTOR_COLUMNS, [(comparison,) for comparison in comparisons])
    figures = plots.wire_error_histograms(folder, comparisons)

    header = ["structure", "length_um", *WIRE_FIGURES]
    table_lines = ["| " + " | ".join(header) + " |", "|" + " --- |" * len(header)]
    for line in lines:
        cells = [line.name, f"{next(c.length for c in comparisons if c.structure == line.name):g}"]
        for figure in WIRE_FIGURES:
            comparison = worst.get((line.name, figure))
            cells.append("not judged" if comparison is None else
                         f"{comparison.error_pct:+.2f}% ({comparison.bound_ratio:.2f})")
        table_lines.append("| " + " | ".join(cells) + " |")
    overall = factors.worst_of_each(comparisons, lambda comparison: comparison.figure)
    rows = [(overall[figure],) for figure in WIRE_FIGURES if figure in overall]
    misses = [f"- {model} of {structure}: {c.quantity} {c.error_pct:+.2f}% at R_s {c.source_resistance:.4g} ohm "
              f"and {c.load * 1e15:g} fF (bound ratio {c.bound_ratio:.2f}); not written"
              for (model, structure), c in sorted(missed.items(), key=lambda item: (item[0][0], item[1].length))]
    text = [
        f"# Wire models of run {folder.name}",
        "",
        f"Written by `{command}` (fimra/report.py). Line A of each structure is driven at its near end with every "
        f"node of line B at ground. The factors are judged on the parallel lines only, because a comb's line A "
        f"is a tree. Each figure is compared with ngspice on the full RC netlist and bounded by the larger of "
        f"{100 * wiremodel.ERROR_FRACTION:g}% and {wiremodel.ERROR_FLOOR * 1e12:g} ps. Elmore is judged as the "
        f"far end's first moment, D2M and the transfer-moment pi by the far-end 50% delay, and the driving-point "
        f"pi by the near-end 50% delay behind a source resistor, because behind the ideal step both near-end "
        f"delays are zero. Each model is played back behind source resistances of "
        f"{', '.join(f'{k:g}' for k in wiremodel.SOURCE_RESISTANCES)} R_w "
        f"and loads of {' and '.join(f'{load * 1e15:g}' for load in wiremodel.LOADS)} fF.",
        "",
        "## Worst error a structure and figure",
        "",
        "Each cell is the signed error of the comparison with the largest bound ratio, and that ratio.",
        "",
        *table_lines,
        "",
        "## Worst of each figure",
        "",
        table(FACTOR_COLUMNS, rows),
        "",
        "## Models left out",
        "",
        *(misses or ["None."]),
        "",
    ]
    far = [c for c in comparisons if c.figure == "driving_pi" and c.quantity.startswith("far") and not c.judged]
    if far:
        earliest = min(far, key=lambda comparison: comparison.error_pct)
        text += [f"The driving-point pi is not judged at the far end. There it reads up to "
                 f"{-earliest.error_pct:.1f}% early ({earliest.structure}, R_s {earliest.source_resistance:.4g} "
                 f"ohm, {earliest.load * 1e15:g} fF), as factors.csv shows at every point.", ""]
    (folder / "wire-models.md").write_text("\n".join(text))

    summary = ["## Wire models", "", "Worst of each figure against ngspice (wire-models.md, factors.csv).", "",
               table(FACTOR_COLUMNS, rows), "", "Models left out:", "", *(misses or ["None."]), ""]
    return summary, figures



DRIVER_COLUMNS = [
    ("cell", "{}", lambda run, edge, point, received, c_load: run.cell),
    ("edge", "{}", lambda run, edge, point, received, c_load: edge),
    ("load_ff", "{:.5g}", lambda run, edge, point, received, c_load: point.load * 1e15),
    ("delay_ps", "{:.6g}", lambda run, edge, point, received, c_load: point.delay * 1e12),
    ("slew_ps", "{:.6g}", lambda run, edge, point, received, c_load: point.slew * 1e12),
    ("input_slew_ps", "{:.6g}", lambda run, edge, point, received, c_load: point.input_slew * 1e12),
    ("with_delay_ps", "{:.6g}", lambda run, edge, point, received, c_load: received.delay * 1e12),
    ("with_input_slew_ps", "{:.6g}", lambda run, edge, point, received, c_load: received.input_slew * 1e12),
    ("c_l_ff", "{:.4f}", lambda run, edge, point, received, c_load: c_load * 1e15),
]

BRACKET_COLUMNS = [
    ("cell", "{}", lambda cell, edge, pair: cell),
    ("edge", "{}", lambda cell, edge, pair: edge),
    ("low_ff", "{:.5g}", lambda cell, edge, pair: pair.low.load * 1e15),
    ("high_ff", "{:.5g}", lambda cell, edge, pair: pair.high.load * 1e15),
    ("r_dr_ohm", "{:.5g}", lambda cell, edge, pair: pair.resistance),
    ("c_int_ff", "{:.4f}", lambda cell, edge, pair: pair.c_int * 1e15),
]


def liberty_capacitance(pin, edge):
    value = pin.rise_capacitance if edge == "rise" else pin.fall_capacitance
    return pin.capacitance if value is None else value


def capacitance_range(pin, edge):
    found = pin.rise_capacitance_range if edge == "rise" else pin.fall_capacitance_range
    return "none" if found is None else f"{found[0] * 1e15:.4g} to {found[1] * 1e15:.4g}"


PIN_COLUMNS = [
    ("cell", "{}", lambda run, pin, edge, loads: run.cell),
    ("input_edge", "{}", lambda run, pin, edge, loads: edge),
    ("c_l_least_ff", "{:.4f}", lambda run, pin, edge, loads: min(c for _, c in loads) * 1e15),
    ("c_l_greatest_ff", "{:.4f}", lambda run, pin, edge, loads: max(c for _, c in loads) * 1e15),
    ("c_out_ff", "{:.4f}", lambda run, pin, edge, loads: run.pin_capacitance[edge] * 1e15),
    ("c_half_ff", "{:.4f}", lambda run, pin, edge, loads: run.pin_half[edge] * 1e15),
    ("liberty_ff", "{:.4f}", lambda run, pin, edge, loads: liberty_capacitance(pin, edge) * 1e15),
    ("liberty_range_ff", "{}", lambda run, pin, edge, loads: capacitance_range(pin, edge)),
    ("c_out_over_liberty", "{:.3f}",
     lambda run, pin, edge, loads: run.pin_capacitance[edge] / liberty_capacitance(pin, edge)),
]

LOAD_CHECK_COLUMNS = [
    ("cell", "{}", lambda check: check.cell),
    ("edge", "{}", lambda check: check.edge),
    ("load_ff", "{:.5g}", lambda check: check.load * 1e15),
    ("c_l_ff", "{:.4f}", lambda check: check.c_load * 1e15),
    ("r_dr_ohm", "{:.5g}", lambda check: check.bracket.resistance),
    ("c_int_ff", "{:.4f}", lambda check: check.bracket.c_int * 1e15),
    ("ngspice_ps", "{:.6g}", lambda check: check.delay * 1e12),
    ("model_ps", "{:.6g}", lambda check: check.model * 1e12),
    ("error_pct", "{:+.3f}", lambda check: check.error_pct),
    ("swapped_error_pct", "{:+.3f}", lambda check: check.swapped_error_pct),
]

CELL_CHECK_COLUMNS = [
    ("cell", "{}", lambda check: check.cell),
    ("edge", "{}", lambda check: check.edge),
    ("load_ff", "{:.5g}", lambda check: check.load * 1e15),
    ("input_slew_ps", "{:.5g}", lambda check: check.input_slew * 1e12),
    ("ngspice_ps", "{:.5g}", lambda check: check.delay * 1e12),
    ("table_ps", "{:.5g}", lambda check: check.table * 1e12),
    ("error_pct", "{:+.2f}", lambda check: check.error_pct),
]

CHAIN_COLUMNS = [
    ("cell", "{}", lambda c: c.cell),
    ("edge", "{}", lambda c: c.edge),
    ("length_um", "{:g}", lambda c: c.length),
    ("structure", "{}", lambda c: c.structure),
    ("stage", "{}", lambda c: c.stage),
    ("figure", "{}", lambda c: c.figure),
    ("quantity", "{}", lambda c: c.quantity),
    ("model_ps", "{:.6g}", lambda c: c.value * 1e12),
    ("ngspice_ps", "{:.6g}", lambda c: c.reference * 1e12),
    ("error_pct", "{:+.3f}", lambda c: c.error_pct),
    ("bound_ratio", "{:.3f}", lambda c: c.bound_ratio),
    ("judged", "{}", lambda c: "yes" if c.judged else "no"),
]

SLEW_COLUMNS = [
    ("cell", "{}", lambda key, timing: key[0]),
    ("structure", "{}", lambda key, timing: key[1]),
    ("variant", "{}", lambda key, timing: key[2]),
    ("stage", "{}", lambda key, timing: key[3]),
    ("edge", "{}", lambda key, timing: key[4]),
    ("delay_ps", "{:.6g}", lambda key, timing: timing.delay * 1e12),
    ("input_slew_ps", "{:.6g}", lambda key, timing: timing.input_slew * 1e12),
    ("load_slew_ps", "{:.6g}", lambda key, timing: timing.load_slew * 1e12),
    ("near_delay_ps", "{:.6g}", lambda key, timing: timing.near_delay * 1e12),
    ("near_slew_ps", "{:.6g}", lambda key, timing: timing.near_slew * 1e12),
]


def slew_lines(timings):
    """Input slew of every compared stage of the chain of full RC netlists, one row a cell, wire and edge."""
    header = ["cell", "structure", "edge", *[f"stage {index} (ps)" for index in chain.COMPARED_STAGES]]
    lines = ["| " + " | ".join(header) + " |", "|" + " --- |" * len(header)]
    for (cell, structure), found in timings.items():
        for edge in stage.EDGES:
            slews = [f"{found['full', index, edge].input_slew * 1e12:.2f}" for index in chain.COMPARED_STAGES]
            lines.append("| " + " | ".join([cell, structure, edge, *slews]) + " |")
    return lines


STAGE_MODEL_COLUMNS = [
    ("cell", "{}", lambda m, t: m.cell),
    ("edge", "{}", lambda m, t: m.edge),
    ("length_um", "{:g}", lambda m, t: m.length),
    ("structure", "{}", lambda m, t: m.structure),
    ("r_w_ohm", "{:.4f}", lambda m, t: m.resistance),
    ("c_w_ff", "{:.4f}", lambda m, t: m.capacitance * 1e15),
    ("c_l_ff", "{:.4f}", lambda m, t: m.c_load * 1e15),
    ("low_ff", "{:.5g}", lambda m, t: m.bracket.low.load * 1e15),
    ("high_ff", "{:.5g}", lambda m, t: m.bracket.high.load * 1e15),
    ("r_dr_ohm", "{:.5g}", lambda m, t: m.bracket.resistance),
    ("c_int_ff", "{:.4f}", lambda m, t: m.bracket.c_int * 1e15),
    ("delay_ps", "{:.6g}", lambda m, t: m.delay * 1e12),
    ("d2m_ps", "{:.6g}", lambda m, t: m.d2m * 1e12),
    ("low_input_slew_ps", "{:.6g}", lambda m, t: m.bracket.low.input_slew * 1e12),
    ("high_input_slew_ps", "{:.6g}", lambda m, t: m.bracket.high.input_slew * 1e12),
    ("input_threshold_pct", "{:g}", lambda m, t: 100 * t.input[stage.opposite(m.edge)]),
    ("output_threshold_pct", "{:g}", lambda m, t: 100 * t.output[m.edge]),
    ("slew_lower_pct", "{:g}", lambda m, t: 100 * t.lower[stage.opposite(m.edge)]),
    ("slew_upper_pct", "{:g}", lambda m, t: 100 * t.upper[stage.opposite(m.edge)]),
    ("slew_derate", "{:g}", lambda m, t: t.derate),
]

# the figures of the summary's error table, each with the quantity it is judged or printed on
STAGE_FIGURES = [
    ("stage_model", "stage delay"),
    ("transfer_pi", "stage delay"),
    ("driving_pi", "near-end delay"),
    ("driving_pi", "near-end slew"),
    ("d2m", "stage delay"),
]


def header_facts(library):
    header = library.header
    rows = [("time unit", f"{header.time_unit:g} s"), ("capacitive load unit", f"{header.capacitance_unit:g} F")]
    for name, values in (("input_threshold_pct", header.input_threshold),
                         ("output_threshold_pct", header.output_threshold),
                         ("slew_lower_threshold_pct", header.slew_lower),
                         ("slew_upper_threshold_pct", header.slew_upper)):
        rows += [(f"{name}_{edge}", f"{100 * values[edge]:g}") for edge in stage.EDGES]
    rows.append(("slew_derate_from_library", f"{header.slew_derate:g}"))
    return ["| attribute | value |", "| --- | --- |", *[f"| {name} | {value} |" for name, value in rows]]


def stage_error_table(comparisons):
    """The worst comparison a cell, wire and figure over both edges and every compared stage."""
    groups = {}
    for c in comparisons:
        groups.setdefault((c.cell, c.structure, c.figure, c.quantity), []).append(c)
    header = ["cell", "structure", *[f"{figure} {quantity}" for figure, quantity in STAGE_FIGURES]]
    lines = ["| " + " | ".join(header) + " |", "|" + " --- |" * len(header)]
    for cell, structure in dict.fromkeys((c.cell, c.structure) for c in comparisons):
        cells = [cell, structure]
        for figure, quantity in STAGE_FIGURES:
            members = groups.get((cell, structure, figure, quantity))
            if not members:
                cells.append("none")
                continue
            worst = wiremodel.worst(members)
            cells.append(f"{worst.error_pct:+.2f}% ({worst.bound_ratio:.2f}, {worst.edge})")
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def write_stage(folder, command, library, result, notes=()):
    """Driver runs, cell check, stage model, chain comparisons, histograms and the stage summary into a run folder.

    A cell and wire whose stage model misses its bound on either edge is left out of stage_models.csv.
    Returns the lines for the run's summary and the plots drawn.
    """
    folder = Path(folder)
    missed = chain.misses(result.comparisons)
    cells = {run.cell: library.cells[run.cell] for run in result.drivers}
    pins = {name: chain.pins(cell)[0] for name, cell in cells.items()}
    driver_rows = [(run, edge, point, received, c_load) for run in result.drivers for edge in stage.EDGES
                   for point, received, (_, c_load) in zip(run.points[edge], run.received[edge],
                                                           result.loads[run.cell, edge])]
    brackets = [(run.cell, edge, stage.Bracket(low, high)) for run in result.drivers for edge in stage.EDGES
                for low, high in zip(run.points[edge], run.points[edge][1:])]
    pin_rows = [(run, pins[run.cell], edge, result.loads[run.cell, edge]) for run in result.drivers
                for edge in stage.EDGES]
    load_checks = [(check,) for check in result.load_checks]
    written = [model for model in result.models if ("stage_model", model.cell, model.structure) not in missed]
    thresholds = stage.Thresholds.of(library.header)
    slews = [((cell, structure, *key), timing) for (cell, structure), found in result.timings.items()
             for key, timing in found.items()]

    write_csv(folder / "drivers.csv", DRIVER_COLUMNS, driver_rows)
    write_csv(folder / "brackets.csv", BRACKET_COLUMNS, brackets)
    write_csv(folder / "pins.csv", PIN_COLUMNS, pin_rows)
    write_csv(folder / "load_check.csv", LOAD_CHECK_COLUMNS, load_checks)
    write_csv(folder / "cell_check.csv", CELL_CHECK_COLUMNS, [(check,) for check in result.checks])
    write_csv(folder / "chain.csv", CHAIN_COLUMNS, [(c,) for c in result.comparisons])
    write_csv(folder / "slews.csv", SLEW_COLUMNS, slews)
    write_csv(folder / "stage_models.csv", STAGE_MODEL_COLUMNS, [(model, thresholds) for model in written])
    figures = plots.stage_error_histograms(folder, result.comparisons)

    overall = chain.worst_of_each(result.comparisons, lambda c: c.figure)
    worst_rows = [(overall[figure],) for figure in chain.MODEL_FIGURES + chain.PI_FIGURES if figure in overall]
    order = sorted(missed.values(), key=lambda c: (c.figure, c.cell, c.length, c.structure))
    misses = [f"- `{chain.miss_key(c)}`: {c.figure} {c.quantity} {c.error_pct:+.2f}% ({c.edge}, stage {c.stage}, "
              f"bound ratio {c.bound_ratio:.2f})" for c in order]
    text = [
        f"# Driver cells and stage delay of run {folder.name}",
        "",
        f"Written by `{command}` (fimra/report.py). The cells are the kit's SPICE netlists, and every delay and "
        f"slew is measured at the thresholds of {library.path.name}, read from its header:",
        "",
        *header_facts(library),
        "",
        "## Cell check",
        "",
        f"Each cell drives entry {stage.CHECK_INDEX} (counted from 0) of the load index of the kit's delay table "
        f"from an identical cell on the same load, and the kit's table is read at the input slew that ngspice shows, "
        f"by linear interpolation in slew.",
        "",
        table(CELL_CHECK_COLUMNS, [(check,) for check in result.checks]),
        "",
        "## Driver resistance and internal capacitance",
        "",
        f"Each pair of neighbouring lumped loads of the driver runs ({stage.LOAD_COUNT} loads from "
        f"{stage.LEAST_LOAD * 1e15:g} fF to the cell's max_capacitance) gives R_dr and C_int. An edge names the "
        f"driving cell's output.",
        "",
        table(BRACKET_COLUMNS, brackets),
        "",
        "## Load capacitance",
        "",
        "C_L is the delay that a receiving cell adds to the driving cell on a lumped load over 0.69 R_dr of the "
        "bracket whose lower load is that load, for the receiving cell's input edge, and is what the stage model "
        "uses (drivers.csv has it at every load). C_out, the input charge of a lone cell over a full swing of its "
        "A pin over the supply, and C_half, the charge up to the pin's midpoint over half the supply, are printed "
        "beside and not used.",
        "",
        table(PIN_COLUMNS, pin_rows),
        "",
        "## Load check",
        "",
        f"The driving cell with its receiving cell on the geometric mean of the two lightest loads, against "
        f"0.69 R_dr (C_int + L + C_L) with the bracket and C_L that the stage model takes for that load. The limit "
        f"is {100 * stage.LOAD_CHECK_FRACTION:g}%, and a run that misses it fails. swapped_error_pct is the same "
        f"model with the other edge's C_L, printed and not judged.",
        "",
        table(LOAD_CHECK_COLUMNS, load_checks),
        "",
        "## Stage errors",
        "",
        f"Each entry is the worst of both edges and the {chain.COMPARED} compared stages of the ngspice chain "
        f"(full RC netlists), as the signed error, the bound ratio (over the larger of "
        f"{100 * wiremodel.ERROR_FRACTION:g}% and {wiremodel.ERROR_FLOOR * 1e12:g} ps) and the edge. The stage "
        f"model, the transfer pi to the load and the driving-point pi at the driver output are judged. D2M of R_dr "
        f"through the full RC netlist into C_L is printed and not judged.",
        "",
        *stage_error_table(result.comparisons),
        "",
        "## Worst of each judged figure",
        "",
        table(CHAIN_COLUMNS, worst_rows),
        "",
        "## Models left out",
        "",
        *(misses or ["None."]),
        "",
        "## Wires without a chain",
        "",
        f"A cell drives each parallel-lines structure of the list whose load stays inside the lumped loads of its "
        f"driver runs, from {stage.LEAST_LOAD * 1e15:g} fF to the max_capacitance of its output pin: before the run "
        f"by the hand estimate of C_w, alone and with the receiving cell's largest input capacitance in the Liberty, "
        f"and in the chain stage by the extracted C_w with C_L of the lightest load.",
        "",
        *([f"- {note}" for note in notes] or ["None."]),
        "",
        "## Slews",
        "",
        "Input slew of each compared stage of the chain of full RC netlists, an edge naming the stage's output "
        "(slews.csv has every variant and the delays).",
        "",
        *slew_lines(result.timings),
        "",
    ]
    (folder / "stage.md").write_text("\n".join(text))

    summary = ["## Driver cells and stage delay", "", "Cell check against the kit's table (stage.md).", "",
               table(CELL_CHECK_COLUMNS, [(check,) for check in result.checks]), "",
               "Load check of C_L (stage.md, load_check.csv).", "", table(LOAD_CHECK_COLUMNS, load_checks), "",
               "Worst of each judged figure against the ngspice chain (stage.md, chain.csv).", "",
               table(CHAIN_COLUMNS, worst_rows), "", "Models left out:", "", *(misses or ["None."]), ""]
    return summary, figures
