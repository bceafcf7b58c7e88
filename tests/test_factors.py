import csv
import dataclasses
import math
from types import SimpleNamespace

import pytest

from fimra import calibrate, cli, corners, extract, factors, field, layout, spice, wiremodel, wires
from fimra import run as fimra_run
from fimra.factors import Comparison, Setup
from fimra.layout import Structure
from fimra.reports import wire_models as wire_report
from fimra.wiremodel import LOADS, ModelError

# line A and B of the 2000 um pair, in 20 sections
RESISTANCE = 956.5
C_SUBSTRATE = 80.26e-15
C_COUPLING = 242.53e-15
SECTIONS = 20


@pytest.fixture(scope="module")
def ladder(tmp_path_factory):
    path = tmp_path_factory.mktemp("wire") / "pl_m2_ladder.spice"
    extract.write_ladder(path, "pl_m2_ladder", RESISTANCE, C_SUBSTRATE, C_COUPLING, RESISTANCE, C_SUBSTRATE,
                         sections=SECTIONS)
    return path


@pytest.fixture(scope="module")
def network(ladder):
    return wiremodel.read_line(ladder)


@pytest.fixture(scope="module")
def line(network):
    return wiremodel.line_models(network)


def test_step_run_against_exact_response(tmp_path, ladder, line, network):
    direct = factors.setups(line.resistance)[0]
    [found] = spice.run_pool(factors.step_run, [(ladder.resolve(), direct, line)], workers=1, runs=tmp_path / "runs")

    assert [setup for setup, _ in found] == direct
    for setup, measured in found:
        whole, source = wiremodel.driven(network, setup.source_resistance, setup.load)
        exact = whole.step_delay(source, "A_far")
        elmore = wiremodel.line_moments(network, setup.source_resistance, setup.load).elmore
        assert measured["full_far"] == pytest.approx(exact, rel=1e-4, abs=0)
        assert measured["full_lag"] == pytest.approx(elmore, rel=1e-4, abs=0)

    unloaded = found[0][1]["full_far"]
    assert unloaded == pytest.approx(0.377 * line.resistance * line.capacitance, rel=0.01, abs=0)


def outcomes(line, far):
    measured = {name: far for name in factors.MEASURES}
    measured["full_lag"] = line.moments.elmore
    return [(setup, dict(measured)) for group in factors.setups(line.resistance) for setup in group]


def structure(kind="parallel_lines"):
    return Structure("pl_x" if kind == "parallel_lines" else "cb_x", kind, "Metal2", 0.2, 0.21, 2000.0)


def rows(comparisons, figure):
    return [comparison for comparison in comparisons if comparison.figure == figure]


@pytest.mark.parametrize("offset, over", [
    (1.0, False), (1.06, True), (1.04, False), (1 / 1.06, True), (1 / 1.04, False),
])
def test_step_factor_against_far_delay(line, network, offset, over):
    far = 0.38 * line.resistance * line.capacitance / offset
    [row] = rows(factors.compare(structure(), line, network, outcomes(line, far)), "factor_038")
    assert row.judged
    assert (row.bound_ratio > 1) == over
    if offset == 1.0:
        assert row.bound_ratio == 0


def test_comb_factors_are_not_judged(line, network):
    far = wiremodel.STEP_FACTOR * line.resistance * line.capacitance
    comparisons = factors.compare(structure("comb"), line, network, outcomes(line, far))
    for figure in factors.FACTOR_FIGURES:
        [row] = rows(comparisons, figure)
        assert not row.judged and row.reason == factors.NOT_UNIFORM
    assert all(row.judged for row in rows(comparisons, "elmore") + rows(comparisons, "d2m"))


