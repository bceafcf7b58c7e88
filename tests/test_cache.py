import os
import shutil
from pathlib import Path

import pytest

from fimra import cache
from fimra.cache import CacheError

CORNERS = ["typ", "slow", "fast"]

NETLIST = "* wire_500\nC1 a 0 12.5f\nR1 a b 48.2\n"

FAKE = {
    "__init__.py": "class FimraError(Exception):\n    pass\n",
    "extract.py": "from fimra import FimraError, kit\nfrom fimra.netlist import read\n",
    "kit.py": "import os\n",
    "netlist.py": "def read():\n    pass\n\n\ndef late():\n    import fimra.late\n    return fimra.late\n",
    "late.py": "",
    "calibrate.py": "from fimra import extract\nfrom fimra.reports import chain\n",
    "reports/__init__.py": "",
    "reports/chain.py": "from .shared import SCALE\n",
    "reports/shared.py": "SCALE = 1\n",
    "cbcm.py": "from fimra import extract\n",
    "dynamic.py": "import importlib\n\nhidden = importlib.import_module('fimra.hidden')\n",
    "hidden.py": "",
    "cells.py": "import fimra.reports.shared as shared\n",
}


def fake_package(folder, files=FAKE):
    package = Path(folder) / "fimra"
    for name, text in files.items():
        path = package / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return package


def package_copy(folder):
    return Path(shutil.copytree(cache.PACKAGE, Path(folder) / "fimra",
                                ignore=shutil.ignore_patterns("__pycache__")))


def inputs(**changes):
    values = {"structure": "[[structure]]\nname = 'wire_500'\nlength = 500\n", "tech": "tech text",
              "itf": b"itf bytes", "res": "res_typ", "cap": "cap_typ"}
    values.update(changes)
    return values


class Builder:
    def __init__(self, text=NETLIST):
        self.text = text
        self.calls = 0

    def __call__(self, target):
        self.calls += 1
        (target / "wire_500.c.spice").write_text(self.text)
        (target / "logs").mkdir()
        (target / "logs" / "magic.log").write_text("fimra: magic done\n")


def lookup(folder, build, package, modules=("fimra.extract",), corner="typ", **changes):
    return cache.cached(folder, "extraction", inputs(**changes), list(modules), build, corner=corner,
                        corners=CORNERS, package=package, tally=cache.Tally())


def writable(path):
    os.chmod(path, 0o644)
    return path


# key

def test_import_closure(tmp_path):
    package = fake_package(tmp_path)
    assert cache.import_closure(["fimra.extract"], package) == [
        "fimra", "fimra.extract", "fimra.kit", "fimra.late", "fimra.netlist"]
    assert cache.import_closure(["fimra.calibrate"], package) == [
        "fimra", "fimra.calibrate", "fimra.extract", "fimra.kit", "fimra.late", "fimra.netlist",
        "fimra.reports", "fimra.reports.chain", "fimra.reports.shared"]
    assert cache.import_closure(["fimra.cells"], package) == [
        "fimra", "fimra.cells", "fimra.reports", "fimra.reports.shared"]


def test_importlib_is_not_followed(tmp_path):
    assert "fimra.hidden" not in cache.import_closure(["fimra.dynamic"], fake_package(tmp_path))


def test_installed_extraction_does_not_import_the_cbcm():
    closure = cache.import_closure(["fimra.calibrate", "fimra.extract"])
    assert {"fimra", "fimra.extract", "fimra.netlist", "fimra.layout", "fimra.kit"} <= set(closure)
    assert "fimra.cbcm" not in closure
    assert "fimra.cli" not in closure


@pytest.mark.parametrize("files, modules", [
    ({**FAKE, "extract.py": "import fimra.missing\n"}, ["fimra.extract"]),
    ({**FAKE, "extract.py": "from fimra.missing import read\n"}, ["fimra.extract"]),
    ({**FAKE, "extract.py": "def broken(:\n"}, ["fimra.extract"]),
    ({**FAKE, "extract.py": "from .. import kit\n"}, ["fimra.extract"]),
    (FAKE, ["fimra.nothing"]),
    (FAKE, ["numpy"]),
    (FAKE, []),
])
def test_unreadable_import_graph_fails(tmp_path, files, modules):
    with pytest.raises(CacheError):
        cache.import_closure(modules, fake_package(tmp_path, files))


def test_swapped_inputs_change_the_key(tmp_path):
    package = fake_package(tmp_path)
    first = cache.key("extraction", "typ", inputs(res="res_wcs", cap="cap_bcs"), ["fimra.extract"], package)
    swapped = cache.key("extraction", "typ", inputs(res="cap_bcs", cap="res_wcs"), ["fimra.extract"], package)
    assert first != swapped


