import dataclasses
import re
from pathlib import Path

import pytest

from fimra import spef, sta, wiremodel
from fimra.netlist import Network
from fimra.spef import SpefError, Wire

CASES = Path(__file__).parent / "cases"
LADDER = CASES / "spef_ladder.spice"


@pytest.fixture(scope="module")
def ladder():
    return wiremodel.read_line(LADDER)


def read_back(path):
    """Total, summed *CAP and summed *RES of every *D_NET, in fF and ohm."""
    nets, section, name = {}, None, None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or line.startswith("//"):
            continue
        if words[0] == "*D_NET":
            name = words[1]
            nets[name] = {"total": float(words[2]), "cap": 0.0, "res": 0.0}
        elif words[0] in ("*CONN", "*CAP", "*RES"):
            section = words[0]
        elif words[0] == "*END":
            section = name = None
        elif name and section == "*CAP":
            nets[name]["cap"] += float(words[-1])
        elif name and section == "*RES":
            nets[name]["res"] += float(words[-1])
    return nets


# the ladder's SPEF against a file written from its netlist element by element, not by fimra/spef.py

def test_ladder_matches_the_hand_written_file(tmp_path, ladder):
    wires = [Wire("mid", "u1:Y", "u2:A", ladder), Wire("out", "u2:Y", "out", ladder)]
    written = spef.write(tmp_path / "ladder.spef", "ladder", wires, version="0.1.0")
    assert written.read_text() == (CASES / "spef_ladder.spef").read_text()


@pytest.mark.parametrize("case", ["spef_ladder.spice", "ladder_symmetric_20.spice",
                                  "ladder_1000um_stop_rounding.spice"])
def test_totals_match_the_netlist(tmp_path, case):
    network = wiremodel.read_line(CASES / case)
    wires = sta.chain_wires(network, "A", "Y")
    nets = read_back(spef.write(tmp_path / "chain.spef", "chain", wires))
    assert sorted(nets) == sorted(wire.net for wire in wires)
    own = network.net_capacitance("A") * 1e15
    for found in nets.values():
        assert found["total"] == pytest.approx(own, rel=1e-4, abs=0)
        assert found["cap"] == pytest.approx(own, rel=1e-4, abs=0)
        # every case is a single ladder, so its resistors add in series
        assert found["res"] == pytest.approx(network.resistance("A", "A_far"), rel=1e-4, abs=0)


def test_the_header_has_the_units_and_says_b_is_ground(tmp_path, ladder):
    text = spef.write(tmp_path / "l.spef", "ladder", [Wire("mid", "u1:Y", "u2:A", ladder)]).read_text()
    for unit in ("*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM"):
        assert unit in text.splitlines()
    assert re.search(r"^//.*coupling to B is written as capacitance to ground", text, re.M)


def test_port_directions():
    assert spef.connection("in1", True) == "*P in1 I"
    assert spef.connection("in8", False) == "*P in8 O"
    assert spef.connection("stage1:Y", True) == "*I stage1:Y O"
    assert spef.connection("stage2:A", False) == "*I stage2:A I"


def test_capacitor_inside_the_line_fails(tmp_path, ladder):
    joined = ladder.extended(capacitors=[("cself", "A", "A_far", 1e-15)])
    with pytest.raises(SpefError, match="cself joins two nodes of line A"):
        spef.write(tmp_path / "l.spef", "ladder", [Wire("mid", "u1:Y", "u2:A", joined)])


def test_line_without_capacitors_fails(tmp_path, ladder):
    bare = Network(ladder.path, ladder.name, ladder.ports, ladder.resistors,
                   [capacitor for capacitor in ladder.capacitors if not capacitor.name.startswith(("ca", "cab"))])
    with pytest.raises(SpefError, match="line A has no capacitor"):
        spef.write(tmp_path / "l.spef", "ladder", [Wire("mid", "u1:Y", "u2:A", bare)])


def test_empty_and_repeated_nets_fail(tmp_path, ladder):
    with pytest.raises(SpefError, match="no wire"):
        spef.write(tmp_path / "l.spef", "ladder", [])
    wire = Wire("mid", "u1:Y", "u2:A", ladder)
    with pytest.raises(SpefError, match="given twice"):
        spef.write(tmp_path / "l.spef", "ladder", [wire, dataclasses.replace(wire, driver="u3:Y")])
