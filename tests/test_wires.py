import json
import math
import os
import re
import shutil
from dataclasses import replace

import pytest

from fimra import cache, calibrate, field, layout, tech, wires
from fimra.netlist import read_netlist
from fimra.wirecorners import WireCorner, WireCornerError
from fimra.wires import WireError

PLAN = calibrate.Plan("Metal2", 0.2, 20, (0.21, 0.5, 1.5), (), (), ())
STRUCTURE = layout.make_structure("parallel_lines", "Metal2", 0.2, 0.21, 50)
HOT = WireCorner("wcs", "typ", 125)
COLD = WireCorner("bcs", "typ", -40)

# Magic's 50 / 0.2 = 250 squares at 0.088 ohm/sq on the drawn width
MAGIC_OHMS = 22.0

# the extraction's key names its calibration by this text alone
CALIBRATION_KEY = "typ calibration of the wire tests"


@pytest.fixture(scope="module")
def stack():
    return field.read_itf(field.default_itf())


@pytest.fixture(scope="module")
def built(tmp_path_factory, stack):
    """The typical calibration of PLAN, built without the cache, and its folder."""
    folder = tmp_path_factory.mktemp("wires") / "field"
    calibration, key = wires.calibration_for(PLAN, stack, folder, cache_folder=None)
    assert key is None
    return calibration, folder


@pytest.fixture
def tally():
    cache.TALLY.reset()
    yield cache.TALLY
    cache.TALLY.reset()


def counts(tally, stage):
    return tally.stages.get(stage, {"hits": 0, "misses": 0, "refused": 0})


def netlists(extraction):
    return extraction.rc_netlist.read_bytes(), extraction.c_netlist.read_bytes()


def entry_folder(cache_folder, stage):
    (entry,) = sorted(cache_folder.glob(f"{stage}-*"))
    return entry


def saved_copy(built, folder):
    """A copy of the built calibration's folder with its calibration.json."""
    calibration, source = built
    shutil.copytree(source, folder)
    moved = replace(calibration, magicrc=folder / calibration.magicrc.relative_to(source))
    wires.save_calibration(moved, folder)
    return moved


# cache

def test_cached_extraction_hit_gives_the_netlists_of_its_miss(tmp_path, built, tally):
    calibration, _ = built
    cache_folder = tmp_path / "cache"
    missed = wires.extract_one(STRUCTURE, calibration, tmp_path / "first", HOT, cache_folder, CALIBRATION_KEY)
    assert counts(tally, "extraction") == {"hits": 0, "misses": 1, "refused": 0}
    hit = wires.extract_one(STRUCTURE, calibration, tmp_path / "second", HOT, cache_folder, CALIBRATION_KEY)
    assert counts(tally, "extraction") == {"hits": 1, "misses": 1, "refused": 0}

    assert hit.rc_netlist.parent == tmp_path / "second" / "extract" / STRUCTURE.name
    assert netlists(hit) == netlists(missed)
    assert replace(hit, rc_netlist=missed.rc_netlist, c_netlist=missed.c_netlist) == missed


def test_another_calibration_key_or_wire_corner_misses(tmp_path, built, tally):
    calibration, _ = built
    cache_folder = tmp_path / "cache"
    wires.extract_one(STRUCTURE, calibration, tmp_path / "first", HOT, cache_folder, CALIBRATION_KEY)
    wires.extract_one(STRUCTURE, calibration, tmp_path / "second", HOT, cache_folder, CALIBRATION_KEY + " 2")
    wires.extract_one(STRUCTURE, calibration, tmp_path / "third", replace(HOT, temp=124), cache_folder,
                      CALIBRATION_KEY)
    assert counts(tally, "extraction") == {"hits": 0, "misses": 3, "refused": 0}


def test_cached_extraction_needs_its_calibration_key(tmp_path, built):
    calibration, _ = built
    with pytest.raises(WireError, match="needs its calibration's key"):
        wires.extract_one(STRUCTURE, calibration, tmp_path / "run", HOT, tmp_path / "cache")
    assert not (tmp_path / "cache").exists()


