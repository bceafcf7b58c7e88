from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

VARIANTS = (("leak-free", "tab:blue"), ("leaky", "tab:orange"))


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


def _label(axes, x, y, title, legend_size):
    axes.set_xlabel(x)
    axes.set_ylabel(y)
    axes.set_title(title)
    axes.legend(fontsize=legend_size)


def error_histograms(folder, results, leaky):
    """Error of C against the charge reference, one PNG a structure and method (slope, dividing)."""
    paths = []
    for free, leaking in zip(results, leaky):
        for method in ("slope", "dividing"):
            figure, axes = plt.subplots(figsize=(5, 3.2))
            values = []
            for (label, colour), result in zip(VARIANTS, (free, leaking)):
                errors = [result.error_pct] if method == "slope" else result.dividing_error_pct
                values.append((label, colour, errors))
            everything = [error for _, _, errors in values for error in errors]
            edges = np.histogram_bin_edges(everything, bins=12)
            for label, colour, errors in values:
                axes.hist(errors, bins=edges, color=colour, alpha=0.6, label=f"{label} ({len(errors)})")
            _label(axes, "error against the charge reference (%)", "count", f"{free.structure}, {method}", 8)
            paths.append(_save(figure, Path(folder) / f"error_{free.structure}_{method}.png"))
    return paths


def current_against_frequency(folder, results, leaky):
    paths = []
    for kind in dict.fromkeys(result.kind for result in results):
        figure, axes = plt.subplots(figsize=(6, 4.5))
        for free, leaking in zip(results, leaky):
            if free.kind != kind:
                continue
            for (label, colour), result, style in zip(VARIANTS, (free, leaking), ("o", "s")):
                frequencies = np.array(result.fit.frequencies)
                axes.plot(frequencies * 1e-6, np.array(result.fit.currents) * 1e9, style, color=colour,
                          markersize=4)
                span = np.geomspace(frequencies.min(), frequencies.max(), 50)
                axes.plot(span * 1e-6, result.fit.line(span) * 1e9, "-", color=colour, linewidth=0.8)
            axes.annotate(f"{free.length:g} um", (free.fit.frequencies[-1] * 1e-6, free.fit.currents[-1] * 1e9),
                          fontsize=7)
        axes.set_xscale("log")
        axes.set_yscale("log")
        axes.set_xlabel("clock frequency (MHz)")
        axes.set_ylabel("I_meas - I_replica (nA)")
        axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
        axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        axes.set_title(f"{kind}: leak-free (blue), leaky (orange)")
        paths.append(_save(figure, Path(folder) / f"current_frequency_{kind}.png"))
    return paths


def capacitance_against_length(folder, results, fits):
    paths = []
    for kind in dict.fromkeys(result.kind for result in results):
        members = [result for result in results if result.kind == kind]
        figure, axes = plt.subplots(figsize=(6, 4.5))
        lengths = np.array([result.length for result in members])
        axes.plot(lengths, [result.c for result in members], "o", label="CBCM slope")
        axes.plot(lengths, [result.c_ref for result in members], "x", label="charge reference")
        for row in fits:
            if row[0] == kind and row[4] == "cbcm":
                span = np.linspace(0, lengths.max(), 50)
                axes.plot(span, row[5](span), "-", linewidth=0.8,
                          label=f"C' = {row[5].slope:.5f} fF/um, C0 = {row[5].intercept:.4f} fF")
        axes.set_xlabel("length (um)")
        axes.set_ylabel("C of line A (fF)")
        axes.set_title(kind)
        axes.legend(fontsize=8)
        paths.append(_save(figure, Path(folder) / f"capacitance_length_{kind}.png"))
    return paths


def wire_error_histograms(folder, comparisons):
    """Error of each judged factor and model against ngspice, one PNG a structure."""
    paths = []
    for structure in dict.fromkeys(comparison.structure for comparison in comparisons):
        members = [c for c in comparisons if c.structure == structure and c.judged]
        figures = list(dict.fromkeys(c.figure for c in members))
        everything = [c.error_pct for c in members if np.isfinite(c.error_pct)]
        if not everything:
            continue
        edges = np.histogram_bin_edges(everything, bins=16)
        figure, axes = plt.subplots(figsize=(6, 3.6))
        axes.hist([[c.error_pct for c in members if c.figure == name and np.isfinite(c.error_pct)]
                   for name in figures], bins=edges, stacked=True, label=figures)
        axes.set_xlabel("error against ngspice (%)")
        axes.set_ylabel("count")
        axes.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
        axes.set_title(f"{structure}, {members[0].length:g} um")
        axes.legend(fontsize=7)
        paths.append(_save(figure, Path(folder) / f"wire_error_{structure}.png"))
    return paths