@pytest.mark.parametrize("kind", ["parallel_lines", "comb"])
def test_driving_pi_far_end_is_never_judged(line, network, kind):
    far = wiremodel.STEP_FACTOR * line.resistance * line.capacitance
    driving = rows(factors.compare(structure(kind), line, network, outcomes(line, far)), "driving_pi")
    far_rows = [row for row in driving if row.quantity.startswith("far")]
    near_rows = [row for row in driving if row.quantity.startswith("near")]
    assert len(far_rows) == len(near_rows) == 6
    assert all(row.reason == factors.FAR_END for row in far_rows)
    assert all(row.judged == (row.source_resistance > 0) for row in near_rows)


def ideal_step_outcomes(line, far, tiny=0.0):
    """Outcomes whose near-end delays are zero behind the ideal step, as ngspice reads them at A itself."""
    found = outcomes(line, far)
    for setup, measured in found:
        if setup.source_resistance == 0:
            measured["driving_near"] = measured["full_near"] = tiny
    return found


def test_near_end_behind_the_ideal_step_is_not_judged(line, network):
    far = wiremodel.STEP_FACTOR * line.resistance * line.capacitance
    comparisons = factors.compare(structure(), line, network, ideal_step_outcomes(line, far))
    near = [row for row in rows(comparisons, "driving_pi") if row.quantity.startswith("near")]
    direct = [row for row in near if row.source_resistance == 0]
    assert len(direct) == 2
    for row in direct:
        assert not row.judged and row.reason == factors.IDEAL_STEP_AT_A
        assert row.value == row.reference == 0
    assert all(row.judged and not row.reason for row in near if row.source_resistance > 0)


def test_near_end_just_past_the_ideal_step_stays_judged(line, network):
    # a source of a milliohm and near-end delays of a zeptosecond: the comparison can fail, so it is judged
    far = wiremodel.STEP_FACTOR * line.resistance * line.capacitance
    measured = {name: far for name in factors.MEASURES}
    measured.update(full_lag=line.moments.elmore, driving_near=1.1e-21, full_near=1e-21)
    comparisons = factors.compare(structure(), line, network, [(Setup(1e-3, 0.0), measured)])
    [row] = [row for row in rows(comparisons, "driving_pi") if row.quantity.startswith("near")]
    assert row.judged and row.reason == ""
    assert row.error_pct == pytest.approx(10.0)


@pytest.mark.parametrize("value, reference", [(0.0, 0.0), (1e-12, 0.0), (math.nan, 100e-12), (100e-12, math.inf)])
def test_a_judged_comparison_without_a_finite_error_raises(value, reference):
    with pytest.raises(ModelError, match="driving_pi of pl_x, near-end 50% delay"):
        Comparison("pl_x", "parallel_lines", 2000.0, "driving_pi", "near-end 50% delay", 0.0, 0.0, value,
                   reference)
    unjudged = Comparison("pl_x", "parallel_lines", 2000.0, "driving_pi", "near-end 50% delay", 0.0, 0.0, value,
                          reference, factors.IDEAL_STEP_AT_A)
    assert not unjudged.judged


def test_a_tiny_reference_stays_judged():
    found = comparison(0.0, reference=1e-21)
    assert found.judged
    assert found.error_pct == pytest.approx(-100.0)
    assert found.bound_ratio == pytest.approx(1e-21 / wiremodel.ERROR_FLOOR)


def comparison(value, figure="d2m", structure="pl_x", reason="", reference=100e-12):
    return Comparison(structure, "parallel_lines", 2000.0, figure, "far-end 50% delay", 0.0, 0.0, value, reference,
                      reason)


def test_misses_keeps_the_worst_in_both_orders():
    small, large = comparison(107e-12), comparison(90e-12)
    for order in ([small, large], [large, small]):
        assert factors.misses(order) == {("d2m", "pl_x"): large}


def test_misses_just_past_the_bound():
    over, under = comparison(105.001e-12), comparison(104.999e-12, structure="pl_y")
    assert factors.misses([over, under]) == {("d2m", "pl_x"): over}