@pytest.mark.parametrize("changes", [{"tech": "tech text 2"}, {"itf": b"itf bytes\n"}, {"extra": ""}])
def test_changed_input_changes_the_key(tmp_path, changes):
    package = fake_package(tmp_path)
    assert cache.key("extraction", "typ", inputs(), ["fimra.extract"], package) != \
        cache.key("extraction", "typ", inputs(**changes), ["fimra.extract"], package)


def test_corner_and_stage_change_the_key(tmp_path):
    package = fake_package(tmp_path)
    typ = cache.key("extraction", "typ", inputs(), ["fimra.extract"], package)
    assert typ != cache.key("extraction", "slow", inputs(), ["fimra.extract"], package)
    assert typ != cache.key("calibration", "typ", inputs(), ["fimra.extract"], package)


@pytest.mark.parametrize("values", [{}, {"tech": 1.5}, {"": "text"}, {"tech": None}])
def test_bad_inputs_fail(tmp_path, values):
    with pytest.raises(CacheError):
        cache.key("extraction", "typ", values, ["fimra.extract"], fake_package(tmp_path))


def test_key_does_not_depend_on_where_the_package_is(tmp_path):
    first = package_copy(tmp_path / "clean")
    second = Path(shutil.copytree(first, tmp_path / "fault" / "copy" / "fimra"))
    modules = ["fimra.calibrate", "fimra.extract"]
    assert cache.key("extraction", "typ", inputs(), modules, first) == \
        cache.key("extraction", "typ", inputs(), modules, second)


def test_project_patch_outside_the_extraction_hits_and_inside_misses(tmp_path):
    package = package_copy(tmp_path)
    modules = ["fimra.calibrate", "fimra.extract"]
    before = cache.key("extraction", "typ", inputs(), modules, package)

    with open(package / "cbcm.py", "a") as handle:
        handle.write("\nPLANTED = 1\n")
    assert cache.key("extraction", "typ", inputs(), modules, package) == before

    with open(package / "netlist.py", "a") as handle:
        handle.write("\nPLANTED = 1\n")
    assert cache.key("extraction", "typ", inputs(), modules, package) != before


# entries

def test_hit_returns_the_same_files_without_building(tmp_path):
    package = fake_package(tmp_path / "source")
    build = Builder()
    first = lookup(tmp_path / "cache", build, package)
    second = lookup(tmp_path / "cache", build, package)
    assert (first.hit, second.hit, build.calls) == (False, True, 1)
    assert second.folder == first.folder
    assert (second.folder / "wire_500.c.spice").read_bytes() == NETLIST.encode()
    assert (second.folder / "logs" / "magic.log").read_bytes() == b"fimra: magic done\n"


@pytest.mark.parametrize("module", ["netlist.py", "late.py", "__init__.py"])
def test_patch_to_an_imported_module_misses(tmp_path, module):
    package = fake_package(tmp_path / "source")
    build = Builder()
    first = lookup(tmp_path / "cache", build, package)
    with open(package / module, "a") as handle:
        handle.write("\nPLANTED = 1\n")
    second = lookup(tmp_path / "cache", build, package)
    assert (second.hit, build.calls) == (False, 2)
    assert second.folder != first.folder


@pytest.mark.parametrize("module", ["cbcm.py", "hidden.py", "reports/chain.py"])
def test_patch_to_a_module_not_imported_hits(tmp_path, module):
    package = fake_package(tmp_path / "source")
    build = Builder()
    lookup(tmp_path / "cache", build, package)
    with open(package / module, "a") as handle:
        handle.write("\nPLANTED = 1\n")
    assert lookup(tmp_path / "cache", build, package).hit
    assert build.calls == 1


def damage_truncated(entry):
    path = writable(entry / "wire_500.c.spice")
    path.write_bytes(path.read_bytes()[:-5])


def damage_same_size(entry):
    path = writable(entry / "wire_500.c.spice")
    path.write_bytes(path.read_bytes().replace(b"12.5f", b"25.0f"))


def damage_missing_file(entry):
    (entry / "logs" / "magic.log").unlink()


def damage_extra_file(entry):
    (entry / "stray.spice").write_text("C9 a 0 1f\n")


def damage_missing_manifest(entry):
    (entry / cache.MANIFEST).unlink()


def damage_garbled_manifest(entry):
    writable(entry / cache.MANIFEST).write_text('{"format": 1, "files": ')


def damage_other_key(entry):
    path = writable(entry / cache.MANIFEST)
    path.write_text(path.read_text().replace(entry.name.split("-")[1], "0" * 64))


def damage_symlink(entry):
    (entry / "link.spice").symlink_to(entry / "wire_500.c.spice")


def damage_file_for_folder(entry):
    shutil.rmtree(entry)
    entry.write_text("not an entry\n")


