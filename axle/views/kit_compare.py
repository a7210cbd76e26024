"""Each Axle cell beside the kit cell it stands in for, read from the two Liberty files.

    python -m axle.views.kit_compare --lib lib/axle_typ_1p20V_25C.lib [--slew 0.174] [--load 0.039]

A level-up shifter stands where a kit buffer of the same drive would stand
(the kit has no level shifter): axle_lsup_N beside sg13g2_buf_N.  Printed per
cell: area, delay rise/fall (cell_rise/cell_fall of the output's arc) at one
table point that both libraries hold, and leakage (cell_leakage_power).  The
load is --load times the drive, as the kit's tables scale their load index
with the drive (sg13g2_buf_4's is four times sg13g2_buf_1's).  The
kit's figures are its own typical Liberty's (1.2 V, 25 C); Axle's are at the
library's VDDL.  A point or cell missing from either file is an error.
"""

import argparse
import sys

from axle import cells, kit
from axle.char.check import CheckError, numbers, read_library

KIT_LIB = "sg13g2_stdcell_typ_1p20V_25C.lib"


def _cell(lib, name):
    found = [g for g in lib.get_groups("cell") if g.args and str(g.args[0]).strip('"') == name]
    if len(found) != 1:
        raise CheckError(f"cell {name}: {len(found)} in the library")
    return found[0]


def figures(lib, name, output, slew, load):
    """(area, rise, fall, leakage) of one cell at the table point (slew, load)."""
    c = _cell(lib, name)
    pin = [p for p in c.get_groups("pin") if str(p.args[0]).strip('"') == output]
    if len(pin) != 1 or not pin[0].get_groups("timing"):
        raise CheckError(f"{name}/{output}: no timing arc")
    timing = pin[0].get_groups("timing")[0]
    out = []
    for table in ("cell_rise", "cell_fall"):
        t = timing.get_groups(table)[0]
        idx1, idx2 = numbers(t["index_1"]), numbers(t["index_2"])
        if slew not in idx1 or load not in idx2:
            raise CheckError(f"{name} {table}: no point at slew {slew}, load {load}")
        rows = [numbers(r) for r in t.get("values")]
        out.append(rows[idx1.index(slew)][idx2.index(load)])
    return float(c["area"]), out[0], out[1], float(c["cell_leakage_power"])


def table(axle_lib, slew, load):
    ours = read_library(axle_lib)
    theirs = read_library(kit.stdcell() / "lib" / KIT_LIB)
    lines = ["| cell | area um2 | load pF | delay rise / fall ns | leakage pW |",
             "|---|---|---|---|---|"]
    for cell in cells.with_view("liberty"):
        if cell.kind != "level shifter":
            continue
        pairs = [(cell.name, cell.outputs[0].name, ours),
                 (f"sg13g2_buf_{cell.drive}", "X", theirs)]
        at = round(load * cell.drive, 6)
        for name, output, lib in pairs:
            area, rise, fall, leak = figures(lib, name, output, slew, at)
            lines.append(f"| {name} | {area:.2f} | {at:g} | {rise:.3f} / {fall:.3f} | {leak:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lib", required=True)
    ap.add_argument("--slew", type=float, default=0.174, help="input transition, ns")
    ap.add_argument("--load", type=float, default=0.039, help="output load of drive 1, pF")
    a = ap.parse_args(argv)
    try:
        print(f"input transition {a.slew} ns, load {a.load} pF per unit of drive")
        print(table(a.lib, a.slew, a.load))
    except CheckError as exc:
        print(f"kit_compare: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
