"""The kit comparison (axle.views.kit_compare) prints the Liberty's own figures.

It reads tests/cases/liberty_two_cells_3x3_typ.lib (both shifters on a 3x3
grid) and the kit's typical Liberty; each printed figure is read here again
with liberty-parser's own accessors, so a rise/fall swap, a wrong table point,
a wrong cell or a wrong pairing shows.
"""

import pytest
from liberty.parser import parse_liberty

from axle import kit
from axle.char.check import CheckError
from axle.views import kit_compare
from common import CASES

CASE = CASES / "liberty_two_cells_3x3_typ.lib"
# The case's inner slew.  The load is per unit of drive: 0.0648 pF is the
# case's inner load for axle_lsup_1, and times 4 (0.2592 pF) its last one for
# axle_lsup_4; both are on the kit buffers' grids (drive 1 and 4).
SLEW, LOAD = 0.3294, 0.0648
DRIVE = {"axle_lsup_1": 1, "axle_lsup_4": 4, "sg13g2_buf_1": 1, "sg13g2_buf_4": 4}


def kit_lib():
    return kit.stdcell() / "lib" / kit_compare.KIT_LIB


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
    got = kit_compare.figures(kit_compare.read_library(CASE), cell, "X", "A", SLEW, load)
    want = expected(CASE, cell, SLEW, load)
    assert got == pytest.approx(want, rel=1e-9)
    assert got[1] != got[2]            # rise and fall differ, so a swap would show


@pytest.mark.parametrize("cell", ["sg13g2_buf_1", "sg13g2_buf_4"])
def test_kit_figures_are_the_kit_liberty_figures(cell):
    load = round(LOAD * DRIVE[cell], 6)
    path = kit_lib()
    got = kit_compare.figures(kit_compare.read_library(path), cell, "X", "A", SLEW, load)
    assert got == pytest.approx(expected(path, cell, SLEW, load), rel=1e-9)


def test_table_pairs_each_shifter_with_the_kit_buffer_of_its_drive():
    """axle_lsup_N beside sg13g2_buf_N, the load LOAD times N on both rows."""
    lines = kit_compare.table(CASE, SLEW, LOAD).splitlines()
    want = []
    for ours, theirs in (("axle_lsup_1", "sg13g2_buf_1"), ("axle_lsup_4", "sg13g2_buf_4")):
        load = round(LOAD * DRIVE[ours], 6)
        for name, path in ((ours, CASE), (theirs, kit_lib())):
            area, rise, fall, leak = expected(path, name, SLEW, load)
            want.append(f"| {name} | {area:.2f} | {load:g} | {rise:.3f} / {fall:.3f} "
                        f"| {leak:.1f} |")
    assert lines[2:] == want
    assert "| axle_lsup_4 | " in lines[4] and "| 0.2592 |" in lines[4]


def test_point_off_the_grid_fails():
    with pytest.raises(CheckError):
        kit_compare.figures(kit_compare.read_library(CASE), "axle_lsup_1", "X", "A", 0.174, LOAD)
    with pytest.raises(CheckError):          # the case has no 0.039 pF
        kit_compare.table(CASE, SLEW, 0.039)


def test_missing_cell_or_arc_fails():
    lib = kit_compare.read_library(CASE)
    with pytest.raises(CheckError):
        kit_compare.figures(lib, "nokit_cell", "X", "A", SLEW, LOAD)
    with pytest.raises(CheckError):
        kit_compare.figures(lib, "axle_lsup_1", "X", "B", SLEW, LOAD)


@pytest.mark.parametrize("side", ["axle", "kit"])
@pytest.mark.parametrize("unit", ["1ps", "10ps", "1xs"])
def test_libraries_of_different_time_units_fail(tmp_path, side, unit):
    """Either library's time unit changed (or garbled): the figures would not
    compare, so the table fails."""
    src = CASE if side == "axle" else kit_lib()
    text = src.read_text()
    assert text.count('time_unit : "1ns";') == 1
    copy = tmp_path / src.name
    copy.write_text(text.replace('time_unit : "1ns";', f'time_unit : "{unit}";'))
    args = (copy, SLEW, LOAD) if side == "axle" else (CASE, SLEW, LOAD, copy)
    with pytest.raises(CheckError):
        kit_compare.table(*args)


def test_missing_library_fails(tmp_path):
    with pytest.raises(CheckError):
        kit_compare.table(tmp_path / "none.lib", SLEW, LOAD)
    with pytest.raises(CheckError):
        kit_compare.table(CASE, SLEW, LOAD, tmp_path / "none.lib")
