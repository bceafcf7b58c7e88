import shutil
from pathlib import Path

from fimra import chain, plots, sta
from fimra.tables import LENGTH_COLUMN, named, table, write_csv

# one OpenSTA delay against the ngspice chain of full RC netlists
STA_COLUMNS = [
    *named("cell"),
    LENGTH_COLUMN,
    *named("structure", "calculator", "analysis", "stage", "edge"),
    ("sta_ps", "{:.6g}", lambda c: c.value * 1e12),
    ("ngspice_ps", "{:.6g}", lambda c: c.reference * 1e12),
    ("error_pct", "{:+.3f}", lambda c: c.error_pct),
    ("judged", "{}", lambda c: "yes" if c.judged else "no"),
]

# the full-swing input charge of a kit cell and of its extracted layout
CHARGE_COLUMNS = [
    *named("cell", "edge"),
    ("kit_ff", "{:.4f}", lambda c: c.kit * 1e15),
    ("extracted_ff", "{:.4f}", lambda c: c.extracted * 1e15),
    ("difference_ff", "{:.4f}", lambda c: c.difference * 1e15),
    ("capacitors_ff", "{:.4f}", lambda c: c.traced * 1e15),
    ("capacitor_share", "{:.3f}", lambda c: c.share),
]

# the chain of extracted cells against the chain of the kit's netlists
EXTRACTED_COLUMNS = [
    *named("cell", "structure"),
    ("input_edge", "{}", lambda d: d.edge),
    ("netlist_ps", "{:.6g}", lambda d: d.netlist * 1e12),
    ("extracted_ps", "{:.6g}", lambda d: d.extracted * 1e12),
    ("difference_pct", "{:+.2f}", lambda d: d.error_pct),
]


def error_lines(comparisons):
    """The worst stage and chain error a cell and wire, for each calculator and analysis."""
    keys = list(dict.fromkeys((c.cell, c.structure, c.length) for c in comparisons))
    setups = list(dict.fromkeys((c.calculator, c.analysis) for c in comparisons))
    header = ["cell", "structure", *[f"{calculator} {analysis} {kind}" for calculator, analysis in setups
                                     for kind in ("stage", "chain")]]
    lines = ["| " + " | ".join(header) + " |", "|" + " --- |" * len(header)]
    for cell, structure, _ in sorted(keys, key=lambda key: (key[0], key[2])):
        cells = [cell, structure]
        for calculator, analysis in setups:
            mine = [c for c in comparisons if (c.cell, c.structure, c.calculator, c.analysis) ==
                    (cell, structure, calculator, analysis)]
            for kind in ("stage", "chain"):
                rows = [c for c in mine if (c.stage == "chain") == (kind == "chain")]
                if not rows:
                    cells.append("no path")
                    continue
                worst = max(rows, key=lambda c: abs(c.error_pct))
                cells.append(f"{worst.error_pct:+.2f}% ({worst.edge}, {worst.stage})")
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def write_spef_set(folder, timed, missed):
    """The SPEF of every chain that met the limit into the run folder's spef/, by cell and structure."""
    written = []
    for (cell, structure), found in timed.chains.items():
        if (cell, structure) in missed:
            continue
        target = Path(folder) / "spef" / f"{cell}_{structure}.spef"
        target.parent.mkdir(exist_ok=True)
        shutil.copyfile(found.folder / "chain.spef", target)
        written.append(target.name)
    return written


def write_chain(folder, command, library, comparisons, missed, written, corner, charges=(), differences=()):
    """OpenSTA against the ngspice chain and the extracted cells into a run folder, written naming the SPEF files
    of the chains that met the limit. Returns the summary's lines and the plots drawn."""
    folder = Path(folder)
    write_csv(folder / "sta.csv", STA_COLUMNS, [(c,) for c in comparisons])
    if charges:
        write_csv(folder / "cell_charge.csv", CHARGE_COLUMNS, [(c,) for c in charges])
    if differences:
        write_csv(folder / "extracted_chain.csv", EXTRACTED_COLUMNS, [(d,) for d in differences])
    figures = plots.chain_delay_against_length(folder, comparisons)

    judged = [c for c in comparisons if c.judged]
    worst = [(sta.worst([c for c in judged if (c.stage == "chain") == chain_kind]),) for chain_kind in (False, True)
             if any((c.stage == "chain") == chain_kind for c in judged)]
    misses = [f"- `{sta.miss_key(cell, structure, corner)}`: {row.stage} {row.edge} {row.error_pct:+.2f}%"
              for (cell, structure), row in sorted(missed.items())]
    text = [
        f"# OpenSTA chain of run {folder.name}",
        "",
        f"Written by `{command}` (fimra/reports/chain.py). OpenSTA times each chain from the first compared stage's "
        f"input on {library.path.name}, the chain's Verilog and the project's SPEF of its wires, with the input "
        f"transition that ngspice shows there, and each stage delay runs from a stage's input to the next one's. "
        f"{sta.JUDGED[0]} with the {sta.JUDGED[1]} analysis is judged against the ngspice chain of the kit's cell "
        f"netlists on the full RC netlists, to {sta.ERROR_LIMIT_PCT:g}%, and the other calculator and analysis are "
        f"printed beside. A chain error is the sum of the {len(chain.COMPARED_STAGES)} compared stages on the path "
        f"whose first compared stage's output has the edge named.",
        "",
        "## Errors",
        "",
        "Each entry is the worst error of a cell and wire, with the edge and stage that set it.",
        "",
        *error_lines(comparisons),
        "",
        "## Worst judged",
        "",
        table(STA_COLUMNS, worst),
        "",
        "## Chains left out",
        "",
        *(misses or ["None."]),
        "",
        f"The SPEF of every other chain is in spef/ ({len(written)} files).",
        "",
    ]
    if charges or differences:
        text += [
            "## Extracted cells",
            "",
            "The cells that Magic extracts from the kit's layouts, with the kit's own tech, against the kit's "
            "netlists: the input charge over a full swing of A, the part of the difference that the extracted "
            "capacitors on A carry, and the chain of extracted cells against the chain of netlists over the compared "
            "stages. This is a report and not judged.",
            "",
            table(CHARGE_COLUMNS, [(c,) for c in charges]),
            "",
            table(EXTRACTED_COLUMNS, [(d,) for d in differences]),
            "",
        ]
    (folder / "chain.md").write_text("\n".join(text))
    summary = ["## OpenSTA chain", "", "Worst judged stage and chain error (chain.md, sta.csv).", "",
               table(STA_COLUMNS, worst), "", "Chains left out:", "", *(misses or ["None."]), ""]
    return summary, figures
