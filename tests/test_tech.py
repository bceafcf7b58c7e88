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
