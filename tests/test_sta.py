import dataclasses
import re
from pathlib import Path

import pytest

from fimra import chain, corners, liberty, sta, wiremodel
from fimra.reports import chain as chain_report
from fimra.chain import Timing
from fimra.netlist import Network
from fimra.sta import StaError, StaReadError
from fimra.stage import EDGES, opposite

CASES = Path(__file__).parent / "cases"
LADDER = CASES / "spef_ladder.spice"
REPORT = CASES / "sta_chain_report.txt"
LIBERTY = liberty.library_path(corners.CORNERS["typ"])
CELL = "sg13g2_inv_1"
PS = 1e-12
NS = 1e-9

# unequal, so that a swapped port edge shows
SLEWS = {"rise": 60 * PS, "fall": 150 * PS}


def near(expected, rel=1e-9):
    return pytest.approx(expected, rel=rel, abs=0)


@pytest.fixture(scope="module")
def ladder():
    return wiremodel.read_line(LADDER)


@pytest.fixture(scope="module")
def inv_1():
    return liberty.read(LIBERTY, [CELL]).cells[CELL]


@pytest.fixture(scope="module")
def timed(ladder, tmp_path_factory):
    return sta.time_chain(CELL, ladder, LIBERTY, SLEWS, tmp_path_factory.mktemp("ladder"))


@pytest.fixture(scope="module")
def lumped(ladder, tmp_path_factory):
    # the ladder with 1 mOhm resistors, which the cell sees as its whole capacitance
    network = Network(ladder.path, ladder.name, ladder.ports,
                      [dataclasses.replace(resistor, value=1e-3) for resistor in ladder.resistors], ladder.capacitors)
    return network, sta.time_chain(CELL, network, LIBERTY, SLEWS, tmp_path_factory.mktemp("lumped"))


def saved_report():
    # the first line says where the report comes from and is not OpenSTA's
    return REPORT.read_text().split("\n", 1)[1]


# the parser on a report saved from a run of sta here

def test_saved_report():
    arrivals, timings = sta.timings_of(sta.parse_report(saved_report()), "A", "Y")
    assert timings["dmp_ceff_elmore", "max", 1, "fall"] == Timing(
        0.117606 * NS, 0.090 * NS, 0.090892 * NS, 0.105105 * NS, 0.088033 * NS)
    assert timings["dmp_ceff_elmore", "max", 1, "rise"] == Timing(
        0.137116 * NS, 0.110 * NS, 0.113627 * NS, 0.124546 * NS, 0.111355 * NS)
    assert timings["dmp_ceff_elmore", "max", 3, "rise"].delay == near((0.396950 - 0.265863) * NS)
    assert timings["dmp_ceff_elmore", "max", 3, "fall"].delay == near((0.373239 - 0.246022) * NS)
    assert timings["dmp_ceff_elmore", "min", 1, "fall"].delay == near(0.113510 * NS)
    assert arrivals["dmp_ceff_elmore", "max", 0, "rise"] == 0
    assert arrivals["dmp_ceff_elmore", "max", 3, "rise"] == near(0.396950 * NS)
    assert arrivals["dmp_ceff_elmore", "max", 7, "rise"] == near(0.898328 * NS)
    assert {key[2] for key in timings} == set(range(chain.SHAPING, chain.STAGES))
    assert len(timings) == len(sta.CALCULATORS) * len(sta.ANALYSES) * (chain.STAGES - chain.SHAPING) * 2


def without(text, pattern, count=1):
    lines = text.splitlines()
    found = [number for number, line in enumerate(lines) if re.search(pattern, line)]
    assert len(found) >= count
    for number in reversed(found[:count]):
        del lines[number]
    return "\n".join(lines)


def test_report_missing_a_stage_fails():
    paths = sta.parse_report(without(saved_report(), r"v stage4/A "))
    with pytest.raises(StaError, match="dmp_ceff_elmore max has no fall at stage4/A, so stage 3 is missing"):
        sta.timings_of(paths, "A", "Y")


@pytest.mark.parametrize("old, new, match", [
    ("^ stage4/A (sg13g2_inv_4)", "^ stage4/A sg13g2_inv_4", "an unparsed line"),
    ("Path Group: unconstrained", "Path Group: clk", "an unparsed line"),
    (" time 1ns", " time 1ns 2", "an unparsed line"),
    (" time 1ns", " time 1ps", "time unit is '1ps', not 1ns"),
    ("== end", "", "no end line"),
    ("== arnoldi min fall", "== arnoldi min rise", "a path reported twice"),
    ("== arnoldi min fall", "== arnoldi maximum fall", "an unknown section"),
    ("Path Type: max", "Path Type: min", "a path in the max section"),
    ("0.000000 v input external delay", "0.000000 ^ input external delay", "starts on another edge"),
])
def test_garbled_report_fails(old, new, match):
    text = saved_report()
    assert old in text
    with pytest.raises(StaError, match=match):
        sta.parse_report(text.replace(old, new, 1))


