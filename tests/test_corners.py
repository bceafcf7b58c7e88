import pytest

from fimra import corners, wirecorners
from fimra.corners import CornerError

SIGNOFF = {"SIGNOFF_CORNER": "slow", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "125", "SIGNOFF_RES": "wcs",
           "SIGNOFF_CAP": "wcs"}


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    for name, value in SIGNOFF.items():
        monkeypatch.setenv(name, value)
    return monkeypatch


@pytest.mark.parametrize("name, res, cap, temp", [("typ", "typ", "typ", 25), ("slow", "wcs", "wcs", 125),
                                                   ("fast", "bcs", "bcs", -40)])
def test_each_corner_takes_the_wire_corners_of_its_row(tmp_path, name, res, cap, temp):
    condition = corners.condition(tmp_path, name)
    assert condition.wire == wirecorners.WireCorner(res, cap, temp)
    assert f".lib {corners.models_folder() / 'cornerRES.lib'} res_{res}" in condition.header.read_text()


def test_signoff_gives_the_wire_corners(tmp_path, signoff):
    condition = corners.condition(tmp_path / "unused", "typ")
    assert (condition.corner, condition.vdd, condition.temp) == ("slow", 1.08, 125.0)
    assert condition.wire == wirecorners.WireCorner("wcs", "wcs", 125.0)
    assert not (tmp_path / "unused").exists()


def test_signoff_pairing_of_other_corners_is_taken_as_given(tmp_path, signoff):
    signoff.setenv("SIGNOFF_RES", "bcs")
    assert corners.condition(tmp_path, "typ").wire == wirecorners.WireCorner("bcs", "wcs", 125.0)


@pytest.mark.parametrize("name", ["SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_TEMP", "SIGNOFF_CORNER"])
def test_signoff_without_a_corner_setting_fails(tmp_path, signoff, name):
    signoff.delenv(name)
    with pytest.raises(CornerError, match=name):
        corners.condition(tmp_path, "typ")


@pytest.mark.parametrize("name, value", [("SIGNOFF_RES", "nokit"), ("SIGNOFF_CAP", "high"), ("SIGNOFF_TEMP", "hot"),
                                         ("SIGNOFF_TEMP", "126")])
def test_signoff_with_a_garbled_corner_setting_fails(tmp_path, signoff, name, value):
    signoff.setenv(name, value)
    with pytest.raises(CornerError, match="signoff's corner slow"):
        corners.condition(tmp_path, "typ")


def test_unknown_corner_is_refused(tmp_path):
    with pytest.raises(CornerError, match="unknown corner 'nokit'"):
        corners.condition(tmp_path, "nokit")