def write_plots(folder, results, leaky, fits):
    return (error_histograms(folder, results, leaky) + current_against_frequency(folder, results, leaky)
            + capacitance_against_length(folder, results, fits))


# the judged figures of the chain, each with the quantity drawn
STAGE_PANELS = (("stage_model", "stage delay"), ("transfer_pi", "stage delay"), ("driving_pi", "near-end delay"),
                ("driving_pi", "near-end slew"))


def stage_error_histograms(folder, comparisons):
    """Error of each judged figure of the chain against ngspice, one PNG a wire and figure, cells stacked."""
    paths = []
    for structure in dict.fromkeys(c.structure for c in sorted(comparisons, key=lambda c: c.length)):
        for figure, quantity in STAGE_PANELS:
            members = [c for c in comparisons
                       if c.structure == structure and c.figure == figure and c.quantity == quantity and c.judged]
            if not members:
                continue
            cells = list(dict.fromkeys(c.cell for c in members))
            plot, axes = plt.subplots(figsize=(5, 3.2))
            edges = np.histogram_bin_edges([c.error_pct for c in members], bins=12)
            axes.hist([[c.error_pct for c in members if c.cell == cell] for cell in cells], bins=edges, stacked=True,
                      label=cells)
            axes.set_xlabel("error against the ngspice chain (%)")
            axes.set_ylabel("count")
            axes.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
            axes.set_title(f"{figure}, {quantity}, {structure}")
            axes.legend(fontsize=7)
            name = f"stage_error_{structure}_{figure}_{quantity.replace(' ', '_').replace('-', '_')}.png"
            paths.append(_save(plot, Path(folder) / name))
    return paths


def chain_delay_against_length(folder, comparisons):
    """Mean compared-stage delay against wire length a cell, ngspice and each OpenSTA calculator and analysis."""
    paths = []
    stages = [c for c in comparisons if c.stage != "chain"]
    for cell in dict.fromkeys(c.cell for c in stages):
        mine = [c for c in stages if c.cell == cell]
        lengths = sorted({c.length for c in mine})
        plot, axes = plt.subplots(figsize=(5, 3.2))
        first = [c for c in mine if (c.calculator, c.analysis) == (mine[0].calculator, mine[0].analysis)]
        axes.plot(lengths, [np.mean([c.reference for c in first if c.length == length]) * 1e12 for length in lengths],
                  "o-", color="black", label="ngspice")
        for calculator, analysis in dict.fromkeys((c.calculator, c.analysis) for c in mine):
            rows = [c for c in mine if (c.calculator, c.analysis) == (calculator, analysis)]
            axes.plot(lengths, [np.mean([c.value for c in rows if c.length == length]) * 1e12 for length in lengths],
                      "s--", label=f"OpenSTA {calculator} {analysis}")
        _label(axes, "wire length (um)", "stage delay (ps)", f"{cell}, mean of the compared stages and edges", 7)
        paths.append(_save(plot, Path(folder) / f"chain_delay_{cell}.png"))
    return paths


def ring_frequency_against_length(folder, rows):
    """Ring frequency against wire length a cell, with the bands of the kit's rule and of the extracted cells."""
    paths = []
    for cell in dict.fromkeys(r.cell for r, *_ in rows):
        mine = sorted([row for row in rows if row[0].cell == cell], key=lambda row: row[0].length)
        lengths = [r.length for r, *_ in mine]
        plot, axes = plt.subplots(figsize=(5, 3.2))
        axes.plot(lengths, [r.frequency * 1e-6 for r, *_ in mine], "o-", color="black", label="calibrated rule")
        for index, label, style in ((2, "kit's Magic rule", "s--"), (3, "extracted cells", "^:")):
            points = [(row[0].length, row[index].frequency * 1e-6) for row in mine if row[index] is not None]
            if points:
                axes.plot(*zip(*points), style, label=label)
        axes.set_xscale("log")
        axes.set_yscale("log")
        _label(axes, "wire length (um)", "ring frequency (MHz)", f"{cell}, 11 stages", 7)
        paths.append(_save(plot, Path(folder) / f"ring_frequency_{cell}.png"))
    return paths