def test_report_missing_a_section_fails():
    text = saved_report()
    start = text.index("== arnoldi min fall")
    with pytest.raises(StaError, match="no path for arnoldi min fall"):
        sta.parse_report(text[:start] + text[text.index("== end"):])


def no_path(text, section):
    """The report with one section's path replaced by OpenSTA's line for no path."""
    start = text.index(section)
    end = text.index("\n== ", start + len(section))
    return text[:start] + section + "\nNo paths found." + text[end:]


def test_printed_calculator_without_a_path_is_left_out():
    text = no_path(no_path(saved_report(), "== arnoldi min rise"), "== arnoldi min fall")
    paths = sta.parse_report(text)
    assert paths["arnoldi", "min", "rise"] is None and paths["arnoldi", "max", "rise"]
    arrivals, timings = sta.timings_of(paths, "A", "Y")
    assert {key[:2] for key in timings} == {("dmp_ceff_elmore", "max"), ("dmp_ceff_elmore", "min"),
                                           ("arnoldi", "max")}
    reference = {("full", index, edge): Timing(1e-10, 1e-10, 1e-10, 1e-10, 1e-10)
                 for index in chain.COMPARED_STAGES for edge in sta.EDGES}
    found = sta.ChainTiming(arrivals, timings, None)
    rows = sta.compare(CELL, "pl_a", 100.0, found, reference)
    assert {(row.calculator, row.analysis) for row in rows} == {("dmp_ceff_elmore", "max"), ("dmp_ceff_elmore", "min"),
                                                               ("arnoldi", "max")}
    assert any("| no path | no path |" in line for line in chain_report.error_lines(rows + [
        dataclasses.replace(rows[0], calculator="arnoldi", analysis="min", structure="pl_b")]))


@pytest.mark.parametrize("section", ["== dmp_ceff_elmore max rise", "== dmp_ceff_elmore max fall"])
def test_judged_calculator_without_a_path_fails(section):
    with pytest.raises(StaError, match="no path for the judged dmp_ceff_elmore max"):
        sta.parse_report(no_path(saved_report(), section))


def test_no_path_beside_a_path_fails():
    text = saved_report()
    start = text.index("== arnoldi min rise")
    end = text.index("\n== ", start + 5)
    with pytest.raises(StaError, match="a section with a path and no path"):
        sta.parse_report(text[:end] + "\nNo paths found." + text[end:])
    with pytest.raises(StaError, match="a line after a section's report of no path"):
        section = "== arnoldi min rise"
        sta.parse_report(text[:start] + section + "\nNo paths found." + text[start + len(section):])


# the read check on files that OpenSTA reads with a warning or an error

def chain_files(ladder, folder):
    return sta.write_chain(CELL, ladder, LIBERTY, SLEWS, folder)


def edited(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("kind, old, new, quoted", [
    ("parasitics", "*D_NET in3 ", "*D_NET in30 ", r"Warning \d+: \S+chain\.spef line \d+, net in30 not found\."),
    ("parasitics", "*C_UNIT 1 FF", "*C_UNIT 1 QF", r"Warning \d+: \S+chain\.spef line 12, unknown units QF\."),
    ("verilog", f"{CELL} stage3", "nokit_inv stage3", r"Warning \d+: \S+chain\.v line \d+, module nokit_inv not found"),
    ("script", "set spef ", "set spf ", r"Error: .*variable spef is not set"),
])
def test_read_check_quotes_the_line(tmp_path, ladder, kind, old, new, quoted):
    files = chain_files(ladder, tmp_path)
    edited(getattr(files, kind), old, new)
    with pytest.raises(StaReadError) as error:
        sta.run(files.script, tmp_path)
    assert re.search(f"'{quoted}", str(error.value))


def test_read_check_on_a_truncated_spef(tmp_path, ladder):
    files = chain_files(ladder, tmp_path)
    text = files.parasitics.read_text()
    files.parasitics.write_text(text[:text.index("*RES", text.index("*D_NET in4"))])
    with pytest.raises(StaReadError) as error:
        sta.run(files.script, tmp_path)
    assert re.search(r"'Error: \d+ \S+chain\.spef line \d+, syntax error'", str(error.value))


def test_read_check_quotes_every_line():
    output = "== units\nWarning 1: first\n time 1ns\nError: second\nnot a warning: third\n"
    with pytest.raises(StaReadError, match="'Warning 1: first'; 'Error: second'$"):
        sta.read_check(output, "here")
    sta.read_check("== units\n time 1ns\n", "here")


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StaError, match="sta command is not on the PATH"):
        sta.run(tmp_path / "run.tcl", tmp_path)


