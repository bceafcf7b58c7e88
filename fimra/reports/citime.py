"""Seconds of each bench and planted fault of a sign-off, from signoff's out folder, for doc/ci-time.md.

    python -m fimra.reports.citime build/signoff/fimra [build/signoff/fimra ...]

A run's seconds are the time from signoff's writing its command file (command.log.cmd) to its writing the
command's log (command.log). With two folders the second column group is the second sign-off, and the ratio of
the two totals is printed under the table.
"""
import sys
from pathlib import Path

from fimra import FimraError
from fimra.corners import CORNERS


class TimeError(FimraError):
    pass


def run_seconds(folder):
    """Seconds of the command run in one bench and corner folder."""
    folder = Path(folder)
    command, log = folder / "command.log.cmd", folder / "command.log"
    for path in (command, log):
        if not path.is_file():
            raise TimeError(f"{path} is missing, so the run in {folder} did not finish or was not made")
    seconds = log.stat().st_mtime - command.stat().st_mtime
    if seconds < 0:
        raise TimeError(f"{log} is older than {command}")
    return seconds


def bench_runs(spec):
    """{bench: {corner: seconds}} of the spec folder of one sign-off."""
    spec = Path(spec)
    if not spec.is_dir():
        raise TimeError(f"{spec} is missing")
    found = {}
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        if folder.name not in CORNERS:
            raise TimeError(f"{folder}: {folder.name} is no corner of the table ({', '.join(CORNERS)})")
        found.setdefault(folder.parent.name, {})[folder.name] = run_seconds(folder)
    if not found:
        raise TimeError(f"{spec} holds no bench run")
    return found


def times(out):
    """[(part, name, {corner: seconds})] of one sign-off's out folder: every bench, then every fault."""
    out = Path(out)
    rows = [("bench", name, corners) for name, corners in bench_runs(out / "spec").items()]
    faults = out / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            runs = bench_runs(fault / "run" / "spec")
            if len(runs) != 1:
                raise TimeError(f"{fault}: the fault ran {len(runs)} benches, not one")
            [(_, corners)] = runs.items()
            rows.append(("fault", fault.name, corners))
    return rows


def table(outs):
    """Markdown lines of the seconds of one or more sign-offs, each a group of corner columns and a total."""
    sets = [{(part, name): corners for part, name, corners in times(out)} for out in outs]
    keys = list(dict.fromkeys(key for found in sets for key in found))
    corners = [name for name in CORNERS if any(name in runs for found in sets for runs in found.values())]
    header = ["part"] + [f"{corner} ({index + 1})" if len(sets) > 1 else corner
                         for index in range(len(sets)) for corner in corners + ["total"]]
    lines = ["| " + " | ".join(header) + " |", "|" + " --- |" * len(header)]
    sums = [0.0] * len(sets)
    for part, name in keys:
        cells = [f"{part} {name}"]
        for index, found in enumerate(sets):
            runs = found.get((part, name), {})
            cells += [f"{runs[corner]:.0f}" if corner in runs else "" for corner in corners]
            total = sum(runs.values())
            sums[index] += total
            cells.append(f"{total:.0f}" if runs else "")
        lines.append("| " + " | ".join(cells) + " |")
    lines.append("")
    lines += [f"run time of sign-off {index + 1}: {total:.0f} s" for index, total in enumerate(sums)]
    if len(sets) == 2:
        lines.append(f"ratio of sign-off 2 to sign-off 1: {sums[1] / sums[0]:.3f}")
    return lines


def main(argv=None):
    words = sys.argv[1:] if argv is None else list(argv)
    if not 1 <= len(words) <= 2:
        raise SystemExit("usage: python -m fimra.reports.citime OUT_FOLDER [OUT_FOLDER]")
    try:
        print("\n".join(table(words)))
    except FimraError as error:
        raise SystemExit(f"citime: {error}") from None


if __name__ == "__main__":
    main()
