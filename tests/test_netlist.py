import math
from pathlib import Path

import numpy as np
import pytest
import scipy.optimize

from fimra.netlist import GROUND, NetlistError, parse_value, read_netlist

CASES = "tests/cases"


def write(tmp_path, text, name="net.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def chain(tmp_path, sections, resistance, capacitance, symmetric=True):
    nodes = ["in"] + [f"n{k}" for k in range(1, sections)] + ["out"]
    lines = [".subckt chain in out"]
    for k in range(sections):
        lines.append(f"R{k} {nodes[k]} {nodes[k + 1]} {resistance / sections!r}")
    for k in range(sections + 1):
        if symmetric:
            value = capacitance / sections * (0.5 if k in (0, sections) else 1.0)
        else:
            value = capacitance / sections if k else 0.0
        if value:
            lines.append(f"C{k} {nodes[k]} 0 {value!r}")
    lines.append(".ends")
    return write(tmp_path, "\n".join(lines) + "\n", f"chain_{sections}.spice")


def distributed_crossing(fraction):
    def far_end(time):
        terms = np.arange(200)
        odd = 2 * terms + 1
        return 1 - 4 / math.pi * np.sum((-1.0) ** terms / odd * np.exp(-odd**2 * math.pi**2 * time / 4))
    return scipy.optimize.brentq(lambda time: far_end(time) - fraction, 0.05, 2.0, xtol=1e-14)


@pytest.mark.parametrize("text, value", [
    ("22.7672f", 22.7672e-15), ("4.4k", 4400.0), ("2meg", 2e6), ("2MEG", 2e6), ("3m", 3e-3),
    ("1.5u", 1.5e-6), ("7n", 7e-9), ("0.3p", 0.3e-12), ("1e-15", 1e-15), ("10", 10.0),
])
def test_values_with_scale_factors(text, value):
    assert parse_value(text, "c" if text.endswith("f") else "r") == pytest.approx(value, rel=1e-12, abs=0)


def test_unit_after_scale_factor():
    assert parse_value("10pF", "c") == pytest.approx(10e-12, rel=1e-6, abs=0)
    assert parse_value("4.4kohm", "r") == pytest.approx(4400.0)
    with pytest.raises(ValueError):
        parse_value("10pX", "c")


@pytest.mark.parametrize("line", [
    "R2 A B",
    "R2 A B 1.0x",
    "R2 A B 1 2",
    "X1 A B cell",
    ".param width=1",
    "C2 A A 1f",
    "C2 A B -1f",
    "R2 A B 0",
])
def test_garbled_line_names_file_and_line(tmp_path, line):
    path = write(tmp_path, f"* case\n.subckt case A B\nR1 A B 10\n{line}\n.ends\n")
    with pytest.raises(NetlistError, match=rf"net\.spice:4:"):
        read_netlist(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="not found"):
        read_netlist(tmp_path / "none.spice")


def test_missing_ends_fails(tmp_path):
    path = write(tmp_path, ".subckt case A B\nR1 A B 10\n")
    with pytest.raises(NetlistError, match=r":1: .*no \.ends"):
        read_netlist(path)


def test_repeated_element_fails(tmp_path):
    path = write(tmp_path, "R1 A B 10\nC1 A 0 1f\nr1 B 0 10\n")
    with pytest.raises(NetlistError, match=r":3: .*twice"):
        read_netlist(path)


def test_continuation_and_ground_names(tmp_path):
    path = write(tmp_path, "\n".join([
        "* magic names",
        ".subckt case A B",
        "R1 A",
        "+ B 2k $ split over two lines",
        "C1 A w_0_0# 1f",
        "C2 B sub 2f",
        "C3 B VSUB 3f",
        "C4 A gnd 4f",
        ".ends",
    ]) + "\n")
    network = read_netlist(path)
    assert network.name == "case" and network.ports == ["A", "B"]
    assert network.nodes == ["a", "b"]
    assert all(c.second == GROUND for c in network.capacitors)
    assert network.resistance("A", "B") == pytest.approx(2000.0)
    assert network.net_capacitance("A") == pytest.approx(10e-15, rel=1e-6, abs=0)


def test_net_capacitance_counts_coupling_once(tmp_path):
    path = write(tmp_path, "R1 A A2 5\nC1 A 0 1f\nC2 A2 B 2f\nC3 A A2 7f\nC4 B 0 4f\n")
    network = read_netlist(path)
    assert network.net_capacitance("A") == pytest.approx(3e-15, rel=1e-6, abs=0)
    assert network.capacitance_between("A", "B") == pytest.approx(2e-15, rel=1e-6, abs=0)
    assert network.capacitance_between("A", "0") == pytest.approx(1e-15, rel=1e-6, abs=0)


def test_resistance_of_a_mesh(tmp_path):
    # a 3 x 3 ohm bridge between a and b with a 5 ohm middle leg is 3 ohm end to end
    path = write(tmp_path, "R1 a m 3\nR2 m b 3\nR3 a n 3\nR4 n b 3\nR5 m n 5\nC1 b 0 1f\n")
    assert read_netlist(path).resistance("a", "b") == pytest.approx(3.0, rel=1e-12, abs=0)


def test_single_rc_against_hand_calculation(tmp_path):
    resistance, capacitance = 1000.0, 1e-13
    path = write(tmp_path, "R1 in out 1k\nC1 out 0 0.1p\n")
    network = read_netlist(path)
    tau = resistance * capacitance
    moments = network.moments("in", "out", order=2)
    assert moments[0] == pytest.approx(1.0)
    assert moments[1] == pytest.approx(-tau, rel=1e-12, abs=0)
    assert moments[2] == pytest.approx(tau**2, rel=1e-12, abs=0)
    assert network.elmore_delay("in", "out") == pytest.approx(tau, rel=1e-12, abs=0)
    assert network.step_delay("in", "out") == pytest.approx(math.log(2) * tau, rel=1e-9, abs=0)
    assert network.step_delay("in", "out", 0.9) == pytest.approx(math.log(10) * tau, rel=1e-9, abs=0)


def test_two_section_chain_near_and_far(tmp_path):
    path = write(tmp_path, "R1 in mid 100\nC1 mid 0 2p\nR2 mid out 300\nC2 out 0 1p\n")
    network = read_netlist(path)
    assert network.elmore_delay("in", "mid") == pytest.approx(100 * 3e-12, rel=1e-6, abs=0)
    assert network.elmore_delay("in", "out") == pytest.approx(100 * 3e-12 + 300 * 1e-12, rel=1e-6, abs=0)
    assert network.step_delay("in", "mid") < network.step_delay("in", "out")


def test_node_without_capacitance(tmp_path):
    # the bare middle node is eliminated; the result is one rc of 1 kohm and 0.1 pF
    path = write(tmp_path, "R1 in bare 400\nR2 bare out 600\nC1 out 0 0.1p\n")
    network = read_netlist(path)
    assert network.step_delay("in", "out") == pytest.approx(math.log(2) * 1e-10, rel=1e-9, abs=0)
    # the divider puts the bare node at 0.6 + 0.4 v(out), so it starts above one half
    assert network.step_delay("in", "bare") == 0.0
    assert network.step_delay("in", "bare", 0.8) == pytest.approx(math.log(2) * 1e-10, rel=1e-9, abs=0)


def test_neighbour_is_grounded_for_delay(tmp_path):
    path = write(tmp_path, "R1 in out 1k\nC1 out victim 0.1p\nR2 victim far 1k\nC2 far 0 1p\n")
    network = read_netlist(path)
    assert network.step_delay("in", "out") == pytest.approx(math.log(2) * 1e-10, rel=1e-9, abs=0)


def test_distributed_limits_on_200_sections(tmp_path):
    exact = distributed_crossing(0.5)
    assert exact == pytest.approx(0.377, rel=0.01, abs=0)
    network = read_netlist(chain(tmp_path, 200, 100.0, 1e-12))
    tau = 100.0 * 1e-12
    assert network.elmore_delay("in", "out") / tau == pytest.approx(0.5, rel=1e-9, abs=0)
    assert network.step_delay("in", "out") / tau == pytest.approx(exact, rel=1e-5, abs=0)
    assert network.step_delay("in", "out") / tau == pytest.approx(0.377, rel=0.01, abs=0)


def test_one_sided_sections_are_slow(tmp_path):
    network = read_netlist(chain(tmp_path, 20, 100.0, 1e-12, symmetric=False))
    tau = 100.0 * 1e-12
    assert network.elmore_delay("in", "out") / tau == pytest.approx(0.525, rel=1e-9, abs=0)
    assert network.step_delay("in", "out") / tau == pytest.approx(0.398, abs=0.001)


def test_driving_an_unconnected_node_fails(tmp_path):
    path = write(tmp_path, "R1 in out 1k\nC1 out 0 1f\nC2 other 0 1f\n")
    network = read_netlist(path)
    with pytest.raises(NetlistError, match="not on the net"):
        network.step_delay("in", "other")
    with pytest.raises(NetlistError, match="no node"):
        network.elmore_delay("in", "missing")


# neighbour joined to its port

def test_grounded_copy_keeps_line_a(tmp_path):
    original = read_netlist(Path(__file__).parent / "cases" / "ladder_symmetric_20.spice")
    copy = read_netlist(original.write_grounded(tmp_path / "grounded.spice", "B"))
    assert copy.name == original.name and copy.ports == original.ports
    assert copy.net_capacitance("A") == pytest.approx(original.net_capacitance("A"), rel=1e-9, abs=0)
    assert copy.resistance("A", "A_far") == pytest.approx(original.resistance("A", "A_far"), rel=1e-9, abs=0)
    assert copy.elmore_delay("A", "A_far") == pytest.approx(original.elmore_delay("A", "A_far"), rel=1e-9, abs=0)
    assert copy.net("B") == frozenset({"b"})
    assert not [r for r in copy.resistors if "b" in (r.first, r.second)]


def test_grounded_copy_sends_ground_to_the_ground_port(tmp_path):
    path = write(tmp_path, ".subckt pair A B sub\nR1 A A2 10\nC1 A2 sub 1f\nC2 A2 B2 2f\nR2 B B2 10\nC3 B2 0 3f\n.ends\n")
    copy = read_netlist(read_netlist(path).write_grounded(tmp_path / "grounded.spice", "B"))
    text = (tmp_path / "grounded.spice").read_text().lower()
    assert "c1 a2 sub" in text and "c2 a2 b" in text and "c3 b sub" in text
    assert copy.capacitance_between("A", "B") == pytest.approx(2e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("text, neighbour, message", [
    ("R1 A B 10\nC1 B 0 1f\n", "B", "no .subckt"),
    (".subckt pair A B\nR1 A A2 10\nC1 A2 C 1f\nR2 C D 5\n.ends\n", "C", "not a port"),
])
def test_grounded_copy_refuses(tmp_path, text, neighbour, message):
    with pytest.raises(NetlistError, match=message):
        read_netlist(write(tmp_path, text)).write_grounded(tmp_path / "grounded.spice", neighbour)
