# DELIBERATE TEST BUG: this script damages COPIES of a Liberty file so that
# the tests can show the Liberty checks catch each damage.  It never touches
# product code or a committed file; every function writes a new file.
"""Damaged copies of a shifter Liberty file.

Each function reads `src` with liberty-parser, changes one figure (or breaks
the file) and writes `dst`.  `roundtrip` changes nothing, so a test can show
that a copy written this way passes when undamaged.
"""

from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

CELL = "axle_lsup_1"


def _load(src):
    return parse_liberty(Path(src).read_text())


def _save(lib, dst):
    Path(dst).write_text(str(lib) + "\n")
    return Path(dst)


def _cell(lib, cell=CELL):
    return lib.get_group("cell", cell)


def _table_group(lib, table, cell=CELL):
    pin_x = _cell(lib, cell).get_group("pin", "X")
    parent = "internal_power" if table.endswith("_power") else "timing"
    return pin_x.get_groups(parent)[0].get_group(table)


def table_value(src, table, i, j, cell=CELL):
    rows = _table_group(_load(src), table, cell)["values"]
    return float(str(rows[i].value).split(",")[j])


def _set_table(src, dst, table, i, j, fn, cell=CELL):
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


def scale_table_value(src, dst, table, i, j, factor, cell=CELL):
    """One table entry times `factor` (0.5: one delay halved)."""
    return _set_table(src, dst, table, i, j, lambda v: v * factor, cell)


def set_table_value(src, dst, table, i, j, value, cell=CELL):
    """One table entry replaced by `value` (in the library's unit)."""
    return _set_table(src, dst, table, i, j, lambda v: value, cell)


def shift_table_value(src, dst, table, i, j, delta, cell=CELL):
    """One table entry plus `delta` (in the library's unit)."""
    return _set_table(src, dst, table, i, j, lambda v: v + delta, cell)


def shift_index(src, dst, table, index_name, k, delta, cell=CELL):
    """Entry k of one table's index_1/index_2 plus `delta` (library unit)."""
    lib = _load(src)
    grp = _table_group(lib, table, cell)
    (row,) = grp[index_name]
    cells = [x.strip() for x in str(row.value).split(",")]
    cells[k] = repr(float(cells[k]) + delta)
    grp[index_name] = [EscapedString(", ".join(cells))]
    return _save(lib, dst)


def scale_pin_attribute(src, dst, pin, attr, factor, cell=CELL):
    """A pin's simple attribute (e.g. A's capacitance) times `factor`."""
    lib = _load(src)
    grp = _cell(lib, cell).get_group("pin", pin)
    grp[attr] = float(grp[attr]) * factor
    return _save(lib, dst)


def scale_leakage(src, dst, when, factor, cell=CELL):
    """The leakage_power value of one state times `factor`."""
    lib = _load(src)
    groups = [g for g in _cell(lib, cell).get_groups("leakage_power")
              if str(getattr(g["when"], "value", g["when"])) == when]
    assert len(groups) == 1, f"one leakage state '{when}' expected"
    groups[0]["value"] = float(groups[0]["value"]) * factor
    return _save(lib, dst)


def scale_cell_attribute(src, dst, attr, factor, cell=CELL):
    """A cell's simple attribute (e.g. cell_leakage_power) times `factor`."""
    lib = _load(src)
    grp = _cell(lib, cell)
    grp[attr] = float(grp[attr]) * factor
    return _save(lib, dst)


def truncate(src, dst):
    """The first half of the file only: unbalanced braces."""
    text = Path(src).read_text()
    Path(dst).write_text(text[: len(text) // 2])
    return Path(dst)


def garble_number(src, dst, table="cell_rise", i=0, j=0, cell=CELL):
    """One table entry replaced by a word."""
    lib = _load(src)
    grp = _table_group(lib, table, cell)
    rows = list(grp["values"])
    cells = [x.strip() for x in str(rows[i].value).split(",")]
    cells[j] = "oops"
    rows[i] = EscapedString(", ".join(cells))
    grp["values"] = rows
    return _save(lib, dst)
