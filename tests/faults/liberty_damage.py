# DELIBERATE TEST BUG: this script damages COPIES of a Liberty file so that
# the tests can show the Liberty checks catch each damage.  It never touches
# product code or a committed file; every function writes a new file.
"""Damaged copies of a Liberty file of the library.

Each function reads `src` with liberty-parser, changes one figure of one
cell (or breaks the file) and writes `dst`.  The cell is named by the
caller; a table belongs to the only timing (or internal_power) group of the
cell's only output, and a cell with more of either is refused.  `roundtrip`
changes nothing, so a test can show that a copy written this way passes when
undamaged.
"""

from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString


def _load(src):
    return parse_liberty(Path(src).read_text())


def _save(lib, dst):
    Path(dst).write_text(str(lib) + "\n")
    return Path(dst)


def _s(v):
    return str(getattr(v, "value", v))


def _cell(lib, cell):
    found = [g for g in lib.get_groups("cell") if g.args and str(g.args[0]) == cell]
    assert len(found) == 1, f"one cell {cell} expected"
    return found[0]


def _output(lib, cell):
    pins = [g for g in _cell(lib, cell).get_groups("pin") if g["direction"] == "output"]
    assert len(pins) == 1, f"{cell}: one output pin expected"
    return pins[0]


def _table_group(lib, table, cell):
    parent = "internal_power" if table.endswith("_power") else "timing"
    groups = _output(lib, cell).get_groups(parent)
    assert len(groups) == 1, f"{cell}: one {parent} group expected"
    return groups[0].get_group(table)


def table_value(src, table, i, j, cell):
    rows = _table_group(_load(src), table, cell)["values"]
    return float(str(rows[i].value).split(",")[j])


def _set_table(src, dst, table, i, j, fn, cell):
    lib = _load(src)
    grp = _table_group(lib, table, cell)
    rows = list(grp["values"])
    cells = [x.strip() for x in str(rows[i].value).split(",")]
    cells[j] = repr(fn(float(cells[j])))
    rows[i] = EscapedString(", ".join(cells))
    grp["values"] = rows
    return _save(lib, dst)


def roundtrip(src, dst):
    return _save(_load(src), dst)


def scale_table_value(src, dst, table, i, j, factor, cell):
    """One table entry times `factor` (0.5: one delay halved)."""
    return _set_table(src, dst, table, i, j, lambda v: v * factor, cell)


def set_table_value(src, dst, table, i, j, value, cell):
    """One table entry replaced by `value` (in the library's unit)."""
    return _set_table(src, dst, table, i, j, lambda v: value, cell)


def shift_table_value(src, dst, table, i, j, delta, cell):
    """One table entry plus `delta` (in the library's unit)."""
    return _set_table(src, dst, table, i, j, lambda v: v + delta, cell)


def shift_index(src, dst, table, index_name, k, delta, cell):
    """Entry k of one table's index_1/index_2 plus `delta` (library unit)."""
    lib = _load(src)
    grp = _table_group(lib, table, cell)
    (row,) = grp[index_name]
    cells = [x.strip() for x in str(row.value).split(",")]
    cells[k] = repr(float(cells[k]) + delta)
    grp[index_name] = [EscapedString(", ".join(cells))]
    return _save(lib, dst)


def scale_pin_attribute(src, dst, pin, attr, factor, cell):
    """A pin's simple attribute (e.g. an input's capacitance) times `factor`."""
    lib = _load(src)
    grp = _cell(lib, cell).get_group("pin", pin)
    grp[attr] = float(grp[attr]) * factor
    return _save(lib, dst)


def scale_leakage(src, dst, when, factor, cell):
    """The leakage_power value of one state times `factor`."""
    lib = _load(src)
    groups = [g for g in _cell(lib, cell).get_groups("leakage_power") if _s(g["when"]) == when]
    assert len(groups) == 1, f"one leakage state '{when}' expected"
    groups[0]["value"] = float(groups[0]["value"]) * factor
    return _save(lib, dst)


def scale_cell_attribute(src, dst, attr, factor, cell):
    """A cell's simple attribute (e.g. cell_leakage_power) times `factor`."""
    lib = _load(src)
    grp = _cell(lib, cell)
    grp[attr] = float(grp[attr]) * factor
    return _save(lib, dst)


def drop_pin_attribute(src, dst, pin, attr, cell):
    """One simple attribute of one pin of one cell removed (a structure change)."""
    lib = _load(src)
    grp = _cell(lib, cell).get_group("pin", pin)
    before = len(grp.attributes)
    grp.attributes = [a for a in grp.attributes if a.name != attr]
    assert len(grp.attributes) == before - 1, f"{cell}/{pin}: one {attr} expected"
    return _save(lib, dst)


def truncate(src, dst):
    """The first half of the file only: unbalanced braces."""
    text = Path(src).read_text()
    Path(dst).write_text(text[: len(text) // 2])
    return Path(dst)


def garble_number(src, dst, cell, table="cell_rise", i=0, j=0):
    """One table entry replaced by a word."""
    lib = _load(src)
    grp = _table_group(lib, table, cell)
    rows = list(grp["values"])
    cells = [x.strip() for x in str(rows[i].value).split(",")]
    cells[j] = "oops"
    rows[i] = EscapedString(", ".join(cells))
    grp["values"] = rows
    return _save(lib, dst)
