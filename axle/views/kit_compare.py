"""Each Axle cell beside the kit cell it stands in for, read from the two Liberty files.

    python -m axle.views.kit_compare --lib lib/axle_typ_1p20V_25C.lib [--slew 0.174] [--load 0.039]

A level-up shifter stands where a kit buffer of the same drive would stand
(the kit has no level shifter): axle_lsup_N beside sg13g2_buf_N.  Printed per
cell: area, delay rise/fall (cell_rise/cell_fall of the arc from the input
to the output: the description's for an Axle cell, A to X for the kit
buffer) at one table point that both libraries hold, and leakage
(cell_leakage_power).  The load is --load times the drive, as the kit's
tables scale their load index with the drive (sg13g2_buf_4's is four times
sg13g2_buf_1's).  The kit's figures are its own typical Liberty's (1.2 V,
25 C); Axle's are at the library's VDDL.  A point or cell missing from
either file, or libraries of different time or capacitance units, is an
error.
"""

import argparse
import sys

from axle import cells, kit
from axle.char.check import CheckError, arc_table, cap_unit_f, lib_cell, read_library, time_unit_s

KIT_LIB = "sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_BUFFER = ("A", "X")           # the kit buffer's input and output


def figures(lib, name, output, related, slew, load):
    """(area, rise, fall, leakage) of one cell's arc related -> output at the
    table point (slew, load), in the library's units."""
    c = lib_cell(lib, name)
    out = []
    for table in ("cell_rise", "cell_fall"):
        idx1, idx2, rows = arc_table(lib, name, table, output, related)
        if slew not in idx1 or load not in idx2:
            raise CheckError(f"{name} {table}: no point at slew {slew}, load {load}")
        out.append(rows[idx1.index(slew)][idx2.index(load)])
    return float(c["area"]), out[0], out[1], float(c["cell_leakage_power"])


def _same_units(ours, theirs):
    if time_unit_s(ours) != time_unit_s(theirs):
        raise CheckError("the two libraries' time units differ")
    if cap_unit_f(ours) != cap_unit_f(theirs):
        raise CheckError("the two libraries' capacitance units differ")


def table(axle_lib, slew, load, kit_lib=None):
    """The comparison as a Markdown table; kit_lib: the kit's typical Liberty by default."""
    ours = read_library(axle_lib)
    theirs = read_library(kit_lib or kit.stdcell() / "lib" / KIT_LIB)
    _same_units(ours, theirs)
    lines = ["| cell | area um2 | load pF | delay rise / fall ns | leakage pW |",
             "|---|---|---|---|---|"]
    for cell in cells.with_view("liberty"):
        if cell.kind != "level shifter":
            continue
        if len(cell.inputs) != 1 or len(cell.outputs) != 1:
            raise CheckError(f"{cell.name}: not one input and one output, as a buffer has")
        pairs = [(cell.name, cell.outputs[0].name, cell.inputs[0].name, ours),
                 (f"sg13g2_buf_{cell.drive}", KIT_BUFFER[1], KIT_BUFFER[0], theirs)]
        at = round(load * cell.drive, 6)
        for name, output, related, lib in pairs:
            area, rise, fall, leak = figures(lib, name, output, related, slew, at)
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
