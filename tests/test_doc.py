# Documentation folder and review table

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
REVIEW = ROOT / "doc" / "design_review.rst"
COLUMNS = ["ID", "Finding", "Failing case", "Severity", "Fix or reason for none", "Covered by, and result"]
FINDINGS = [f"R{number}" for number in range(1, 15)] + [f"S{number}" for number in range(1, 5)]
SEVERITIES = {"high", "medium"}
OLD_FOLDER = "docs" + "/"


def table_rows(text):
    """The rows of the first list-table in a reStructuredText text, each a list of its cells."""
    start = text.find(".. list-table::")
    if start < 0:
        raise ValueError("no list-table")
    rows = []
    for line in text[start:].split("\n")[1:]:
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):].strip()])
        elif line.startswith("     - "):
            if not rows:
                raise ValueError(f"a cell before the first row: {line.strip()[:60]!r}")
            rows[-1].append(line[len("     - "):].strip())
        elif line.strip() and not line.startswith("   :"):
            raise ValueError(f"a line that is neither a cell nor an option: {line.strip()[:60]!r}")
    if not rows:
        raise ValueError("the list-table has no rows")
    return rows


def check_review(text):
    """Raise ValueError unless the table holds every finding once, each with its five columns."""
    rows = table_rows(text)
    if rows[0] != COLUMNS:
        raise ValueError(f"the header is {rows[0]}, not {COLUMNS}")
    for row in rows[1:]:
        if len(row) != len(COLUMNS) or not all(row):
            raise ValueError(f"row {row[0]} has {sum(1 for cell in row if cell)} filled cells, not {len(COLUMNS)}")
        if row[3] not in SEVERITIES:
            raise ValueError(f"row {row[0]} has the severity {row[3]!r}, not one of {sorted(SEVERITIES)}")
    found = [row[0] for row in rows[1:]]
    if found != FINDINGS:
        raise ValueError(f"the findings are {found}, not {FINDINGS}")


def test_review_table_holds_every_finding_with_five_columns():
    print(f"{REVIEW.relative_to(ROOT)}: {len(FINDINGS)} findings with {len(COLUMNS) - 1} columns each")
    check_review(REVIEW.read_text())


@pytest.mark.parametrize("change, message", [
    (("     - high\n", "     - \n"), "filled cells"),
    (("     - medium\n", "     - low\n"), "severity"),
    (("   * - R14\n", "   * - R15\n"), "the findings are"),
    (("   * - S3\n", "   * - S4\n"), "the findings are"),
    (("     - Failing case\n", ""), "the header"),
    ((".. list-table::", ".. table::"), "no list-table"),
])
def test_garbled_review_table_fails(change, message):
    print(f"the review table with {change[0].strip()!r} made {change[1].strip()!r} must fail")
    text = REVIEW.read_text()
    assert change[0] in text
    with pytest.raises(ValueError, match=message):
        check_review(text.replace(change[0], change[1], 1))


def test_no_file_names_the_old_folder():
    print(f"no tracked text file names {OLD_FOLDER}")
    assert not (ROOT / OLD_FOLDER).exists()
    named = []
    for path in sorted(ROOT.rglob("*")):
        parts = path.relative_to(ROOT).parts
        if not path.is_file() or parts[0] in {".git", ".venv", "build"} or "egg-info" in parts[0] or "__pycache__" in parts:
            continue
        if path.suffix in {".png", ".gds", ".pyc"}:
            continue
        text = path.read_text(errors="replace")
        named += [f"{path.relative_to(ROOT)}:{number}" for number, line in enumerate(text.split("\n"), 1)
                  if re.search(rf"(?<![\w.]){OLD_FOLDER}", line)]
    assert not named, named
