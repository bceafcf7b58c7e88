import math

import pytest

from fimra import tech
from fimra.tech import SidewallRule, TechError

KIT_LINE = " defaultsidewall    allm2 metal2 40.981 -0.033\n"


def kit_copy(tmp_path, extract_text):
    folder = tmp_path / "kit"
    folder.mkdir()
    (folder / tech.MAGICRC).write_text("tech load [file dirname [file normalize [info script]]]/ihp-sg13g2.tech\n")
    (folder / tech.EXTRACT_FILE).write_text(extract_text)
    return folder


EXTRACT = (
    "extract\n style ngspice variants (),(hrhc)\n"
    "variants ()\n" + KIT_LINE +
    " defaultareacap     allm2 metal2 18.180\n"
    "variants (hrhc),(lrhc)\n defaultsidewall    allm2 metal2 45.307 -0.032\n"
    "variants *\nend\n"
)


def test_kit_rule_is_read_from_the_typical_variant(tmp_path):
    assert tech.kit_sidewall("Metal2", kit_copy(tmp_path, EXTRACT)) == SidewallRule("Metal2", 40.981, -0.033)


def test_installed_kit_rule():
    assert tech.kit_sidewall("Metal2") == SidewallRule("Metal2", 40.981, -0.033)


def test_only_the_typical_sidewall_line_is_replaced(tmp_path):
    kit = kit_copy(tmp_path, EXTRACT)
    magicrc = tech.write_tech(tmp_path / "out", [SidewallRule("Metal2", 44.922, 0.16)], kit)
    assert magicrc == tmp_path / "out" / tech.MAGICRC
    written = (tmp_path / "out" / tech.EXTRACT_FILE).read_text()
    assert " defaultsidewall    allm2 metal2 44.922 0.165\n" in written
    assert "45.307 -0.032" in written
    assert written.replace(" defaultsidewall    allm2 metal2 44.922 0.165\n", KIT_LINE) == EXTRACT
    assert (kit / tech.EXTRACT_FILE).read_text() == EXTRACT


@pytest.mark.parametrize("b, written", [(0.16, 0.165), (-0.03, -0.035), (0.0, 0.0), (0.01, 0.015), (-0.01, -0.015)])
def test_offset_is_written_half_a_grid_step_out(b, written):
    assert tech.written_offset(b) == pytest.approx(written)


def test_offset_off_the_grid_raises():
    with pytest.raises(TechError, match="off magic's"):
        tech.written_offset(0.163)


@pytest.mark.parametrize("text, message", [
    (EXTRACT.replace(KIT_LINE, ""), "0 typical sidewall rules"),
    (EXTRACT.replace(KIT_LINE, KIT_LINE + KIT_LINE), "2 typical sidewall rules"),
    (EXTRACT.replace("40.981", "4x.981"), "unreadable sidewall rule"),
])
def test_kit_file_without_one_readable_typical_rule_fails(tmp_path, text, message):
    with pytest.raises(TechError, match=message):
        tech.write_tech(tmp_path / "out", [SidewallRule("Metal2", 44.0, 0.1)], kit_copy(tmp_path, text))


def test_unknown_layer_raises(tmp_path):
    with pytest.raises(TechError, match="no sidewall rule is known"):
        tech.write_tech(tmp_path / "out", [SidewallRule("Metal9", 44.0, 0.1)], kit_copy(tmp_path, EXTRACT))


def test_missing_kit_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TechError, match="no ihp-sg13g2.magicrc"):
        tech.kit_magic_folder()


# capacitance to the substrate

GROUND = (
    " defaultareacap     allm2 metal2 18.180\n",
    " defaultperimeter   allm2 metal2 34.798\n",
    " defaultoverlap     allm2 metal2 pwell well  18.180\n",
    " defaultsideoverlap allm2 metal2 pwell well  34.798\n",
    " defaultoverlap     allm2 metal2 nwell well  18.180\n",
    " defaultsideoverlap allm2 metal2 nwell well  34.798\n",
)

# 18.180 x 1.5 and 34.798 x 1.5
SCALED = (
    " defaultareacap     allm2 metal2 27.270\n",
    " defaultperimeter   allm2 metal2 52.197\n",
    " defaultoverlap     allm2 metal2 pwell well  27.270\n",
    " defaultsideoverlap allm2 metal2 pwell well  52.197\n",
    " defaultoverlap     allm2 metal2 nwell well  27.270\n",
    " defaultsideoverlap allm2 metal2 nwell well  52.197\n",
)

GROUND_EXTRACT = (
    "extract\n style ngspice variants (),(hrhc)\n"
    "variants ()\n"
    " defaultareacap     allm1 metal1 35.315\n"
    " defaultoverlap     allm1 metal1 pwell well  35.315\n"
    + KIT_LINE + "".join(GROUND) +
    " defaultoverlap     allm2 metal2 alldifflvnonfet active  22.916\n"
    " defaultsideoverlap allm2 metal2 allm1 metal1 49.543\n"
    " defaultsideoverlap allm1 metal1 allm2 metal2 31.073\n"
    " defaultoverlap     allm3 metal3 allm2 metal2 67.225\n"
    "variants (hrhc)\n defaultsidewall    allm2 metal2 45.307 -0.032\n"
    " defaultareacap     allm2 metal2 19.561\n"
    " defaultperimeter   allm2 metal2 38.041\n"
    " defaultoverlap     allm2 metal2 pwell well  19.561\n"
    " defaultsideoverlap allm2 metal2 pwell well  38.041\n"
    " defaultoverlap     allm2 metal2 nwell well  19.561\n"
    " defaultsideoverlap allm2 metal2 nwell well  38.041\n"
    "variants *\nend\n"
)

