"""XOR gate: the cell must differ from every kit cell on Activ, GatPoly and
Metal1.  Planted equal cells are built in a tmp dir from the kit's GDS at run
time (moved and mirrored); they are test inputs, never project cells.

Cells under test: the `cell` fixture (every cell, or --cell), each from
build/gds/<cell>.gds.  A missing GDS fails these tests; it is never skipped.
"""

import subprocess
import sys

import pytest

from axle import template
from axle.signoff import kit_stdcell_gds, kit_stdcell_lef, xor
from common import FAULTS, gds, has_view, need

# each cell's GDS against the kit's cells: the cells with the layout view (tests/test_cells.py
# checks that no such cell is left out)
FOR_CELLS = has_view("layout")

DAMAGE = FAULTS / "gds_damage.py"
KIT_CELL = "sg13g2_dfrbp_1"
PLANTED = "xor_planted"


def test_cell_differs_from_every_kit_cell(cell):
    verdict = xor.run_xor(need(gds(cell), "cell GDS"), cell.name)
    assert verdict.ok, verdict.summary()
    assert verdict.counts["_kit_cells_compared"] == verdict.counts["_kit_cells"]
    assert verdict.counts["_kit_cells"] >= verdict.counts["_kit_macros"] > 0


def planted(tmp_path, trans=None, edit=None):
    """A cell drawn from a kit cell under `trans`, with an optional `edit`."""
    import klayout.db as db

    kit = db.Layout()
    kit.read(str(kit_stdcell_gds()))
    out = db.Layout()
    out.dbu = kit.dbu
    src = out.create_cell(KIT_CELL)
    src.copy_tree(kit.cell(KIT_CELL))
    top = out.create_cell(PLANTED)
    top.insert(db.CellInstArray(src.cell_index(), trans or db.Trans()))
    top.flatten(-1, True)
    if edit:
        edit(out, top)
    path = tmp_path / f"{PLANTED}.gds"
    out.write(str(path))
    return path


def _trans(name):
    import klayout.db as db

    return {
        "as drawn": db.Trans(),
        "moved": db.Trans(db.Vector(4800, 7560)),
        "MX moved": db.Trans(0, True, 960, 3780),
        "MY moved": db.Trans(2, True, -480, 0),
        "R180 moved": db.Trans(2, False, 1440, 11340),
    }[name]


@pytest.mark.parametrize("name", ["as drawn", "moved", "MX moved", "MY moved", "R180 moved"])
def test_kit_cell_copy_fails(tmp_path, name):
    verdict = xor.run_xor(planted(tmp_path, _trans(name)), PLANTED)
    assert not verdict.ok
    assert KIT_CELL in verdict.counts, verdict.summary()


def test_kit_cell_copy_with_other_layer_added_fails(tmp_path):
    import klayout.db as db

    def add_metal2(layout, top):
        top.shapes(layout.layer(*template.LAYERS["Metal2"])).insert(db.Box(0, 0, 400, 400))

    verdict = xor.run_xor(planted(tmp_path, edit=add_metal2), PLANTED)
    assert not verdict.ok
    assert KIT_CELL in verdict.counts, verdict.summary()


@pytest.mark.parametrize("layer", list(xor.XOR_LAYERS))
def test_one_layer_differs_passes(tmp_path, layer):
    """Two layers equal the kit cell, one differs by a single shape: not equal."""
    import klayout.db as db

    def drop_one_shape(layout, top):
        shapes = top.shapes(layout.layer(*template.LAYERS[layer]))
        area = db.Region(shapes).merged().area()
        for shape in list(shapes.each()):
            rest = db.Region([s.polygon for s in shapes.each() if s != shape])
            if rest.merged().area() != area:   # this shape is not covered by others
                shapes.erase(shape)
                return
        raise AssertionError(f"no shape on {layer} whose removal changes the layer")

    verdict = xor.run_xor(planted(tmp_path, _trans("MY moved"), drop_one_shape), PLANTED)
    assert verdict.ok, verdict.summary()


@pytest.mark.parametrize("kind", ["truncate", "empty"])
def test_garbled_kit_gds_fails(tmp_path, kind):
    bad = tmp_path / "kit.gds"
    subprocess.run([sys.executable, str(DAMAGE), kind, str(kit_stdcell_gds()), str(bad),
                    "--cell", KIT_CELL], check=True)
    verdict = xor.run_xor(planted(tmp_path, _trans("moved")), PLANTED, kit_gds=bad)
    assert not verdict.ok
    assert any("kit GDS" in r for r in verdict.reasons), verdict.summary()


def test_kit_gds_with_one_cell_fewer_than_lef_fails(tmp_path):
    import klayout.db as db

    kit = db.Layout()
    kit.read(str(kit_stdcell_gds()))
    kit.delete_cell(kit.cell("sg13g2_inv_1").cell_index())
    short = tmp_path / "kit_short.gds"
    kit.write(str(short))
    verdict = xor.run_xor(planted(tmp_path, _trans("moved")), PLANTED, kit_gds=short)
    assert not verdict.ok
    assert any("LEF" in r for r in verdict.reasons), verdict.summary()


def test_missing_kit_lef_fails(tmp_path):
    verdict = xor.run_xor(planted(tmp_path, _trans("moved")), PLANTED,
                          kit_lef=tmp_path / "absent.lef")
    assert not verdict.ok


def test_lef_macro_count_skips_property_definitions():
    macros = xor.lef_macros(kit_stdcell_lef())
    assert "CatenaDesignType" not in macros
    assert KIT_CELL in macros


@pytest.mark.parametrize("kind", ["truncate", "empty"])
def test_garbled_cell_gds_fails(tmp_path, kind):
    good = planted(tmp_path, _trans("moved"))
    bad = tmp_path / "bad.gds"
    subprocess.run([sys.executable, str(DAMAGE), kind, str(good), str(bad), "--cell", PLANTED],
                   check=True)
    verdict = xor.run_xor(bad, PLANTED)
    assert not verdict.ok


def test_cell_without_a_compared_layer_fails(tmp_path):
    """A cell with no GatPoly cannot be compared on all three layers."""
    def drop_layer(layout, top):
        top.shapes(layout.layer(*template.LAYERS["GatPoly"])).clear()

    verdict = xor.run_xor(planted(tmp_path, _trans("moved"), drop_layer), PLANTED)
    assert not verdict.ok