@pytest.mark.parametrize("damage", [damage_truncated, damage_same_size, damage_missing_file, damage_extra_file,
                                    damage_missing_manifest, damage_garbled_manifest, damage_other_key,
                                    damage_symlink, damage_file_for_folder])
def test_damaged_entry_is_refused_and_rebuilt(tmp_path, damage):
    package = fake_package(tmp_path / "source")
    build = Builder()
    first = lookup(tmp_path / "cache", build, package)
    assert cache.problem(first.folder, "extraction", first.key) is None
    damage(first.folder)
    assert cache.problem(first.folder, "extraction", first.key) is not None

    tally = cache.Tally()
    again = cache.cached(tmp_path / "cache", "extraction", inputs(), ["fimra.extract"], build, corner="typ",
                         corners=CORNERS, package=package, tally=tally)
    assert (again.hit, again.folder, build.calls) == (False, first.folder, 2)
    assert tally.rows() == [("extraction", 0, 1, 1)]
    assert cache.problem(again.folder, "extraction", again.key) is None
    assert (again.folder / "wire_500.c.spice").read_text() == NETLIST
    assert sorted(path.name for path in (tmp_path / "cache").iterdir()) == [first.folder.name]


def test_entry_files_are_read_only(tmp_path):
    entry = lookup(tmp_path / "cache", Builder(), fake_package(tmp_path / "source"))
    assert not os.stat(entry.folder / "wire_500.c.spice").st_mode & 0o222


def test_nokit_corner_is_refused(tmp_path):
    build = Builder()
    with pytest.raises(CacheError, match="nokit"):
        lookup(tmp_path / "cache", build, fake_package(tmp_path / "source"), corner="nokit")
    assert build.calls == 0
    assert not (tmp_path / "cache").exists()


def test_empty_corner_table_is_refused(tmp_path):
    with pytest.raises(CacheError):
        cache.cached(tmp_path / "cache", "extraction", inputs(), ["fimra.extract"], Builder(), corner="typ",
                     corners=[], package=fake_package(tmp_path / "source"))


def test_failed_build_leaves_nothing(tmp_path):
    def build(target):
        (target / "wire_500.c.spice").write_text("* half")
        raise RuntimeError("magic exited with 1")

    with pytest.raises(RuntimeError):
        lookup(tmp_path / "cache", build, fake_package(tmp_path / "source"))
    assert list((tmp_path / "cache").iterdir()) == []


@pytest.mark.parametrize("build", [
    lambda target: None,
    lambda target: (target / cache.MANIFEST).write_text("{}"),
    lambda target: (target / "link").symlink_to("/"),
])
def test_build_output_that_cannot_be_kept_fails(tmp_path, build):
    with pytest.raises(CacheError):
        lookup(tmp_path / "cache", build, fake_package(tmp_path / "source"))
    assert list((tmp_path / "cache").iterdir()) == []


def test_second_of_two_builders_discards_its_copy(tmp_path):
    package = fake_package(tmp_path / "source")
    other = Builder("* the other process\n")

    # the other process places the entry while this one is still building
    def build(target):
        Builder("* this process\n")(target)
        assert not lookup(tmp_path / "cache", other, package).hit

    entry = lookup(tmp_path / "cache", build, package)
    assert (entry.hit, other.calls) == (False, 1)
    assert (entry.folder / "wire_500.c.spice").read_text() == "* the other process\n"
    assert cache.problem(entry.folder, "extraction", entry.key) is None
    assert sorted(path.name for path in (tmp_path / "cache").iterdir()) == [entry.folder.name]


def test_damaged_entry_of_the_first_builder_is_rebuilt(tmp_path):
    package = fake_package(tmp_path / "source")
    calls = []

    def build(target):
        calls.append(target)
        Builder("* this process\n")(target)
        if len(calls) == 1:
            damage_truncated(lookup(tmp_path / "cache", Builder("* the other process\n"), package).folder)

    entry = lookup(tmp_path / "cache", build, package)
    assert (entry.hit, len(calls)) == (False, 2)
    assert (entry.folder / "wire_500.c.spice").read_text() == "* this process\n"
    assert cache.problem(entry.folder, "extraction", entry.key) is None


def test_tally_counts_each_stage():
    tally = cache.Tally()
    assert tally.line() == "cache: not used"
    for stage, outcome in [("extraction", "hits"), ("extraction", "hits"), ("extraction", "misses"),
                           ("calibration", "misses"), ("calibration", "refused")]:
        tally.add(stage, outcome)
    assert tally.rows() == [("calibration", 0, 1, 1), ("extraction", 2, 1, 0)]
    assert tally.line() == "cache: calibration 0 hits 1 misses 1 refused, extraction 2 hits 1 misses 0 refused"