@pytest.mark.parametrize("name", [f"{STRUCTURE.name}.rc.spice", wires.EXTRACTION_FILE])
def test_truncated_file_in_an_extraction_entry_is_refused_and_rebuilt(tmp_path, built, tally, name):
    calibration, _ = built
    cache_folder = tmp_path / "cache"
    missed = wires.extract_one(STRUCTURE, calibration, tmp_path / "first", HOT, cache_folder, CALIBRATION_KEY)
    entry = entry_folder(cache_folder, "extraction")
    damaged = entry / "extract" / STRUCTURE.name / name
    whole = damaged.read_bytes()

    # the cache leaves its files read-only
    os.chmod(damaged, 0o644)
    damaged.write_bytes(whole[:len(whole) // 2])
    assert cache.problem(entry, "extraction", entry.name.split("-", 1)[1]) is not None

    rebuilt = wires.extract_one(STRUCTURE, calibration, tmp_path / "second", HOT, cache_folder, CALIBRATION_KEY)
    assert counts(tally, "extraction") == {"hits": 0, "misses": 2, "refused": 1}
    assert netlists(rebuilt) == netlists(missed)
    assert entry_folder(cache_folder, "extraction") == entry
    assert damaged.read_bytes() == whole
    assert cache.problem(entry, "extraction", entry.name.split("-", 1)[1]) is None


# saved files

def test_calibration_round_trips_every_figure(tmp_path, built, stack):
    saved = saved_copy(built, tmp_path / "field")
    loaded = wires.load_calibration(tmp_path / "field", PLAN, stack)

    # repr, so that the nan area of the typical corner compares equal
    assert repr(loaded) == repr(saved)
    assert loaded.rule == saved.rule and loaded.ground_factor == saved.ground_factor
    assert math.isnan(loaded.corner.area) and loaded.corner.area_target is None
    assert loaded.check() is loaded


@pytest.mark.parametrize("garble", [
    pytest.param(lambda text: text[:len(text) // 2], id="truncated"),
    pytest.param(lambda text: "", id="empty"),
    pytest.param(lambda text: text.replace('"ground_factor"', '"ground"'), id="no ground factor"),
    pytest.param(lambda text: text.replace('"layer": "Metal2"', '"layer": "Metal9"'), id="other layer"),
    pytest.param(lambda text: text.replace('"cap": "typ"', '"cap": "nokit"'), id="cap nokit"),
    pytest.param(lambda text: re.sub(r'"ground_factor": [0-9.e+-]+', '"ground_factor": 0.0', text),
                 id="ground factor 0"),
    pytest.param(lambda text: re.sub(r'"ground_factor": [0-9.e+-]+', '"ground_factor": NaN', text),
                 id="ground factor nan"),
    pytest.param(lambda text: text.replace('"height_scale": 1.0', '"height_scale": -1.0'), id="negative scale"),
    pytest.param(lambda text: text.replace('"magicrc": "tech/metal2/', '"magicrc": "tech/metal9/'), id="no magicrc"),
    pytest.param(lambda text: text.replace('"fitted": [\n  [\n   "pl_m2_w200_s210_l20"',
                                           '"fitted": [\n  [\n   "pl_m2_w200_s220_l20"'), id="other structure"),
    pytest.param(lambda text: text.replace("0.21,", "0.22,", 1), id="point at another space"),
])
def test_garbled_calibration_file_fails(tmp_path, built, stack, garble):
    saved_copy(built, tmp_path / "field")
    path = tmp_path / "field" / wires.CALIBRATION_FILE
    text = path.read_text()
    assert garble(text) != text
    path.write_text(garble(text))
    with pytest.raises(WireError):
        wires.load_calibration(tmp_path / "field", PLAN, stack)


def test_missing_calibration_file_fails(tmp_path, built, stack):
    saved_copy(built, tmp_path / "field")
    (tmp_path / "field" / wires.CALIBRATION_FILE).unlink()
    with pytest.raises(WireError, match="unreadable calibration"):
        wires.load_calibration(tmp_path / "field", PLAN, stack)


def test_extraction_round_trips_every_figure(tmp_path, built):
    calibration, _ = built
    extraction = wires.extract_one(STRUCTURE, calibration, tmp_path, HOT)
    folder = tmp_path / "extract" / STRUCTURE.name
    wires.save_extraction(extraction, folder)
    assert wires.load_extraction(STRUCTURE, folder, HOT) == extraction

    path = folder / wires.EXTRACTION_FILE
    record = json.loads(path.read_text())
    for garbled in ({**record, "name": "pl_m2_w200_s210_l40"}, {**record, "resistance": "ohm"},
                    {name: value for name, value in record.items() if name != "sections"}):
        path.write_text(json.dumps(garbled))
        with pytest.raises(WireError):
            wires.load_extraction(STRUCTURE, folder, HOT)
    path.unlink()
    with pytest.raises(WireError, match="unreadable extraction"):
        wires.load_extraction(STRUCTURE, folder, HOT)


# resistance at the RES corners

@pytest.mark.parametrize("corner, hand", [
    # 22.0 ohm x 0.103 / 0.088 x 0.200 / 0.144 x (1 + 3500 ppm/K x 100 K)
    (HOT, MAGIC_OHMS * 0.103 / 0.088 * 0.200 / 0.144 * 1.35),
    # 22.0 ohm x 0.073 / 0.088 x 0.200 / 0.224 x (1 - 3500 ppm/K x 65 K)
    (COLD, MAGIC_OHMS * 0.073 / 0.088 * 0.200 / 0.224 * 0.7725),
])
def test_extracted_resistance_at_a_res_corner_by_hand(tmp_path, built, corner, hand):
    calibration, _ = built
    extraction = wires.extract_one(STRUCTURE, calibration, tmp_path, corner, tmp_path / "cache", CALIBRATION_KEY)
    assert extraction.resistance_drawn == pytest.approx(MAGIC_OHMS, rel=1e-3)
    rc = read_netlist(extraction.rc_netlist)
    assert rc.resistance("A", "A_far") == pytest.approx(hand, rel=1e-3)
    assert rc.resistance("B", "B_far") == pytest.approx(hand, rel=1e-3)
    assert extraction.resistance == pytest.approx(hand, rel=1e-3)
    assert extraction.figures.resistance_target == pytest.approx(hand, rel=1e-3)


# corners of another kit

def test_a_corner_named_nokit_is_refused_before_anything_is_built(tmp_path, stack, tally):
    for arguments in ({"res": "nokit"}, {"cap": "nokit"}):
        with pytest.raises(WireCornerError, match="'nokit'"):
            WireCorner(**arguments)
    for cache_folder in (tmp_path / "cache", None):
        with pytest.raises(WireCornerError, match="unknown CAP corner 'nokit'"):
            wires.calibration_for(PLAN, stack, tmp_path / "field", "nokit", cache_folder)
    with pytest.raises(WireCornerError, match="unknown CAP corner 'nokit'"):
        wires.calibrations([PLAN], ["Metal2"], tmp_path / "run", "nokit", tmp_path / "cache")
    assert list(tmp_path.iterdir()) == []
    assert tally.stages == {}


# a CAP corner other than typ

def test_cap_wcs_calibration_through_the_cache(tmp_path, built, stack, tally):
    cache_folder = tmp_path / "cache"
    missed, key = wires.calibration_for(PLAN, stack, tmp_path / "first", "wcs", cache_folder)
    assert counts(tally, "calibration") == {"hits": 0, "misses": 1, "refused": 0}
    hit, hit_key = wires.calibration_for(PLAN, stack, tmp_path / "second", "wcs", cache_folder)
    assert counts(tally, "calibration") == {"hits": 1, "misses": 1, "refused": 0}
    assert hit_key == key
    assert repr(replace(hit, magicrc=missed.magicrc)) == repr(missed)

    # wider, thicker and nearer Metal1 than typ, so more capacitance to the substrate
    assert hit.corner.cap == "wcs" and hit.delta == pytest.approx(0.024)
    assert hit.corner.area == pytest.approx(82.0, rel=calibrate.AREA_TOLERANCE)
    assert hit.corner.height_scale < 1.0
    assert hit.ground_factor > 1.0
    metal2 = hit.stack.layer("Metal2")
    kit_metal2 = stack.layer("Metal2")
    assert metal2.top - metal2.bottom == pytest.approx((kit_metal2.top - kit_metal2.bottom) * 0.088 / 0.073)

    # the six ground lines of the written tech are the kit's times the factor
    kit_text = (tech.kit_magic_folder() / tech.EXTRACT_FILE).read_text()
    written = (hit.magicrc.parent / tech.EXTRACT_FILE).read_text()
    again = tech.write_tech(tmp_path / "again", [hit.rule], ground={"Metal2": hit.ground_factor})
    assert written == (again.parent / tech.EXTRACT_FILE).read_text()
    _, kit_values = tech.scale_ground(kit_text, "Metal2", 1.0)
    _, written_values = tech.scale_ground(written, "Metal2", 1.0)
    for line, value in kit_values.items():
        assert written_values[line] == pytest.approx(value * hit.ground_factor, abs=5e-4)

    # save and load of the corner's figures
    wires.save_calibration(hit, tmp_path / "second")
    assert repr(wires.load_calibration(tmp_path / "second", PLAN, stack)) == repr(hit)

    # the same structure takes more C at cap wcs than at cap typ
    typical, _ = built
    corner = WireCorner("bcs", "wcs", 25)
    wide = wires.extract_one(STRUCTURE, hit, tmp_path / "wide", corner)
    usual = wires.extract_one(STRUCTURE, typical, tmp_path / "usual", WireCorner("bcs", "typ", 25))
    assert wide.capacitance_substrate > usual.capacitance_substrate
    assert wide.capacitance_coupling > usual.capacitance_coupling
    assert wide.resistance == pytest.approx(usual.resistance, rel=1e-12)
