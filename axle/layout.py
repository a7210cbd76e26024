"""Layout generator entry point: draws one cell of the list into a GDS.

    python -m axle.layout --cell C --out DIR [--lclayout-python P]

The cell's family module (axle/<family>.py) draws it from the cell's
description and hand schematic; this writes DIR/C.gds and checks that the
drawn outline is the description's width (layout.sites) by the template's
height.
"""

import argparse
import importlib
import os
import pathlib
import sys

from axle import cells
from axle import template as T

ROOT = pathlib.Path(__file__).resolve().parents[1]


def lclayout_python():
    """lclayout's own venv (klayout 0.29.12 pinned there)."""
    return os.environ.get("AXLE_LCLAYOUT_PYTHON") or str(ROOT / "build/venv/lclayout/bin/python")


def draw(name, out_dir, lcl_python=None):
    """Draw cell `name` into out_dir/<name>.gds; returns the path."""
    cell = cells.load(name)
    family = importlib.import_module(f"axle.{cell.family}")
    out_dir = pathlib.Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    cv = family.build(cell, os.path.abspath(lcl_python or lclayout_python()), str(out_dir))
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
    ap.add_argument("--lclayout-python", default=None,
                    help="lclayout venv's python (default: $AXLE_LCLAYOUT_PYTHON or build/venv)")
    a = ap.parse_args(argv)
    print(draw(a.cell, a.out, a.lclayout_python))
    return 0


if __name__ == "__main__":
    sys.exit(main())