def test_exit_status_fails(tmp_path):
    script = tmp_path / "run.tcl"
    script.write_text("puts done\nexit 3\n")
    with pytest.raises(StaError, match="exited with status 3:\ndone"):
        sta.run(script, tmp_path)


def test_output_past_the_limit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sta, "OUTPUT_LIMIT", 10_000)
    script = tmp_path / "run.tcl"
    script.write_text("for {set i 0} {$i < 100000} {incr i} {puts \"line $i\"}\n")
    with pytest.raises(StaError, match="more than 10000 bytes"):
        sta.run(script, tmp_path)


def test_slews_must_be_a_rise_and_a_fall(tmp_path, ladder):
    for slews in ({"rise": 60 * PS}, {"rise": 60 * PS, "fall": 0.0}, {"rise": 60 * PS, "fall": float("nan")}):
        with pytest.raises(StaError, match="not a positive rise and fall"):
            sta.write_chain(CELL, ladder, LIBERTY, slews, tmp_path)


# the chain on the ladder, against hand calculations

def test_netlist_ends_on_the_output_port(tmp_path, ladder):
    files = chain_files(ladder, tmp_path)
    text = files.verilog.read_text()
    assert re.findall(rf"^  {CELL} (stage\d) ", text, re.M) == [f"stage{index}" for index in range(1, 8)]
    assert "output in8;" in text and f"{CELL} stage7 (.A(in7), .Y(in8));" in text
    assert "*P in8 O" in files.parasitics.read_text()


def test_port_slews_take_the_opposite_edge():
    for first, second in ((40 * PS, 70 * PS), (70 * PS, 40 * PS)):
        timings = {("full", 1, "fall"): Timing(0, first, 0, 0, 0), ("full", 1, "rise"): Timing(0, second, 0, 0, 0)}
        assert sta.port_slews(timings) == {"rise": first, "fall": second}


def test_edges_follow_the_chain(timed):
    for calculator in sta.CALCULATORS:
        for analysis in sta.ANALYSES:
            for edge in EDGES:
                # the first stage's output falls when the port rises
                assert timed.timings[calculator, analysis, 1, edge].input_slew == near(SLEWS[opposite(edge)], 1e-6)
                for index in range(chain.SHAPING, chain.STAGES):
                    arrival = timed.arrivals[calculator, analysis, index, edge]
                    before = timed.arrivals[calculator, analysis, index - 1, opposite(edge)]
                    assert timed.timings[calculator, analysis, index, edge].delay == near(arrival - before)


@pytest.mark.parametrize("analysis, end", [("max", 1), ("min", 0)])
@pytest.mark.parametrize("edge", EDGES)
def test_wire_delay_against_elmore(timed, ladder, inv_1, analysis, end, edge):
    # OpenSTA loads the receiving pin with the top of its capacitance_range for max and the bottom for min. At 2%
    # a unit off by 1000 and a swapped analysis (15% on this ladder) are caught; the table test below catches a
    # swapped edge, which moves the wire delay by under 1%.
    pin = inv_1.pin("A")
    load = (pin.rise_capacitance_range if edge == "rise" else pin.fall_capacitance_range)[end]
    elmore = ladder.extended(capacitors=[("cpin", "A_far", "0", load)]).elmore_delay("A", "A_far")
    found = timed.timings["dmp_ceff_elmore", analysis, 3, edge]
    assert found.delay - found.near_delay == pytest.approx(elmore, rel=0.02, abs=0)


@pytest.mark.parametrize("analysis, end", [("max", 1), ("min", 0)])
@pytest.mark.parametrize("edge", EDGES)
def test_cell_delay_against_the_table(lumped, inv_1, analysis, end, edge):
    # cell_rise and cell_fall differ by 35% here, with the port slews 60 and 150 ps, so a swapped edge is caught
    network, timed = lumped
    pin = inv_1.pin("A")
    load = network.net_capacitance("A") + (pin.rise_capacitance_range if edge == "rise"
                                           else pin.fall_capacitance_range)[end]
    arc = inv_1.arc("Y", "A")
    table = (arc.cell_rise if edge == "rise" else arc.cell_fall).at(SLEWS[opposite(edge)], load)
    assert timed.timings["dmp_ceff_elmore", analysis, 1, edge].near_delay == pytest.approx(table, rel=1e-3, abs=0)


# judging against the ngspice chain

