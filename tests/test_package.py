import ast
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def imported_packages():
    """Top-level names of every package that fimra's modules import, less the standard library and fimra."""
    names = set()
    for path in (ROOT / "fimra").glob("*.py"):
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Import):
                names |= {alias.name.split(".")[0] for alias in node.names}
            elif isinstance(node, ast.ImportFrom) and node.level == 0:
                names.add(node.module.split(".")[0])
    return names - set(sys.stdlib_module_names) - {"fimra"}


def declared_packages():
    with open(ROOT / "pyproject.toml", "rb") as handle:
        project = tomllib.load(handle)["project"]
    return {requirement.split(">")[0].split("<")[0].split("=")[0].strip() for requirement in project["dependencies"]}


def test_every_declared_package_is_imported_and_every_import_declared():
    assert imported_packages() == declared_packages()


def test_klayout_is_held_to_the_series_the_structures_are_drawn_with():
    with open(ROOT / "pyproject.toml", "rb") as handle:
        project = tomllib.load(handle)["project"]
    assert "klayout>=0.30,<0.31" in project["dependencies"]
