"""doc/design_review.rst: one row for each finding of the design review, and no second table."""
from __future__ import annotations

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FINDINGS = [f"R{n}" for n in (*range(1, 24), *range(30, 36))] + [f"S{n}" for n in range(1, 6)]
COLUMNS = 5


def rows(text: str) -> list[list[str]]:
    """The list-table's rows, each as its cells' first lines."""
    table, row = [], None
    for line in text.splitlines():
        if line.startswith("   * - "):
            row = [line[7:]]
            table.append(row)
        elif line.startswith("     - ") and row is not None:
            row.append(line[7:])
    return table


def test_one_row_a_finding():
    table = rows((ROOT / "doc" / "design_review.rst").read_text())
    header, body = table[0], table[1:]
    assert header == ["Finding", "Failing case", "Severity", "Fix", "Coverage"]
    names = [re.match(r"([RS]\d+)\. ", row[0]).group(1) for row in body]
    assert sorted(names) == sorted(FINDINGS) and len(names) == len(set(names))
    assert all(len(row) == COLUMNS for row in body)
    assert {row[2] for row in body} <= {"serious", "minor"}


def test_no_second_table():
    assert not (ROOT / "docs").exists()