def reference_timings(delays):
    """ngspice timings of the full chain, delays[index, edge] in ps."""
    return {("full", index, edge): Timing(delays[index, edge] * PS, 50 * PS, 50 * PS, 40 * PS, 45 * PS)
            for index in chain.COMPARED_STAGES for edge in EDGES}


def chain_timing(delays):
    timings = {(calculator, analysis, index, edge): Timing(delays[index, edge] * PS, 50 * PS, 50 * PS, 40 * PS,
                                                           45 * PS)
               for calculator in sta.CALCULATORS for analysis in sta.ANALYSES
               for index in chain.COMPARED_STAGES for edge in EDGES}
    return sta.ChainTiming({}, timings, Path("."))


def test_path_edges_alternate():
    assert sta.path_edges("rise") == ["rise", "fall", "rise", "fall", "rise"]
    assert sta.path_edges("fall") == ["fall", "rise", "fall", "rise", "fall"]


def test_chain_delay_is_the_sum_on_alternating_edges():
    # every stage and edge unequal, so a path on the wrong edges gives another sum
    measured = {(index, edge): 100 + 10 * index + (3 if edge == "rise" else 0) for index in chain.COMPARED_STAGES
                for edge in EDGES}
    timed = {key: value * 1.02 for key, value in measured.items()}
    rows = sta.compare(CELL, "pl_x", 100.0, chain_timing(timed), reference_timings(measured))
    whole = {row.edge: row for row in rows if row.stage == "chain" and row.judged}
    assert whole["rise"].reference == near((113 + 120 + 133 + 140 + 153) * PS)
    assert whole["fall"].reference == near((110 + 123 + 130 + 143 + 150) * PS)
    assert whole["rise"].error_pct == pytest.approx(2.0)
    assert sum(row.judged for row in rows) == 2 * len(chain.COMPARED_STAGES) + 2


def test_worst_in_both_orders():
    slow, fast = (sta.StaComparison(CELL, "pl_x", 100.0, *sta.JUDGED, "1", "rise", value * PS, 100 * PS)
                  for value in (106, 92))
    for order in ([slow, fast], [fast, slow]):
        assert sta.worst(order) is fast


def test_chain_just_past_the_limit_misses():
    over = sta.StaComparison(CELL, "pl_a", 100.0, *sta.JUDGED, "3", "fall", 110.001 * PS, 100 * PS)
    under = sta.StaComparison(CELL, "pl_b", 100.0, *sta.JUDGED, "3", "fall", 90.001 * PS, 100 * PS)
    beside = sta.StaComparison(CELL, "pl_c", 100.0, "arnoldi", "max", "3", "fall", 150 * PS, 100 * PS)
    assert sta.misses([over, under, beside]) == {(CELL, "pl_a"): over}


@pytest.mark.parametrize("value, reference", [(float("nan"), 1e-10), (1e-10, 0.0), (1e-10, float("inf"))])
def test_comparison_without_a_finite_error_raises(value, reference):
    with pytest.raises(StaError, match="against ngspice"):
        sta.StaComparison(CELL, "pl_x", 100.0, *sta.JUDGED, "1", "rise", value, reference)


def test_listed_misses(tmp_path):
    path = tmp_path / "pending"
    path.write_text("fimra-miss:chain/sg13g2_inv_1/pl_a/typ  stage 3 +11%\nfimra-todo:ring  not built\n"
                    "fimra-miss:chain/sg13g2_inv_1/pl_b/fast  stage 1 -12%\n")
    assert sta.listed_misses(path, {(CELL, "pl_a"), (CELL, "pl_b")}, "typ") == {(CELL, "pl_a")}
    assert sta.listed_misses(path, {(CELL, "pl_a"), (CELL, "pl_b")}, "fast") == {(CELL, "pl_b")}
    assert sta.listed_misses(path, {(CELL, "pl_a"), (CELL, "pl_b")}, "slow") == set()


@pytest.mark.parametrize("line", [
    "fimra-miss:chain/sg13g2_inv_1/pl_b/typ  a chain that is not run",
    "fimra-miss:chain/sg13g2_inv_1/typ  no wire",
    "fimra-miss:chain/sg13g2_inv_1/pl_a/typ",
    "fimra-miss:chain/sg13g2_inv_1/pl_a  no corner",
    "fimra-miss:chain/sg13g2_inv_1/pl_a/nokit  a corner of no table",
])
def test_listed_misses_refuses_a_malformed_row(tmp_path, line):
    path = tmp_path / "pending"
    path.write_text(f"fimra-todo:ring  not built\n{line}\n")
    with pytest.raises(StaError, match=":2:"):
        sta.listed_misses(path, {(CELL, "pl_a")}, "typ")
