"""Stand-in layout of axle_lsup_1 for the LEF writer's own tests.

Draws the features the LEF view reads (rails, labelled Metal1 pins A and X,
a gate on A, a diffusion on X, the Metal2 VDDL track, internal Metal1/Metal2)
from the template's values.  It is not a circuit and is never signed off.
"""
import klayout.db as kdb

from axle import template as T

SITES = 27
GATE_AREA_UM2 = 0.13 * 0.7      # GatPoly 0.13 wide over 0.7 of Activ on net A
DIFF_AREA_UM2 = 0.8 * 0.8       # contacted Activ on net X


def write(path, sites=SITES, width_extra_um=0.0):
    w = sites * T.SITE_WIDTH + width_extra_um
    ly = kdb.Layout()
    ly.dbu = T.DBU_UM
    top = ly.create_cell("axle_lsup_1")
    L = {n: ly.layer(*ld) for n, ld in T.LAYERS.items()}

    def box(layer, x0, y0, x1, y1):
        top.shapes(L[layer]).insert(kdb.DBox(x0, y0, x1, y1))

    def text(layer, s, x, y):
        top.shapes(L[layer]).insert(kdb.DText(s, x, y))

    box("prBoundary", 0, 0, w, T.CELL_HEIGHT)
    hw = T.RAIL_WIDTH / 2
    for net, y in T.RAILS:
        box("Metal1", 0, y - hw, w, y + hw)
    text("Metal1.text", "VDD", 0.5, T.KIT_ROW_HEIGHT)   # VSS rails found by position only
    box("Metal1", 3.0, 2.6, 3.3, T.KIT_ROW_HEIGHT)      # strap joined to the VDD rail
    box("Activ", 0.8, 0.9, 1.8, 1.6)
    box("GatPoly", 1.2, 0.7, 1.33, 2.5)
    box("GatPoly", 1.1, 2.1, 1.43, 2.45)
    box("Cont", 1.18, 2.19, 1.34, 2.35)
    box("Metal1", 1.0, 2.0, 1.5, 2.9)
    text("Metal1.text", "A", 1.25, 2.5)
    box("Activ", 10.8, 4.4, 11.6, 5.2)
    box("Cont", 11.1, 4.7, 11.26, 4.86)
    box("Metal1", 10.9, 4.5, 11.4, 5.6)
    box("Metal1", 10.9, 5.3, 12.0, 5.6)
    text("Metal1.text", "X", 11.1, 5.0)
    box("Metal1", 5.0, 2.0, 5.3, 3.0)
    box("Metal1", 7.0, 2.0, 7.3, 3.0)
    box("Via1", 5.05, 2.5, 5.24, 2.69)
    box("Via1", 7.05, 2.5, 7.24, 2.69)
    box("Metal2", 4.95, 2.45, 7.35, 2.75)
    tw = T.VDDL_TRACK_WIDTH / 2
    box("Metal2", 0, T.VDDL_TRACK_Y - tw, w, T.VDDL_TRACK_Y + tw)
    text("Metal2.text", "VDDL", 6.0, T.VDDL_TRACK_Y)
    ly.write(str(path))
    return path
