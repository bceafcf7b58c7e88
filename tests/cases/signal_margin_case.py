"""The 100 um ladder case planned and swept as a bench sweeps a structure at typ.

Run as a script in a checkout of 9a03203, it prints the signal margin of that commit's fit bench on the case,
which tests/test_cbcm_runs.py holds the cbcm bench's figure to.
"""
import sys
import tempfile
from pathlib import Path
from types import SimpleNamespace

from fimra import cbcm, cli, corners, netlist
from fimra.layout import Structure

LADDER = Path(__file__).resolve().parent / "ladder_symmetric_20.spice"


def sweep(folder, bench_name, workers=2):
    """The results of a sweep bench's cbcm.measure on the ladder, with its options."""
    folder = Path(folder)
    condition = corners.condition(folder / "headers")
    bench = cbcm.Bench()
    ladder = netlist.read_netlist(LADDER)
    figures = SimpleNamespace(resistance=ladder.resistance("A", "A_far"), capacitance=ladder.net_capacitance("A"))
    extraction = SimpleNamespace(rc_netlist=LADDER, figures=figures)
    structure = Structure("lines", "parallel_lines", "Metal2", 0.2, 0.21, 100.0)
    _, plans = cli.sweep_plans([structure], [extraction], condition, folder / "runs", bench)
    options = cli.SWEEP_BENCHES[bench_name][0]
    return cbcm.measure([structure], [extraction], condition, folder / "runs", plans, workers, bench, **options)


if __name__ == "__main__":
    with tempfile.TemporaryDirectory() as folder:
        [result] = sweep(folder, "fit")
        figures = dict(cli.SWEEP_BENCHES["fit"][1](result))
    print(f"signal_margin = {figures['signal_margin']:.6g}", file=sys.stdout)
