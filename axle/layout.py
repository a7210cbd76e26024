"""Layout generator entry point: draws one cell of the list into a GDS.

    python -m axle.layout --cell C --out DIR

The cell's family module (axle/<family>.py) draws it from the cell's
description and hand schematic; this writes DIR/C.gds and checks that the
drawn outline is the description's width (layout.sites) by the template's
height.
"""

import argparse
import importlib
import pathlib
import sys

from axle import cells
from axle import template as T


def draw(name, out_dir):
    """Draw cell `name` into out_dir/<name>.gds; returns the path."""
    cell = cells.load(name)
    family = importlib.import_module(f"axle.{cell.family}")
    out_dir = pathlib.Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    cv = family.build(cell)
    box = cv.cell.bbox_per_layer(cv.li["prBoundary"])
    want = (T.dbu(cell.layout["sites"] * T.SITE_WIDTH), T.dbu(T.CELL_HEIGHT))
    if (box.left, box.bottom, box.width(), box.height()) != (0, 0) + want:
        raise ValueError(f"{name}: outline {box} is not {want} from (0, 0)")
    path = out_dir / f"{name}.gds"
    cv.write(path)
    return path


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True, help="output folder for the GDS")
    a = ap.parse_args(argv)
    print(draw(a.cell, a.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
