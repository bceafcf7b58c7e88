import csv
import dataclasses

import pytest

from fimra import chain, corners, liberty, stage
from fimra.chain import COMPARED_STAGES, VARIANTS, CellCheck, Result, StageModel, Timing
from fimra.reports import stage as stage_report
from fimra.stage import EDGES, Bracket, DriverRun, LoadPoint

CELL = "sg13g2_inv_1"


@pytest.fixture(scope="module")
def library():
    return liberty.read(liberty.library_path(corners.CORNERS["typ"]), [CELL])


# C_L of each input edge, unequal so that a swapped edge shows
C_LOAD = {"rise": 1.8e-15, "fall": 1.5e-15}

# input slew of the driving cell on each lumped load, growing with the load as the feeding cell's output does
INPUT_SLEWS = (6e-11, 7e-11, 9e-11)


def result(stage_errors):
    """A made-up result at 100 and 1000 um whose stage model reads stage_errors[length] over the chain."""
    points = {edge: tuple(LoadPoint(load, 1e-10 + 4e3 * load, 8e-11, slew)
                          for load, slew in zip((1e-14, 3e-14, 3e-13), INPUT_SLEWS)) for edge in EDGES}
    received = {edge: tuple(LoadPoint(point.load, point.delay + 4e3 * C_LOAD[edge], 8e-11, 7e-11)
                            for point in points[edge]) for edge in EDGES}
    check = {edge: LoadPoint(2.34e-14, 1.2e-10, 1e-10, 1e-10) for edge in EDGES}
    probe = {edge: LoadPoint(1.7e-14, 1e-10 + 4e3 * (1.7e-14 + C_LOAD[edge]), 8e-11, 7e-11) for edge in EDGES}
    run = DriverRun(CELL, points, received, check, probe, {"rise": 3.7e-15, "fall": 3.8e-15},
                    {"rise": 2.3e-15, "fall": 2.4e-15})
    loads = {(CELL, edge): stage.receiving_loads(points[edge], received[edge]) for edge in EDGES}
    load_checks = [stage.load_check(CELL, edge, points[edge], loads[CELL, edge], probe[edge],
                                    loads[CELL, stage.opposite(edge)]) for edge in EDGES]
    models, comparisons, timings = [], [], {}
    for length, error in stage_errors.items():
        found = {}
        for edge in EDGES:
            pair = Bracket(*points[edge][:2])
            model = StageModel(CELL, edge, length, f"pl_{length:g}", 47.8, 1.6e-14, C_LOAD[edge], pair,
                               1e-10 * (1 + error), 9e-11)
            models.append(model)
            for variant in VARIANTS:
                for index in COMPARED_STAGES:
                    found[variant, index, edge] = Timing(1e-10, 8e-11, 8e-11, 9e-11, 7e-11)
        timings[CELL, f"pl_{length:g}"] = found
        comparisons += [c for model in models if model.length == length for c in chain.compare(model, found)]
    checks = [CellCheck(CELL, edge, 2.34e-14, 1e-10, 1.2e-10, 1.25e-10) for edge in EDGES]
    return Result([run], loads, load_checks, models, comparisons, checks, timings, [])


def test_write_stage(tmp_path, library):
    summary, figures = stage_report.write_stage(tmp_path, "fimra run", library, result({100.0: 0.08, 1000.0: 0.01}),
                                                "typ")

    text = (tmp_path / "stage.md").read_text()
    for heading in ("## Cell check", "## Driver resistance and internal capacitance", "## Load capacitance",
                    "## Load check", "## Stage errors", "## Models left out", "## Slews"):
        assert heading in text
    assert text.index("## Cell check") < text.index("## Stage errors")
    assert "`fimra-miss:stage/sg13g2_inv_1/pl_100/typ`" in text
    # the cell check: 120 ps against the table's 125 ps
    assert "| 120 | 125 | -4.00 |" in text

    with open(tmp_path / "stage_models.csv") as handle:
        written = list(csv.DictReader(handle))
    assert {row["length_um"] for row in written} == {"1000"}
    assert len(written) == 2
    assert figures and all(path.is_file() for path in figures)
    assert any("Models left out" in line for line in summary)


def test_bracket_table_against_hand_calculation(tmp_path, library):
    stage_report.write_stage(tmp_path, "fimra run", library, result({1000.0: 0.0}), "typ")
    with open(tmp_path / "brackets.csv") as handle:
        first = next(csv.DictReader(handle))
    # delays 1e-10 + 4e3 C: slope 4e3 s/F, so R_dr = 4e3 / 0.69 and C_int = 1e-10 / 4e3 = 25 fF
    assert float(first["r_dr_ohm"]) == pytest.approx(4e3 / 0.69, rel=1e-4, abs=0)
    assert float(first["c_int_ff"]) == pytest.approx(25.0, rel=1e-4, abs=0)
    assert first["low_ff"] == "10" and first["high_ff"] == "30"


