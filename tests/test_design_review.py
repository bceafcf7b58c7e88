import ast
import re
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "doc" / "design_review.rst"
COLUMNS = ["Finding", "Failing case", "Severity", "Fix", "Covered by"]
SEVERITIES = {"high", "medium", "low"}
FINDINGS = [f"D{number}" for number in range(1, 28)] + [f"S{number}" for number in range(1, 6)]

FINDING = re.compile(r"(D\d+|S\d+|Case \d+)(?=\s)")
PATH = re.compile(r"(?<![\w./-])(?:tests|fimra|doc)/[\w./-]*\w")
TEST = re.compile(r"(?<![\w./-])(tests/[\w./-]+\.py)::(\w+)")
RUN = re.compile(r"\d{8}-\d{6}_[0-9a-f]{7,40}_[\w.,+-]*\w")


class TableError(Exception):
    pass


def read_table(text):
    """Options and rows of the first list-table, each row a list of its cells' text, the header first."""
    lines = text.splitlines()
    for start, line in enumerate(lines):
        directive = re.fullmatch(r"( *)\.\. list-table::.*", line)
        if directive:
            break
    else:
        raise TableError("no list-table")

    indent = len(directive.group(1))
    options, rows, row_indent = {}, [], None
    for number, line in enumerate(lines[start + 1:], start + 2):
        content = line.strip()
        if not content:
            continue
        depth = len(line) - len(line.lstrip(" "))
        if depth <= indent:
            break
        if row_indent is None and content.startswith(":"):
            option = re.fullmatch(r":([\w-]+):\s*(.*)", content)
            if not option:
                raise TableError(f"line {number}: garbled option {content!r}")
            options[option.group(1)] = option.group(2)
        elif content == "* -" or content.startswith("* - "):
            if row_indent is not None and depth != row_indent:
                raise TableError(f"line {number}: row indented {depth}, not {row_indent}")
            row_indent = depth
            rows.append([content[3:].strip()])
        elif row_indent is not None and depth == row_indent + 2 and (content == "-" or content.startswith("- ")):
            rows[-1].append(content[1:].strip())
        elif row_indent is not None and depth >= row_indent + 4:
            rows[-1][-1] = f"{rows[-1][-1]} {content}".strip()
        else:
            raise TableError(f"line {number}: not part of a row: {content!r}")
    return options, rows


def report_runs(root):
    runs = set()
    for path in sorted((root / "reports").glob("*.md")):
        with path.open(encoding="utf-8") as report:
            runs.update(RUN.findall(report.readline()))
    return runs


def defined_functions(path):
    tree = ast.parse(path.read_text(encoding="utf-8"))
    return {node.name for node in ast.walk(tree) if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef))}


def path_exists(root, path):
    return (root / path).exists()


def problems(text, root=ROOT):
    try:
        options, rows = read_table(text)
    except TableError as error:
        return [str(error)]

    found = []
    if options.get("header-rows") != "1":
        found.append("the list-table has no :header-rows: 1")
    if not rows or rows[0] != COLUMNS:
        found.append(f"header {rows[0] if rows else None} is not {COLUMNS}")

    runs = report_runs(root)
    for number, row in enumerate(rows[1:], 1):
        name = f"row {number} ({row[0][:24]!r})"
        if len(row) != len(COLUMNS):
            found.append(f"{name}: {len(row)} cells, not {len(COLUMNS)}")
            continue
        found += [f"{name}: {column} is empty" for column, cell in zip(COLUMNS, row) if not cell]
        if not FINDING.match(row[0]):
            found.append(f"{name}: the finding has no id")
        if row[2] not in SEVERITIES:
            found.append(f"{name}: severity {row[2]!r} is not one of {sorted(SEVERITIES)}")

        whole = " ".join(row)
        found += [f"{name}: {path} does not exist" for path in PATH.findall(whole) if not path_exists(root, path)]
        for path, test in TEST.findall(whole):
            if (root / path).is_file() and test not in defined_functions(root / path):
                found.append(f"{name}: {path} has no {test}")
        found += [f"{name}: run {run} is named by no report" for run in RUN.findall(whole) if run not in runs]
    return found