def test_misses_ignores_unjudged_and_factor_figures():
    found = factors.misses([
        comparison(200e-12, reason=factors.FAR_END),
        comparison(200e-12, figure="factor_038"),
        comparison(101e-12, figure="elmore"),
    ])
    assert found == {}


def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_listed_misses_reads_wire_model_rows(tmp_path):
    path = pending(tmp_path, "\n".join([
        "fimra-miss:sweep_wall_over_analysis  wall time over analysis time read 1.257",
        "fimra-todo:elmore                    the Elmore model is not built",
        "fimra-miss:transfer_pi/pl_x/typ      far end 6% late behind 10 R_w",
        "fimra-miss:driving_pi/pl_y/slow      near end 40% late behind R_w",
        "",
    ]))
    assert factors.listed_misses(path) == {("transfer_pi", "pl_x")}
    assert factors.listed_misses(path, "slow") == {("driving_pi", "pl_y")}
    assert factors.listed_misses(path, "fast") == set()


@pytest.mark.parametrize("row", [
    "fimra-miss:d2m  no structure named",
    "fimra-miss:d2m//typ  empty structure",
    "fimra-miss:d2m/pl_x/more/typ  two structures",
    "fimra-miss:d2m/pl_x/typ",
    "fimra-miss:d2m/pl_x  no corner",
    "fimra-miss:d2m/pl_x/nokit  a corner of no table",
    "fimra-miss:transfer-pi/pl_x/typ  a misspelt model",
])
def test_listed_misses_refuses_a_malformed_row(tmp_path, row):
    path = pending(tmp_path, f"fimra-todo:elmore  the Elmore model is not built\n{row}\n")
    with pytest.raises(ModelError, match=":2:"):
        factors.listed_misses(path)


def test_listed_misses_refuses_a_missing_file(tmp_path):
    with pytest.raises(ModelError):
        factors.listed_misses(tmp_path / "pending")


def test_setups_of_each_group():
    direct, resistive = factors.setups(RESISTANCE)
    assert direct == [Setup(0.0, load) for load in LOADS]
    assert sorted(LOADS) == [0.0, 20e-15]
    expected = [Setup(factor * RESISTANCE, load) for factor in (1, 10) for load in LOADS]
    expected.append(Setup(100 * RESISTANCE, 0.0, lumped=True))
    assert sorted(resistive, key=lambda setup: (setup.source_resistance, setup.load)) == expected


@pytest.mark.parametrize("group", [
    [Setup(0.0, 0.0), Setup(RESISTANCE, 0.0)],
    [Setup(RESISTANCE, 20e-15), Setup(0.0, 20e-15)],
    [],
])
def test_step_run_refuses_a_mixed_group(ladder, line, group):
    with pytest.raises(ModelError):
        factors.step_run(None, (ladder, group, line))


