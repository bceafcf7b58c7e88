import math

import pytest

from fimra import wiremodel
from fimra.extract import write_ladder
from fimra.factors import Comparison
from fimra.netlist import read_netlist
from fimra.wiremodel import ModelError

RESISTANCE = 956.5
CAPACITANCE = 322.79e-15
SECTIONS = 200
LOAD = 20e-15


def write(tmp_path, text, name="line.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def uniform_line(tmp_path, sections=SECTIONS, resistance=RESISTANCE, capacitance=CAPACITANCE):
    nodes = ["A"] + [f"A_{k}" for k in range(1, sections)] + ["A_far"]
    lines = [f"* uniform line, {sections} symmetric pi sections", ".subckt uniform A A_far B sub"]
    for k in range(sections):
        lines.append(f"R{k} {nodes[k]} {nodes[k + 1]} {resistance / sections!r}")
    for k in range(sections + 1):
        share = 0.5 if k in (0, sections) else 1.0
        lines.append(f"C{k} {nodes[k]} sub {share * capacitance / sections!r}")
    lines.append(".ends")
    return write(tmp_path, "\n".join(lines) + "\n", f"uniform_{sections}.spice")


def test_one_section_moments_against_hand_values(tmp_path):
    resistance, capacitance = 1e3, 100e-15
    tau = resistance * capacitance
    path = write(tmp_path, ".subckt one A A_far B sub\nR1 A A_far 1k\nC1 A_far sub 100f\n.ends\n")
    network = wiremodel.read_line(path)

    moments = wiremodel.line_moments(network)
    assert moments.m1 == pytest.approx(-tau, rel=1e-12, abs=0)
    assert moments.m2 == pytest.approx(tau**2, rel=1e-12, abs=0)
    assert moments.elmore == pytest.approx(tau, rel=1e-12, abs=0)

    y1, y2, y3 = network.admittance_moments("A", order=3)
    assert y1 == pytest.approx(capacitance, rel=1e-12, abs=0)
    assert y2 == pytest.approx(-resistance * capacitance**2, rel=1e-12, abs=0)
    assert y3 == pytest.approx(resistance**2 * capacitance**3, rel=1e-12, abs=0)


def test_elmore_and_d2m_of_a_uniform_line(tmp_path):
    network = wiremodel.read_line(uniform_line(tmp_path))
    tau = RESISTANCE * CAPACITANCE
    moments = wiremodel.line_moments(network)

    assert moments.elmore == pytest.approx(tau / 2, rel=0.005, abs=0)
    distributed = math.log(2) * 0.25 / math.sqrt(5 / 24)
    assert distributed == pytest.approx(0.37965, rel=1e-5, abs=0)
    assert moments.d2m == pytest.approx(distributed * tau, rel=0.005, abs=0)
    assert moments.d2m == pytest.approx(network.step_delay("A", "A_far"), rel=0.01, abs=0)


def test_moments_along_a_uniform_line(tmp_path):
    # distributed open line at x of its length: m1 = RC (x^2/2 - x), m2 = (RC)^2 (x^4/24 - x^3/6 + x/3)
    line = wiremodel.line_models(wiremodel.read_line(uniform_line(tmp_path)))
    tau = RESISTANCE * CAPACITANCE
    assert line.nodes["a"] == [1.0, 0.0, 0.0]
    for node, x in (("a_50", 0.25), ("a_100", 0.5), ("a_far", 1.0)):
        assert line.nodes[node][1] == pytest.approx(tau * (x**2 / 2 - x), rel=1e-3, abs=0)
        assert line.nodes[node][2] == pytest.approx(tau**2 * (x**4 / 24 - x**3 / 6 + x / 3), rel=1e-3, abs=0)


def test_driving_point_pi_of_a_uniform_line(tmp_path):
    pi = wiremodel.driving_point_pi(wiremodel.read_line(uniform_line(tmp_path)))
    assert pi.c_near == pytest.approx(5 * CAPACITANCE / 6, rel=0.01, abs=0)
    assert pi.resistance == pytest.approx(12 * RESISTANCE / 25, rel=0.01, abs=0)
    assert pi.c_far == pytest.approx(CAPACITANCE / 6, rel=0.01, abs=0)
    assert pi.c_near > pi.c_far


def test_pi_notes_stand_between_its_title_and_its_subckt(tmp_path):
    pi = wiremodel.Pi("transfer-moment pi", 1e-15, 10.0, 1e-15)
    path = pi.write(tmp_path / "pi.spice", "pi", "line", ["run RUN, corner typ", "structure line"])
    lines = path.read_text().splitlines()
    assert lines[:3] == ["* pi: transfer-moment pi of line", "* run RUN, corner typ", "* structure line"]
    assert lines[4] == ".subckt pi A A_far B sub"
    assert read_netlist(path).name == "pi"


def test_pi_refuses_a_note_with_a_line_break(tmp_path):
    pi = wiremodel.Pi("transfer-moment pi", 1e-15, 10.0, 1e-15)
    with pytest.raises(ModelError, match="line break"):
        pi.write(tmp_path / "pi.spice", "pi", "line", ["run RUN\nR9 A 0 1"])
    assert not (tmp_path / "pi.spice").exists()


def test_transfer_pi_keeps_the_far_end_first_moment(tmp_path):
    network = wiremodel.read_line(uniform_line(tmp_path))
    path = wiremodel.transfer_pi(network).write(tmp_path / "uniform_transfer.spice", "uniform_transfer")
    pi = read_netlist(path)

    line_m1 = network.node_moments("A")["a_far"][1]
    assert pi.node_moments("A")["a_far"][1] == pytest.approx(line_m1, rel=1e-9, abs=0)

    loaded = wiremodel.line_moments(network, RESISTANCE, LOAD)
    assert wiremodel.line_moments(pi, RESISTANCE, LOAD).m1 == pytest.approx(loaded.m1, rel=1e-9, abs=0)
    assert loaded.m1 < line_m1


@pytest.mark.parametrize("reference, error, over", [
    (100e-12, 5.001e-12, True), (100e-12, 4.999e-12, False),
    (10e-12, 2.001e-12, True), (10e-12, 1.999e-12, False),
])
@pytest.mark.parametrize("sign", [1, -1])
def test_bound_ratio_at_the_fraction_and_the_floor(reference, error, over, sign):
    ratio = wiremodel.bound_ratio(reference + sign * error, reference)
    assert (ratio > 1) == over
    assert ratio == pytest.approx(1, rel=1e-3, abs=0)


@pytest.mark.parametrize("value, reference", [
    (math.nan, 1e-12), (1e-12, math.nan), (math.inf, 1e-12), (1e-12, -math.inf),
])
def test_bound_ratio_refuses_a_number_that_is_not_finite(value, reference):
    with pytest.raises(ModelError):
        wiremodel.bound_ratio(value, reference)


def comparison(value, reference=100e-12, figure="d2m"):
    return Comparison("pl_x", "parallel_lines", 100.0, figure, "far-end 50% delay", 0.0, 0.0, value, reference)


def test_worst_in_both_orders():
    small, large = comparison(103e-12), comparison(91e-12)
    assert large.bound_ratio > small.bound_ratio
    assert wiremodel.worst([small, large]) is large
    assert wiremodel.worst([large, small]) is large


def test_worst_of_equals_is_the_first():
    first, second = comparison(106e-12), comparison(106e-12, figure="elmore")
    assert wiremodel.worst([first, second]).figure == "d2m"


def test_worst_of_none_fails():
    with pytest.raises(ModelError):
        wiremodel.worst([])


GOOD_LINE = ".subckt good A A_far B sub\nR1 A m 10\nR2 m A_far 10\nC1 m sub 1f\nC2 m B 1f\nRB B B_far 20\n.ends\n"


def test_a_good_line_is_read(tmp_path):
    network = wiremodel.read_line(write(tmp_path, GOOD_LINE))
    assert network.net("A") == {"a", "m", "a_far"}


@pytest.mark.parametrize("text, message", [
    (GOOD_LINE.replace(".ends", "Cx m x 1f\n.ends"), "floating node"),
    (GOOD_LINE.replace("R2 m A_far 10", "C3 A_far sub 1f"), "no resistor path"),
    (GOOD_LINE.replace("R2 m A_far 10", "R2 m A_far ten"), "is not a number"),
    (GOOD_LINE.replace("RB B B_far 20", "RB B"), "is not 'NAME NODE NODE VALUE'"),
    (GOOD_LINE.replace("A A_far B sub", "A B A_far sub"), "ports"),
    (GOOD_LINE.replace("A A_far B sub", "A A_far B"), "ports"),
    (GOOD_LINE.replace(".subckt good A A_far B sub\n", "").replace(".ends\n", ""), "no .subckt"),
    (GOOD_LINE.replace("RB B B_far 20", "RB A_far B 20"), "shares a net"),
])
def test_read_line_refuses(tmp_path, text, message):
    with pytest.raises(ModelError, match=message):
        wiremodel.read_line(write(tmp_path, text))


def test_read_line_refuses_a_missing_file(tmp_path):
    with pytest.raises(ModelError, match="not found"):
        wiremodel.read_line(tmp_path / "none.spice")


@pytest.mark.parametrize("m1, m2", [(0.0, 1e-20), (1e-10, 1e-20), (-1e-10, 0.0), (-1e-10, -1e-20)])
def test_d2m_refuses_moments_of_no_rc_line(m1, m2):
    with pytest.raises(ModelError):
        wiremodel.d2m(m1, m2)


def test_driving_point_pi_refuses_a_lumped_capacitor(tmp_path):
    path = write(tmp_path, ".subckt lump A A_far B sub\nR1 A A_far 10\nC1 A sub 1f\n.ends\n")
    with pytest.raises(ModelError, match="no RC pi"):
        wiremodel.driving_point_pi(wiremodel.read_line(path))


def test_driving_point_pi_refuses_a_resistor_to_ground(tmp_path):
    path = write(tmp_path, ".subckt leak A A_far B sub\nR1 A A_far 10\nC1 A_far sub 1f\nR2 A_far sub 1meg\n.ends\n")
    with pytest.raises(ModelError, match="resistor to ground"):
        wiremodel.driving_point_pi(wiremodel.read_line(path))


def test_driving_point_pi_near_end_behind_r_w_is_a_third_late(tmp_path):
    # the 2000 um line of the default list, whose driving-point pi stands in signoff/pending
    path = write_ladder(tmp_path / "line.spice", "line", 956.5217392, 80.2583e-15, 242.53e-15, 956.5217392,
                        80.2583e-15)
    network = wiremodel.read_line(path)
    pi = wiremodel.driving_point_pi(network).write(tmp_path / "pi.spice", "pi")
    delays = []
    for whole in (network, wiremodel.read_line(pi)):
        driven, source = wiremodel.driven(whole, 956.5217392)
        delays.append(driven.step_delay(source, "A"))
    assert delays[1] / delays[0] - 1 == pytest.approx(0.343, abs=0.002)
    assert delays[0] == pytest.approx(158.075e-12, rel=1e-3, abs=0)
