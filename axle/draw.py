"""klayout.db drawing primitives (micrometre units): one Canvas per cell.

The row builder (axle/rows.py) and the family modules draw with these; every
size comes from axle.rules or axle.template.  Coordinates are snapped to the
5 nm grid of the kit.
"""

import klayout.db as db

from axle import rules as R
from axle import template as T

GRID = 0.005


def snap(v):
    return round(round(v / GRID) * GRID, 4)


class Canvas:
    """One top cell in a fresh layout with the kit's layer numbers."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = T.DBU_UM
        self.cell = self.layout.create_cell(name)
        self.li = {k: self.layout.layer(*v) for k, v in T.LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty box on {layer}: {x0} {y0} {x1} {y1}")
        self.cell.shapes(self.li[layer]).insert(
            db.Box(T.dbu(x0), T.dbu(y0), T.dbu(x1), T.dbu(y1)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.li[layer]).insert(
            db.Text(text, db.Trans(T.dbu(x), T.dbu(y))))

    def cont(self, x, y):
        h = R.CNT / 2
        self.box("Cont", x - h, y - h, x + h, y + h)

    def write(self, path):
        self.layout.write(str(path))
