"""The kit comparison (axle.views.kit_compare) prints the Liberty's own figures.

It reads tests/cases/liberty_two_cells_3x3_typ.lib (both shifters on a 3x3
grid) and the kit's typical Liberty; each printed figure is read here again
with liberty-parser's own accessors, so a rise/fall swap, a wrong table point
or a wrong cell shows.
"""

import pytest
from liberty.parser import parse_liberty

from axle import kit
from axle.char.check import CheckError
from axle.views import kit_compare
from common import CASES

CASE = CASES / "liberty_two_cells_3x3_typ.lib"
SLEW, LOAD = 0.3294, 0.0648          # an inner point of the case, also on the kit's grid
DRIVE = {"axle_lsup_1": 1, "axle_lsup_4": 4, "sg13g2_buf_1": 1, "sg13g2_buf_4": 4}


def expected(path, cell, slew, load):
    lib = parse_liberty(path.read_text())
    c = lib.get_group("cell", cell)
    t = c.get_group("pin", "X").get_groups("timing")[0]
    out = []
    for name in ("cell_rise", "cell_fall"):
        g = t.get_group(name)
        i = list(g.get_array("index_1")[0]).index(slew)
        j = list(g.get_array("index_2")[0]).index(load)
        out.append(float(g.get_array("values")[i, j]))
    return float(c["area"]), out[0], out[1], float(c["cell_leakage_power"])


@pytest.mark.parametrize("cell", ["axle_lsup_1", "axle_lsup_4"])
def test_axle_figures_are_the_liberty_figures(cell):
    load = round(LOAD * DRIVE[cell], 6)   # the tables' load index scales with the drive
    got = kit_compare.figures(kit_compare.read_library(CASE), cell, "X", SLEW, load)
    want = expected(CASE, cell, SLEW, load)
    assert got == pytest.approx(want, rel=1e-9)
    assert got[1] != got[2]            # rise and fall differ, so a swap would show


@pytest.mark.parametrize("cell", ["sg13g2_buf_1", "sg13g2_buf_4"])
def test_kit_figures_are_the_kit_liberty_figures(cell):
    path = kit.stdcell() / "lib" / kit_compare.KIT_LIB
    load = round(LOAD * DRIVE[cell], 6)
    got = kit_compare.figures(kit_compare.read_library(path), cell, "X", SLEW, load)
    assert got == pytest.approx(expected(path, cell, SLEW, load), rel=1e-9)


def test_point_off_the_grid_fails():
    with pytest.raises(CheckError):
        kit_compare.figures(kit_compare.read_library(CASE), "axle_lsup_1", "X", 0.174, LOAD)


def test_missing_cell_fails():
    with pytest.raises(CheckError):
        kit_compare.figures(kit_compare.read_library(CASE), "nokit_cell", "X", SLEW, LOAD)
