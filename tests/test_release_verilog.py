"""Committed Verilog (lib/axle.v) against the one `make lib` just built
(common.BUILD).

Per cell (the `cell` fixture; the cells with the verilog view): its committed
module equal to the generated one; a cell with no Liberty view yet (a
flip-flop before its characterisation) gets its hand model,
cells/<cell>/<cell>.v, word for word.  Over the whole library: the committed
file equal to the generated one.
"""

import re

import pytest

import common

# each cell's module of the library Verilog: the cells with the verilog view
# (tests/test_cells.py checks that no such cell is left out)
FOR_CELLS = common.has_view("verilog")

VERILOG = common.LIB / "axle.v"
BUILT_VERILOG = common.BUILD / "verilog" / "axle.v"


def module(text, name, where):
    """One cell's module: from its opening comment to its `endcelldefine."""
    found = re.findall(rf"(// {name}:.*?`endcelldefine\n)", text, re.S)
    assert len(found) == 1, f"{where}: {len(found)} modules {name}"
    return found[0]


def _module(path, name):
    return module(common.need(path, "Verilog").read_text(), name, path)


def test_committed_verilog_module_equals_generated(cell):
    assert _module(VERILOG, cell.name) == _module(BUILT_VERILOG, cell.name)


def test_module_of_a_cell_without_liberty_is_its_hand_model(cell):
    """A cell with the liberty view has its module written from the Liberty
    (tests/test_verilog.py); one without has its hand model, unchanged."""
    built = _module(BUILT_VERILOG, cell.name)
    hand = cell.folder / f"{cell.name}.v"
    if "liberty" in cell.views:
        assert "delays are the Liberty cell_rise / cell_fall of" in built, built[:400]
    else:
        assert built == module(common.need(hand, "hand model").read_text(), cell.name, hand)


def test_committed_verilog_equals_generated():
    assert common.need(VERILOG).read_text() == common.need(BUILT_VERILOG).read_text()
