"""The template's geometry against the kit and against the generated cell.

The rail width is re-measured from the kit's LEF and GDS (every CORE macro,
not one cell); each cell's height, width (its description's sites), rails,
NWell spacing and VDDL track are measured on the GDS that `make gds` wrote.
"""

import re

import klayout.db as db

from axle import kit
from axle import template as T

from common import gds, has_view, need

# measured on each cell's GDS: the cells with the layout view (tests/test_cells.py
# checks that no such cell is left out)
FOR_CELLS = has_view("layout")

KIT = kit.stdcell()


def kit_lef_rail_widths(text):
    """Widths of the full-width rail RECTs of VDD/VSS pins, per macro."""
    widths = set()
    for m in re.finditer(r"MACRO (\S+)(.*?)END \1", text, re.S):
        body = m.group(2)
        size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", body)
        if not size:
            continue
        w = float(size.group(1))
        for pin in re.finditer(r"PIN (VDD|VSS)\b(.*?)END \1", body, re.S):
            for r in re.finditer(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", pin.group(2)):
                x0, y0, x1, y1 = map(float, r.groups())
                if abs(x0) < 1e-9 and abs(x1 - w) < 1e-9:
                    widths.add(round(y1 - y0, 4))
    return widths


def test_rail_width_from_kit_lef():
    text = (KIT / "lef/sg13g2_stdcell.lef").read_text()
    widths = kit_lef_rail_widths(text)
    assert widths, "no rail found in the kit LEF"
    assert widths == {T.RAIL_WIDTH}, widths


def test_rail_width_parser_sees_a_wrong_width():
    text = (KIT / "lef/sg13g2_stdcell.lef").read_text()
    bad = text.replace("RECT 0 3.56 1.44 4 ;", "RECT 0 3.57 1.44 4 ;", 1)
    assert bad != text
    assert kit_lef_rail_widths(bad) != {T.RAIL_WIDTH}


def test_rail_width_from_kit_gds():
    """Rail pin shapes (Metal1 pin purpose) that span a kit cell's full width."""
    ly = db.Layout()
    ly.read(str(KIT / "gds/sg13g2_stdcell.gds"))
    pin = ly.layer(*T.LAYERS["Metal1.pin"])
    bnd = ly.layer(*T.LAYERS["prBoundary"])
    seen = {}
    for c in ly.each_cell():
        b = db.Region(c.begin_shapes_rec(bnd)).bbox()
        if b.empty() or b.height() != T.dbu(T.KIT_ROW_HEIGHT):
            continue
        for s in c.shapes(pin).each():
            bb = s.bbox()
            if bb.left <= b.left and bb.right >= b.right:
                seen.setdefault(round(bb.height() * ly.dbu, 4), c.name)
    assert seen, "no kit cell rail measured"
    assert set(seen) == {T.RAIL_WIDTH}, seen


def cell_layout(cell):
    ly = db.Layout()
    ly.read(str(need(gds(cell), "cell GDS")))
    return ly, ly.cell(cell.name)


def test_cell_size_and_rails(cell):
    ly, c = cell_layout(cell)
    bnd = db.Region(c.begin_shapes_rec(ly.layer(*T.LAYERS["prBoundary"]))).bbox()
    assert bnd.height() == T.dbu(T.CELL_HEIGHT)
    assert bnd.width() == T.dbu(cell.layout["sites"] * T.SITE_WIDTH)
    m1 = db.Region(c.begin_shapes_rec(ly.layer(*T.LAYERS["Metal1"]))).merged()
    for net, yc in T.RAILS:
        rail = db.Box(0, T.dbu(yc - T.RAIL_WIDTH / 2), bnd.width(), T.dbu(yc + T.RAIL_WIDTH / 2))
        assert (db.Region(rail) - m1).is_empty(), f"{net} rail at {yc} not fully drawn"
        # the rail is exactly RAIL_WIDTH: nothing of Metal1 spills past it along the full width
        wider = db.Region(db.Box(0, rail.top, bnd.width(), rail.top + 1)) & m1
        assert wider.area() < bnd.width(), f"{net} rail wider than the template"


def test_vddl_island_spacing_and_track(cell):
    ly, c = cell_layout(cell)
    nw = db.Region(c.begin_shapes_rec(ly.layer(*T.LAYERS["NWell"]))).merged()
    parts = list(nw.each())
    assert len(parts) == 2, f"expected the VDDH NWell and the VDDL island, got {len(parts)}"
    a, b = (db.Region(p) for p in parts)
    # NW.b1: PWell between NWells on different nets
    assert a.separation_check(b, T.dbu(T.NW_B1)).is_empty()
    island = island_and_main(parts)[0].bbox()
    assert island.left >= T.dbu(T.VDDL_ISLAND_MIN_EDGE)
    assert island.right <= w_of(c, ly) - T.dbu(T.VDDL_ISLAND_MIN_EDGE)
    m2 = db.Region(c.begin_shapes_rec(ly.layer(*T.LAYERS["Metal2"]))).merged()
    w = db.Region(c.begin_shapes_rec(ly.layer(*T.LAYERS["prBoundary"]))).bbox().width()
    track = db.Box(0, T.dbu(T.VDDL_TRACK_Y - T.VDDL_TRACK_WIDTH / 2),
                   w, T.dbu(T.VDDL_TRACK_Y + T.VDDL_TRACK_WIDTH / 2))
    assert (db.Region(track) - m2).is_empty(), "VDDL Metal2 track not drawn across the cell"


def island_and_main(parts):
    """The VDDL island (the NWell wholly in the top half) and the VDD NWell."""
    top = [p for p in parts if p.bbox().bottom >= T.dbu(T.KIT_ROW_HEIGHT)]
    assert len(top) == 1, f"expected one NWell wholly in the top half, got {len(top)}"
    return top[0], next(p for p in parts if p is not top[0])


def w_of(c, ly):
    return db.Region(c.begin_shapes_rec(ly.layer(*T.LAYERS["prBoundary"]))).bbox().width()


def test_island_check_fails_when_too_close(cell):
    """The NW.b1 check above must see the island moved 5 nm towards the VDD
    NWell below it (the floorplan puts it exactly NW.b1 above)."""
    ly, c = cell_layout(cell)
    nw = db.Region(c.begin_shapes_rec(ly.layer(*T.LAYERS["NWell"]))).merged()
    island, main = (db.Region(p) for p in island_and_main(list(nw.each())))
    assert island.separation_check(main, T.dbu(T.NW_B1)).is_empty()
    assert not island.moved(0, -T.dbu(0.005)).separation_check(main, T.dbu(T.NW_B1)).is_empty()