KIT_GROUND = {("defaultareacap", ""): 18.180, ("defaultperimeter", ""): 34.798,
              ("defaultoverlap", "pwell well"): 18.180, ("defaultsideoverlap", "pwell well"): 34.798,
              ("defaultoverlap", "nwell well"): 18.180, ("defaultsideoverlap", "nwell well"): 34.798}


def changed_lines(before, after):
    old, new = before.splitlines(keepends=True), after.splitlines(keepends=True)
    assert len(old) == len(new)
    return [(first, second) for first, second in zip(old, new) if first != second]


def test_scale_ground_changes_exactly_the_six_typical_lines():
    text, found = tech.scale_ground(GROUND_EXTRACT, "Metal2", 1.5)
    assert changed_lines(GROUND_EXTRACT, text) == list(zip(GROUND, SCALED))
    assert found == KIT_GROUND


def test_scale_ground_by_one_keeps_the_text():
    text, _ = tech.scale_ground(GROUND_EXTRACT, "Metal2", 1.0)
    assert text == GROUND_EXTRACT


@pytest.mark.parametrize("line", GROUND)
def test_scale_ground_without_one_of_the_six_lines_fails(line):
    name = " ".join(word for word in line.split() if word not in ("allm2", "metal2") and not word[0].isdigit())
    with pytest.raises(TechError, match=f"no typical {name} for allm2 metal2"):
        tech.scale_ground(GROUND_EXTRACT.replace(line, ""), "Metal2", 1.5)


@pytest.mark.parametrize("line", [GROUND[0], GROUND[5]])
def test_scale_ground_with_a_line_standing_twice_fails(line):
    with pytest.raises(TechError, match="stands twice"):
        tech.scale_ground(GROUND_EXTRACT.replace(line, line + line), "Metal2", 1.5)


@pytest.mark.parametrize("old, new", [
    ("allm2 metal2 18.180", "allm2 metal2 18.1x0"),
    ("pwell well  34.798", "pwell well  34,798"),
    ("nwell well  18.180", "nwell well  nan"),
    ("allm2 metal2 34.798", "allm2 metal2 -34.798"),
])
def test_scale_ground_with_a_garbled_value_fails(old, new):
    text = GROUND_EXTRACT.replace(old, new, 1)
    assert text != GROUND_EXTRACT
    with pytest.raises(TechError):
        tech.scale_ground(text, "Metal2", 1.5)


@pytest.mark.parametrize("factor", [0, 0.0, -1.5, math.nan, math.inf, "1.5", None])
def test_scale_ground_refuses_a_factor_that_is_not_positive(factor):
    with pytest.raises(TechError, match="not a positive number"):
        tech.scale_ground(GROUND_EXTRACT, "Metal2", factor)


def test_scale_ground_of_an_unknown_layer_fails():
    with pytest.raises(TechError, match="no ground rules are known for layer 'Metal9'"):
        tech.scale_ground(GROUND_EXTRACT, "Metal9", 1.5)


def test_write_tech_writes_the_ground_factor_into_the_copy(tmp_path):
    kit = kit_copy(tmp_path, GROUND_EXTRACT)
    tech.write_tech(tmp_path / "out", [SidewallRule("Metal2", 44.922, 0.16)], kit, ground={"Metal2": 1.5})
    written = (tmp_path / "out" / tech.EXTRACT_FILE).read_text()
    sidewall = " defaultsidewall    allm2 metal2 44.922 0.165\n"
    assert changed_lines(GROUND_EXTRACT, written) == [(KIT_LINE, sidewall)] + list(zip(GROUND, SCALED))
    assert (kit / tech.EXTRACT_FILE).read_text() == GROUND_EXTRACT


def test_write_tech_without_ground_keeps_the_kit_capacitances(tmp_path):
    kit = kit_copy(tmp_path, GROUND_EXTRACT)
    tech.write_tech(tmp_path / "out", [SidewallRule("Metal2", 44.922, 0.16)], kit)
    written = (tmp_path / "out" / tech.EXTRACT_FILE).read_text()
    assert changed_lines(GROUND_EXTRACT, written) == [(KIT_LINE, " defaultsidewall    allm2 metal2 44.922 0.165\n")]


def test_write_tech_with_a_refused_ground_writes_no_copy(tmp_path):
    kit = kit_copy(tmp_path, GROUND_EXTRACT)
    with pytest.raises(TechError, match="not a positive number"):
        tech.write_tech(tmp_path / "out", [SidewallRule("Metal2", 44.922, 0.16)], kit, ground={"Metal2": 0.0})
    assert not (tmp_path / "out").exists()


def test_installed_kit_ground_lines_scale_alone():
    text = (tech.kit_magic_folder() / tech.EXTRACT_FILE).read_text()
    scaled, found = tech.scale_ground(text, "Metal2", 1.5)
    assert found == KIT_GROUND
    assert changed_lines(text, scaled) == list(zip(GROUND, SCALED))
