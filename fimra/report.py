import csv
import datetime
import subprocess
from pathlib import Path


def commit():
    try:
        result = subprocess.run(
            ["git", "describe", "--always", "--dirty", "--abbrev=10"],
            capture_output=True, text=True, check=True,
        )
    except (OSError, subprocess.CalledProcessError) as error:
        raise RuntimeError(f"cannot name the commit for the report: {error}") from error
    return result.stdout.strip()


def run_folder(root, command):
    stamp = datetime.datetime.now().strftime("%Y%m%d-%H%M%S")
    name = "_".join([stamp, commit(), command.replace("fimra ", "").replace(" ", "").replace("--", "-")])
    folder = Path(root) / name
    folder.mkdir(parents=True, exist_ok=False)
    return folder


CBCM_COLUMNS = [
    ("structure", "{}"),
    ("length_um", "{:g}"),
    ("frequency_hz", "{:.6g}"),
    ("c_ff", "{:.4f}"),
    ("c_ref_ff", "{:.4f}"),
    ("error_pct", "{:+.3f}"),
    ("bound_ratio", "{:.3f}"),
    ("c_replica_ff", "{:.4f}"),
    ("replica_hand_ff", "{:.4f}"),
    ("replica_ratio", "{:.3f}"),
    ("overlap_ps", "{:.3g}"),
    ("c_capped_ff", "{}"),
    ("step_ratio", "{}"),
]


def cbcm_rows(results):
    for result in results:
        yield {
            "structure": result.structure,
            "length_um": result.length,
            "frequency_hz": result.point.frequency,
            "c_ff": result.point.c,
            "c_ref_ff": result.c_ref,
            "error_pct": result.error_pct,
            "bound_ratio": result.bound_ratio,
            "c_replica_ff": result.point.c_replica,
            "replica_hand_ff": result.replica_hand,
            "replica_ratio": result.replica_ratio,
            "overlap_ps": result.point.overlap_ps,
            "c_capped_ff": "" if result.c_capped is None else f"{result.c_capped:.4f}",
            "step_ratio": "" if result.step_ratio is None else f"{result.step_ratio:.3f}",
        }


def cbcm_table(results):
    lines = [
        "| " + " | ".join(name for name, _ in CBCM_COLUMNS) + " |",
        "|" + " --- |" * len(CBCM_COLUMNS),
    ]
    for row in cbcm_rows(results):
        lines.append("| " + " | ".join(form.format(row[name]) for name, form in CBCM_COLUMNS) + " |")
    return "\n".join(lines)


def write_cbcm(folder, results, condition, command):
    with open(Path(folder) / "cbcm.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=[name for name, _ in CBCM_COLUMNS])
        writer.writeheader()
        for row in cbcm_rows(results):
            writer.writerow(row)

    summary = [
        f"# CBCM at {condition.corner}",
        "",
        f"Run {Path(folder).name}: `{command}`, {condition.vdd:g} V, {condition.temp:g} C.",
        "",
        cbcm_table(results),
        "",
    ]
    (Path(folder) / "cbcm.md").write_text("\n".join(summary))
