import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rules"))
sys.path.insert(0, str(ROOT))

import compare  # noqa: E402

CASES = ROOT / "tests" / "cases" / "rules"

HEADER = re.compile(r"^\s*(\[\[?[^\]]+\]\]?)\s*$")
ASSIGNMENT = re.compile(r'^\s*(?:"([^"]+)"|([A-Za-z0-9_.-]+))\s*=')


def number_text(value):
    return repr(round(value, 9))


def rule_name(rows):
    for row in rows:
        match = re.match(r'^\s*name\s*=\s*"([^"]*)"', row)
        if match:
            return match.group(1)
    return None


def edit_table_text(text, section, key, line, rule=None):
    """replace, add or (line None) drop one key of one section of the table text"""
    blocks = [["", []]]
    for row in text.splitlines(keepends=True):
        match = HEADER.match(row)
        if match:
            blocks.append([match.group(1), [row]])
        else:
            blocks[-1][1].append(row)

    targets = [rows for header, rows in blocks
               if header == section and (rule is None or rule_name(rows) == rule)]
    assert len(targets) == 1, f"{section} {rule or ''} is not exactly once in the table"
    rows = targets[0]

    found = [index for index, row in enumerate(rows)
             if (match := ASSIGNMENT.match(row)) and (match.group(1) or match.group(2)) == key]
    assert len(found) <= 1
    if found:
        if line is None:
            del rows[found[0]]
        else:
            rows[found[0]] = line + "\n"
    else:
        assert line is not None, f"{key} is not in {section} {rule or ''}"
        rows.insert(1 if section else 0, line + "\n")
    return "".join(row for _, rows in blocks for row in rows)


@pytest.fixture(scope="module")
def kit():
    return compare.kit_paths()


@pytest.fixture(scope="module")
def table():
    return compare.load_table()


@pytest.fixture
def table_copy(tmp_path):
    """write a copy of rules/sg13g2.toml with edits, return its path"""
    def write(*edits, name="sg13g2.toml"):
        text = compare.TABLE.read_text()
        for edit in edits:
            text = edit(text) if callable(edit) else edit_table_text(text, *edit)
        path = tmp_path / name
        path.write_text(text)
        return path
    return write


def row_edit(key, value):
    return ("[row]", key, f"{key} = {number_text(value)}")


def rule_edit(name, key, line):
    return ("[[rule]]", key, line, name)


def without_layer(source, target, layer):
    """a copy of a GDS with every shape of one (layer, datatype) removed"""
    layout = db.Layout()
    layout.read(str(source))
    layout.clear_layer(layout.find_layer(db.LayerInfo(*layer)))
    layout.write(str(target))
    return target
