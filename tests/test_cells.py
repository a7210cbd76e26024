"""The cell list: each cell folder's description against its hand schematic, the
description reader's refusals, and no cell named in the build and CI scripts
(adding a cell adds a folder and nothing else)."""

import re

import pytest

from axle import cells
from common import ROOT, scratch_cell

# the scripts that must not name a cell: the list comes from cells/
NO_CELL_NAMES = ["Makefile", ".ci/run", "tests/run_stages.sh", "tests/conftest.py"]


def pininfo(cell):
    for line in cell.cdl.read_text().splitlines():
        if line.upper().startswith("*.PININFO"):
            return dict(item.split(":") for item in line.split()[1:])
    raise AssertionError(f"{cell.cdl}: no *.PININFO line")


def subckt_line(cell):
    for line in cell.cdl.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].upper() == ".SUBCKT" and words[1] == cell.name:
            return words[2:]
    raise AssertionError(f"{cell.cdl}: no .SUBCKT {cell.name}")


def test_description_ports_are_the_schematic_ports_in_order(cell):
    assert cell.ports == subckt_line(cell)


def test_description_directions_are_the_schematic_pininfo(cell):
    kind = {"input": "I", "output": "O", "inout": "B"}
    assert {p.name: kind[p.direction] for p in cell.pins} == pininfo(cell)


def test_every_schematic_device_has_a_size(cell):
    sizes = cells.device_sizes(cell)
    devices = [l.split()[0].upper() for l in cell.cdl.read_text().splitlines()
               if l[:1] in "Mm"]
    assert sorted(sizes) == sorted(devices)
    assert all(w > 0 and l > 0 and ng >= 1 for w, l, ng in sizes.values())


def test_cell_list_is_the_folders():
    on_disk = sorted(p.parent.name for p in (ROOT / "cells").glob("*/cell.yaml"))
    assert cells.names() == on_disk and on_disk


@pytest.mark.parametrize("script", NO_CELL_NAMES)
def test_no_cell_is_named_in_the_build_and_ci_scripts(script):
    text = (ROOT / script).read_text()
    named = [n for n in cells.names() if re.search(rf"\b{n}\b", text)]
    assert not named, f"{script} names {named}"


# --- the reader refuses a broken description ----------------------------------

@pytest.fixture
def scratch(tmp_path, monkeypatch):
    """A copy of one cell folder in a cells folder of its own."""
    return scratch_cell(tmp_path, monkeypatch)


def test_scratch_copy_loads(scratch):
    folder, name = scratch
    assert cells.load(name).name == name


@pytest.mark.parametrize("old,new", [
    ("family: lsup", "family: nokit"),
    ("kind: level shifter", "kind: adder"),
    ("direction: input", "direction: sideways"),
    ("views: [", "views: [nokit_view, "),
    ("function: {X: A}", "function: {Y: A}"),
])
def test_broken_description_is_refused(scratch, old, new):
    folder, name = scratch
    desc = folder / "cell.yaml"
    assert old in desc.read_text()
    desc.write_text(desc.read_text().replace(old, new))
    with pytest.raises(cells.CellError):
        cells.load(name)


def test_description_of_another_name_is_refused(scratch):
    folder, name = scratch
    desc = folder / "cell.yaml"
    desc.write_text(desc.read_text().replace(f"name: {name}", "name: nokit_cell"))
    with pytest.raises(cells.CellError):
        cells.load(name)


@pytest.mark.parametrize("damage", ["garble", "empty", "no_schematic", "no_description"])
def test_garbled_or_missing_inputs_are_refused(scratch, damage):
    folder, name = scratch
    if damage == "garble":
        (folder / "cell.yaml").write_text("name: [unclosed\n  - :")
    elif damage == "empty":
        (folder / "cell.yaml").write_text("")
    elif damage == "no_schematic":
        (folder / f"{name}.cdl").unlink()
    else:
        (folder / "cell.yaml").unlink()
    with pytest.raises(cells.CellError):
        cells.load(name)


def test_empty_cells_folder_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(cells, "CELLS_DIR", tmp_path)
    with pytest.raises(cells.CellError):
        cells.names()


# --- fields the views read: layout sites, liberty input_voltage_range ---------------

def _set_field(folder, key, value):
    """cell.yaml with `key:` (sites, input_voltage_range) set to `value`, or removed."""
    desc = folder / "cell.yaml"
    lines = desc.read_text().splitlines()
    found = [k for k, line in enumerate(lines) if line.strip().startswith(f"{key}:")]
    assert len(found) == 1, f"one {key} line expected"
    if value is None:
        del lines[found[0]]
    else:
        indent = lines[found[0]][: len(lines[found[0]]) - len(lines[found[0]].lstrip())]
        lines[found[0]] = f"{indent}{key}: {value}"
    desc.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("value, ok", [
    ("1", True), ("23", True),                       # the least whole number passes
    ("0", False), ("-1", False), ("23.5", False), ("'23'", False), ("true", False),
    ("null", False), (None, False)])
def test_layout_sites_must_be_a_positive_whole_number(scratch, value, ok):
    folder, name = scratch
    _set_field(folder, "sites", value)
    if ok:
        assert cells.load(name).layout["sites"] == int(value)
    else:
        with pytest.raises(cells.CellError):
            cells.load(name)


@pytest.mark.parametrize("value, ok", [
    ("[0.35, 0.80]", True), ("[0.5, 0.501]", True),  # just inside lo < hi
    ("[0.5, 0.5]", False), ("[0.501, 0.5]", False), ("[0.80, 0.35]", False),
    ("[0.35]", False), ("[0.35, 0.8, 1.0]", False), ("[low, 0.8]", False),
    ("[0.35, .nan]", False), ("[true, 0.8]", False), ("0.35", False), (None, False)])
def test_input_voltage_range_must_be_two_numbers_lo_below_hi(scratch, value, ok):
    folder, name = scratch
    _set_field(folder, "input_voltage_range", value)
    if ok:
        rng = cells.load(name).liberty["input_voltage_range"]
        assert rng[0] < rng[1]
    else:
        with pytest.raises(cells.CellError):
            cells.load(name)


@pytest.mark.parametrize("views", ["[layout]", "[liberty]"])
def test_sites_needed_by_the_layout_and_the_liberty_view(scratch, views):
    """The Liberty area is sites x site width x height, so the liberty view
    needs the sites too; without either view they are not read."""
    folder, name = scratch
    desc = folder / "cell.yaml"
    text = desc.read_text()
    (line,) = [l for l in text.splitlines() if l.startswith("views:")]
    desc.write_text(text.replace(line, f"views: {views}"))
    _set_field(folder, "sites", None)
    with pytest.raises(cells.CellError):
        cells.load(name)
    desc.write_text(desc.read_text().replace(f"views: {views}", "views: [lef]"))
    assert "sites" not in cells.load(name).layout
