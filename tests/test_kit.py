import pytest

from fimra import kit

RULES = kit.Path(*kit.RULES_FILE)
MOS = kit.Path(*kit.MOS_FILE)

SUBCIRCUIT = """.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 wmin={wmin} rfmode=0
.ends
"""


def fake_kit(tmp_path, monkeypatch, relative, text):
    path = tmp_path / kit.KIT / relative
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_metal2_minimum_from_the_kit():
    assert kit.layer_minimum("Metal2") == (0.2, 0.21)


def test_least_lv_widths_from_the_kit():
    assert kit.mos_minimum_width("sg13_lv_nmos") == pytest.approx(0.15)
    assert kit.mos_minimum_width("sg13_lv_pmos") == pytest.approx(0.15)


def test_unset_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.path("libs.tech")


def test_unknown_layer_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.layer_minimum("nokit")


@pytest.mark.parametrize("text, message", [
    ('{"drc_rules": {"Mn_a": 0.2}}', "Mn_b is None"),
    ('{"drc_rules": {"Mn_a": 0.2, "Mn_b": "0.21"}}', "Mn_b is '0.21'"),
    ('{"drc_rules": {"Mn_a": 0, "Mn_b": 0.21}}', "Mn_a is 0"),
    ('{"rules": {}}', "no drc_rules"),
    ('{"drc_rules": {"Mn_a": 0.2,', "sg13g2_tech_default.json"),
])
def test_garbled_rule_values_fail(tmp_path, monkeypatch, text, message):
    fake_kit(tmp_path, monkeypatch, RULES, text)
    with pytest.raises(kit.KitError, match=message):
        kit.layer_minimum("Metal2")


def test_missing_rule_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="sg13g2_tech_default.json"):
        kit.layer_minimum("Metal2")


@pytest.mark.parametrize("text, message", [
    (SUBCIRCUIT.replace(" wmin={wmin}", ""), "has no wmin"),
    (SUBCIRCUIT.format(wmin="narrow"), "wmin=narrow is not a number"),
    (SUBCIRCUIT.replace("sg13_lv_nmos", "sg13_hv_nmos").format(wmin="0.15e-6"), "no subcircuit sg13_lv_nmos"),
])
def test_garbled_model_file_fails(tmp_path, monkeypatch, text, message):
    fake_kit(tmp_path, monkeypatch, MOS, text)
    with pytest.raises(kit.KitError, match=message):
        kit.mos_minimum_width("sg13_lv_nmos")


def test_width_on_a_continued_line(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, MOS, SUBCIRCUIT.format(wmin="0.2e-6"))
    assert kit.mos_minimum_width("sg13_lv_nmos") == pytest.approx(0.2)


def test_missing_spiceinit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="the kit has no .*\\.spiceinit"):
        kit.spiceinit()