def test_pins_against_the_liberty(tmp_path, library):
    stage_report.write_stage(tmp_path, "fimra run", library, result({1000.0: 0.0}), "typ")
    with open(tmp_path / "pins.csv") as handle:
        rows = {row["input_edge"]: row for row in csv.DictReader(handle)}
    assert float(rows["rise"]["liberty_ff"]) == pytest.approx(2.9192, rel=1e-4, abs=0)
    assert float(rows["fall"]["liberty_ff"]) == pytest.approx(2.81571, rel=1e-4, abs=0)
    assert float(rows["rise"]["c_out_over_liberty"]) == pytest.approx(3.7 / 2.9192, rel=1e-3, abs=0)



def test_load_capacitance_of_each_edge(tmp_path, library):
    # the receiving cell adds 4e3 C_L to a delay of slope 4e3 s/F, so each edge reads its own C_L
    stage_report.write_stage(tmp_path, "fimra run", library, result({1000.0: 0.0}), "typ")
    with open(tmp_path / "pins.csv") as handle:
        pins = {row["input_edge"]: row for row in csv.DictReader(handle)}
    with open(tmp_path / "drivers.csv") as handle:
        drivers = list(csv.DictReader(handle))
    with open(tmp_path / "load_check.csv") as handle:
        checks = {row["edge"]: row for row in csv.DictReader(handle)}
    for edge in EDGES:
        assert float(pins[edge]["c_l_least_ff"]) == pytest.approx(C_LOAD[edge] * 1e15, rel=1e-4, abs=0)
        assert float(pins[edge]["c_l_greatest_ff"]) == pytest.approx(C_LOAD[edge] * 1e15, rel=1e-4, abs=0)
        found = [float(row["c_l_ff"]) for row in drivers if row["edge"] == edge]
        assert found == pytest.approx([C_LOAD[edge] * 1e15] * 3, rel=1e-4, abs=0)
        assert float(checks[edge]["error_pct"]) == pytest.approx(0.0, abs=1e-6)
    # on 17 fF the rise reads 100 + 4 * (17 + 1.8) = 175.2 ps, and with the fall's 1.5 fF the model reads 174.0 ps
    assert float(checks["rise"]["swapped_error_pct"]) == pytest.approx(100 * (174.0 - 175.2) / 175.2, abs=1e-3)
    assert float(checks["fall"]["swapped_error_pct"]) == pytest.approx(100 * (175.2 - 174.0) / 174.0, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_load_capacitance(tmp_path, library, order):
    found = result({1000.0: 0.0})
    loads = {key: tuple(zip([load for load, _ in values], [1.5e-15, 1.7e-15, 1.6e-15][::order]))
             for key, values in found.loads.items()}
    stage_report.write_stage(tmp_path, "fimra run", library, dataclasses.replace(found, loads=loads), "typ")
    with open(tmp_path / "pins.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert {(row["c_l_least_ff"], row["c_l_greatest_ff"]) for row in rows} == {("1.5000", "1.7000")}


def test_stage_models_carry_input_slew_and_thresholds(tmp_path, library):
    # thresholds unequal between the edges, so that a row that took its output's edge for its input shows
    header = dataclasses.replace(library.header, input_threshold={"rise": 0.45, "fall": 0.55},
                                 output_threshold={"rise": 0.4, "fall": 0.6}, slew_lower={"rise": 0.1, "fall": 0.3},
                                 slew_upper={"rise": 0.9, "fall": 0.7}, slew_derate=0.5)
    found = result({1000.0: 0.0})
    stage_report.write_stage(tmp_path, "fimra run", dataclasses.replace(library, header=header), found, "typ")

    raw = (tmp_path / "stage_models.csv").read_bytes()
    assert b"\r" not in raw
    with open(tmp_path / "stage_models.csv", newline="") as handle:
        rows = {row["edge"]: row for row in csv.DictReader(handle)}
    # the rise row is the driving cell's output rising, so its input falls
    expected = {"rise": ("55", "40", "30", "70"), "fall": ("45", "60", "10", "90")}
    for model in found.models:
        row = rows[model.edge]
        assert float(row["low_input_slew_ps"]) == pytest.approx(model.bracket.low.input_slew * 1e12, rel=1e-6)
        assert float(row["high_input_slew_ps"]) == pytest.approx(model.bracket.high.input_slew * 1e12, rel=1e-6)
        assert (row["low_input_slew_ps"], row["high_input_slew_ps"]) == ("60", "70")
        assert (row["input_threshold_pct"], row["output_threshold_pct"], row["slew_lower_pct"],
                row["slew_upper_pct"]) == expected[model.edge]
        assert row["slew_derate"] == "0.5"