def test_written_models_name_their_run_corner_structure_and_error(tmp_path, line, network):
    named = dataclasses.replace(line, name="pl_x")
    far = 0.377 * line.resistance * line.capacitance
    found = ideal_step_outcomes(line, far)
    # the transfer pi reads 2% late behind R_w with 20 fF, and 1% late behind 10 R_w: the first is its worst
    for setup, measured in found:
        if setup.source_resistance == line.resistance and setup.load > 0:
            measured["transfer_far"] = 1.02 * far
        if setup.source_resistance == 10 * line.resistance and setup.load > 0:
            measured["transfer_far"] = 1.01 * far
    comparisons = factors.compare(structure(), named, network, found)
    wire_report.write_wire_models(tmp_path, "fimra run", [named], comparisons, "RUN", "typ", [structure()])

    text = (tmp_path / "models" / "pl_x_transfer_pi.spice").read_text()
    header = text[:text.index(".subckt")].splitlines()
    assert all(row.startswith("* ") for row in header)
    assert header[:4] == [
        "* pl_x_transfer_pi: transfer-moment pi of pl_x",
        "* run RUN, corner typ, from the extraction of the wire at that corner",
        "* structure pl_x: parallel_lines on Metal2, width 0.2 um, space 0.21 um, length 2000 um",
        f"* worst bound ratio 0.400 against ngspice on the full RC netlist: far-end 50% delay +2.00% at R_s "
        f"{line.resistance:.4g} ohm and 20 fF",
    ]
    driving = (tmp_path / "models" / "pl_x_driving_pi.spice").read_text()
    assert "* run RUN, corner typ" in driving and "near-end 50% delay +0.00%" in driving
    assert wiremodel.read_line(tmp_path / "models" / "pl_x_transfer_pi.spice").name == "pl_x_transfer_pi"

    raw = (tmp_path / "factors.csv").read_bytes()
    assert b"\r" not in raw
    with open(tmp_path / "factors.csv", newline="") as handle:
        reader = csv.DictReader(handle)
        assert reader.fieldnames[-2:] == ["judged", "reason"]
        written = list(reader)
    assert len(written) == len(comparisons)
    for row in written:
        assert (row["judged"] == "yes") == (row["reason"] == "")
    direct = [row for row in written if row["figure"] == "driving_pi" and row["quantity"].startswith("near")
              and row["source_ohm"] == "0"]
    assert [row["reason"] for row in direct] == [factors.IDEAL_STEP_AT_A] * 2


def test_a_model_without_its_structure_is_not_written(tmp_path, line, network):
    far = 0.377 * line.resistance * line.capacitance
    comparisons = factors.compare(structure(), line, network, ideal_step_outcomes(line, far))
    with pytest.raises(fimra_run.RunError, match=line.name):
        wire_report.write_wire_models(tmp_path, "fimra run", [line], comparisons, "RUN", "typ", [structure()])


# the factors bench at signoff's corner

SMALL_PLAN = calibrate.Plan("Metal2", 0.2, 20, (0.21, 0.5, 1.5), (), (), ())
LINE = layout.make_structure("parallel_lines", "Metal2", 0.2, 0.21, 50)

# Magic's 50 / 0.2 = 250 squares at 0.088 ohm/sq on the drawn width, at RSMET2's maximum of 0.103 ohm/sq over the
# printed width 0.200 - 0.056 um and at 125 C by TC1 of 3500 ppm/K (SG13G2 Process Specification, section 2.13)
SLOW_OHMS = 22.0 * 0.103 / 0.088 * 0.200 / 0.144 * (1 + 3500e-6 * 100)


@pytest.fixture(scope="module")
def bench_cache(tmp_path_factory):
    return tmp_path_factory.mktemp("factors_cache")


def at_signoff_corner(monkeypatch, folder, name):
    corner = corners.CORNERS[name]
    header = folder / f"header_{name}.spice"
    header.write_text(corners.header_text(corner))
    values = {"HEADER": header, "CORNER": name, "VDD": corner.vdd, "TEMP": corner.temp,
              "RES": corner.wire.res, "CAP": corner.wire.cap, "DIR": folder / "bench"}
    for key, value in values.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))


def run_factors_bench(monkeypatch, folder, corner, rows, cache_folder):
    """The factors bench on the 50 um line at a signoff corner, with these pending rows, and the comparisons it
    judged."""
    (folder / "signoff").mkdir()
    (folder / "signoff" / "pending").write_text("".join(f"{row}\n" for row in rows))
    listing = folder / "line.toml"
    listing.write_text('[[structure]]\nkind = "parallel_lines"\nlayer = "Metal2"\nwidth = 0.2\nspace = 0.21\n'
                       'lengths = [50]\n')
    at_signoff_corner(monkeypatch, folder, corner)
    monkeypatch.chdir(folder)
    # three fitted spaces in place of the plan's ten keep the calibration short; these tests read the corner's R and
    # C, not the rule's accuracy
    monkeypatch.setattr(calibrate, "read_plan", lambda path: [SMALL_PLAN])
    found = {}
    measure = factors.measure

    def kept(structures, extractions, *arguments):
        found["lines"], found["comparisons"] = measure(structures, extractions, *arguments)
        return found["lines"], found["comparisons"]
    monkeypatch.setattr(factors, "measure", kept)
    cli.main(["bench", "factors", "--structures", str(listing), "--cache", str(cache_folder), "--workers", "1"])
    return found


