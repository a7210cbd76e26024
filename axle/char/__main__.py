"""Characterise one cell of the list and write its record as JSON.

    python -m axle.char --cell C --netlist build/pex/C.spice --corner tt --vddl 0.6 \\
        --out build/char/C_tt.json [--workdir D] [--slews 0.0186,...] [--loads 0.001,...]

The cell's description (axle/cells.py) names its family; the family's module
axle.char.<family> characterises it (its `characterise(cell, netlist, cond,
workdir, slews_ns, loads_pf, max_runs)`).  The record's format is given in
axle/views/liberty.py, which assembles a library from such records and
checks each against its cell's description.  Decks and logs go to --workdir
(default: beside --out).  The record is written only when every run gave its
figures.
"""

from __future__ import annotations

import argparse
import importlib
import sys
from pathlib import Path

from axle import cells
from axle.char import ngspice as ng
from axle.views import liberty


def _floats(text):
    try:
        return tuple(float(x) for x in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r}: not comma-separated numbers") from None


def family_module(cell):
    """axle.char.<family>, the characteriser of the cell's family."""
    try:
        return importlib.import_module(f"axle.char.{cell.family}")
    except ModuleNotFoundError as exc:
        raise cells.CellError(f"{cell.name}: no characteriser for family {cell.family} "
                              f"({exc})") from None


def characterise(cell_name, netlist, corner, vddl, workdir, slews=None, loads=None,
                 max_runs=None):
    cell = cells.load(cell_name)
    mod = family_module(cell)
    cond = liberty.Conditions(ng.CORNERS[corner], vddl)
    return mod.characterise(cell, Path(netlist), cond, Path(workdir),
                            slews_ns=slews or liberty.KIT_SLEWS_NS,
                            loads_pf=loads or drive_loads(cell), max_runs=max_runs)


def drive_loads(cell):
    """The kit's drive-1 load index times the cell's drive (the kit's convention)."""
    return tuple(round(c * cell.drive, 6) for c in liberty.KIT_LOADS_PF)


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m axle.char", description=__doc__.split("\n")[0])
    p.add_argument("--cell", required=True)
    p.add_argument("--netlist", required=True, type=Path)
    p.add_argument("--corner", default="tt", choices=sorted(ng.CORNERS))
    p.add_argument("--vddl", type=float, required=True)
    p.add_argument("--out", required=True, type=Path)
    p.add_argument("--workdir", type=Path, help="decks and logs (default: beside --out)")
    p.add_argument("--slews", type=_floats, help="ns, comma-separated (default: the kit's 7)")
    p.add_argument("--loads", type=_floats, help="pF, comma-separated (default: the kit's 7 times the drive)")
    p.add_argument("--max-runs", type=int)
    a = p.parse_args(argv)
    workdir = a.workdir or a.out.parent / f"{a.out.stem}_runs"
    try:
        char = characterise(a.cell, a.netlist, a.corner, a.vddl, workdir, a.slews, a.loads,
                            a.max_runs)
        text = char.to_json()
    except (ng.NgspiceError, ValueError, OSError) as exc:      # CellError is a ValueError
        print(f"char: {a.cell}: {exc}", file=sys.stderr)
        return 1
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(text)
    print(f"{a.out}: {a.cell} ({char.family}) {len(char.slews_ns)}x{len(char.loads_pf)} tables, "
          f"{char.runs} ngspice runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
