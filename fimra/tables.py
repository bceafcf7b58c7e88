import csv
import operator

NAN = float("nan")

# a structure's drawn length
LENGTH_COLUMN = ("length_um", "{:g}", operator.attrgetter("length"))

# a model against its ngspice reference, in ps, with its bound ratio
JUDGED_COLUMNS = [
    ("model_ps", "{:.6g}", lambda c: c.value * 1e12),
    ("ngspice_ps", "{:.6g}", lambda c: c.reference * 1e12),
    ("error_pct", "{:+.3f}", lambda c: c.error_pct),
    ("bound_ratio", "{:.3f}", lambda c: c.bound_ratio),
    ("judged", "{}", lambda c: "yes" if c.judged else "no"),
]


def named(*names):
    """Columns that print the attribute of their own name as it is."""
    return [(name, "{}", operator.attrgetter(name)) for name in names]


def entries(*names):
    """Columns that print, as they are, the entries of an item's first part, a tuple, in order."""
    return [(name, "{}", lambda first, *rest, index=index: first[index]) for index, name in enumerate(names)]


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