def test_factor_at_slow_against_its_hand_calculation(tmp_path, monkeypatch, capsys, bench_cache):
    found = run_factors_bench(monkeypatch, tmp_path, "slow", [], bench_cache)
    [line] = found["lines"]
    assert line.resistance == pytest.approx(SLOW_OHMS, rel=1e-3)

    # C_w of the same line extracted with the calibration of cap wcs, whose C' typ's is about a fifth under
    stack = field.read_itf(field.default_itf())
    calibration, key = wires.calibration_for(SMALL_PLAN, stack, tmp_path / "field", "wcs", bench_cache)
    extraction = wires.extract_one(LINE, calibration, tmp_path / "again", corners.CORNERS["slow"].wire,
                                   bench_cache, key)
    c_w = extraction.figures.capacitance
    [factor] = rows(found["comparisons"], "factor_038")
    assert factor.value == pytest.approx(0.38 * SLOW_OHMS * c_w, rel=1e-3)
    assert f"bound_ratio_038 = {factor.bound_ratio:.6g}" in capsys.readouterr().out.splitlines()


def test_factors_bench_at_slow_reads_the_slow_list(tmp_path, monkeypatch, capsys, bench_cache):
    # a typ row for a model that passes at slow is not the slow list's, so the bench neither skips nor stops on it
    found = run_factors_bench(monkeypatch, tmp_path, "slow", ["fimra-miss:transfer_pi/pl_m2_w200_s210_l50/typ  x"],
                              bench_cache)
    printed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("playback_bound_ratio")]
    playback = [c for c in found["comparisons"] if c.judged and c.figure in wiremodel.MODELS]
    assert len(printed) == len(playback) and any(c.figure == "transfer_pi" for c in playback)


def test_factors_bench_at_slow_stops_on_a_slow_row_that_passes(tmp_path, monkeypatch, capsys, bench_cache):
    with pytest.raises(SystemExit, match="now meet the bound: transfer_pi/pl_m2_w200_s210_l50/slow$"):
        run_factors_bench(monkeypatch, tmp_path, "slow", ["fimra-miss:transfer_pi/pl_m2_w200_s210_l50/slow  x"],
                          bench_cache)
    printed = capsys.readouterr().out.splitlines()
    assert any(line.startswith("bound_ratio_038 = ") for line in printed)


def test_factors_bench_at_fast_stops_on_a_listed_miss_that_passes(tmp_path, monkeypatch):
    # a ladder of about the 50 um pair's figures stands in for the extraction at fast
    short = tmp_path / "ladder" / f"{LINE.name}.spice"
    short.parent.mkdir()
    extract.write_ladder(short, LINE.name, 15.0, 1.5e-15, 6.0e-15, 15.0, 1.5e-15)
    built = {}

    def build(arguments, folder, corner):
        built["corner"] = corner
        return [LINE], [SimpleNamespace(rc_netlist=short)], None, None
    monkeypatch.setattr(cli, "build_structures", build)
    listed = ["fimra-miss:driving_pi/pl_m2_w200_s210_l50/fast  x", "fimra-miss:transfer_pi/pl_m2_w200_s210_l50/slow  x"]
    with pytest.raises(SystemExit) as stop:
        run_factors_bench(monkeypatch, tmp_path, "fast", listed, None)
    assert str(stop.value) == ("signoff/pending lists these as misses, and they now meet the bound: "
                               "driving_pi/pl_m2_w200_s210_l50/fast")
    assert built["corner"] == corners.CORNERS["fast"].wire