def finding_problems(rows):
    counts = Counter(match.group(1) for row in rows[1:] if (match := FINDING.match(row[0])))
    found = [f"{finding} appears {counts[finding]} times" for finding in FINDINGS if counts[finding] != 1]
    found += [f"{finding} appears {count} times" for finding, count in counts.items()
              if finding not in FINDINGS and count != 1]
    found += [f"{finding} is no finding of the design review" for finding in counts
              if finding[0] in "DS" and finding not in FINDINGS]
    return found


def table_text(path):
    if not path.is_file():
        raise TableError(f"{path} is missing")
    return path.read_text(encoding="utf-8")


@pytest.fixture(scope="module")
def table():
    return table_text(TABLE)


# the project's table

def test_table_has_no_problem(table):
    assert problems(table) == []


def test_every_finding_appears_once(table):
    _, rows = read_table(table)
    assert finding_problems(rows) == []


def test_reports_name_their_runs():
    assert "20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache" in report_runs(ROOT)


# made-up tables

HEADER = """\
.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
"""


def made_up(*cells, severity="high", covered="tests/test_fit.py::test_line_against_hand_calculation."):
    cells = cells or ("D1 A made-up finding", "A case that fails.", severity, "A fix (doc/stage.md).", covered)
    return HEADER + "   * - " + "\n     - ".join(cells) + "\n"


def test_made_up_row_passes():
    run = "run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache"
    assert problems(made_up(covered=f"tests/test_fit.py::test_line_against_hand_calculation and {run}.")) == []


def test_cell_continues_on_the_next_line():
    text = made_up().replace("A case that fails.", "A case that\n       fails.")
    assert problems(text) == []
    assert read_table(text)[1][1][1] == "A case that fails."


@pytest.mark.parametrize("text, message", [
    (made_up("D1 A made-up finding", "A case.", "high", "A fix."), "4 cells, not 5"),
    (made_up(severity="severe"), "severity 'severe'"),
    (made_up(covered="run 20991231-235959_0123456789_run-workers2."), "is named by no report"),
    (made_up(covered="tests/test_no_such_file.py::test_case."), "tests/test_no_such_file.py does not exist"),
    (made_up(covered="tests/test_fit.py::test_no_such_case."), "tests/test_fit.py has no test_no_such_case"),
    (made_up(covered="doc/no_such_page.md"), "doc/no_such_page.md does not exist"),
    (made_up().replace("- A case that fails.", "-"), "Failing case is empty"),
    (made_up().replace("D1 A made-up finding", "A finding without its id"), "the finding has no id"),
    (made_up().replace("   :header-rows: 1\n", ""), "no :header-rows: 1"),
    (made_up().replace("- Covered by", "- Test"), "header"),
    ("Design review\n=============\n\nNo table.\n", "no list-table"),
    (made_up().replace("     - Severity", "  stray text"), "not part of a row"),
])
def test_made_up_table_fails(text, message):
    found = problems(text)
    assert any(message in problem for problem in found), found


def test_finding_twice_or_missing_fails():
    _, rows = read_table(made_up() + "   * - D1 Again\n     - A.\n     - low\n     - B.\n     - C.\n")
    found = finding_problems(rows)
    assert "D1 appears 2 times" in found and "D2 appears 0 times" in found


@pytest.mark.parametrize("extra", ["D28", "S6"])
def test_finding_past_the_review_fails(extra):
    rows = [COLUMNS] + [[f"{finding} A finding"] for finding in FINDINGS + [extra]]
    assert finding_problems(rows) == [f"{extra} is no finding of the design review"]


def test_missing_table_file_fails(tmp_path):
    with pytest.raises(TableError, match="is missing"):
        table_text(tmp_path / "design_review.rst")
