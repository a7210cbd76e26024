"""Behavioural Verilog of the level-up shifters, delays read from Liberty.

    python -m axle.views.verilog --lib L --out V [--cell axle_lsup_1]

The specify block's (A => X) rise and fall delays are the Liberty cell_rise
and cell_fall values at one stated table point (default: slew index 1, load
index 1).  Power pins appear under `ifdef USE_POWER_PINS; with them, X is
unknown unless VDD and VDDL are 1 and VSS is 0.
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from axle.char.check import CheckError, arc_table, read_library, time_unit_s

DEFAULT_POINT = (1, 1)
TIMESCALE = "`timescale 1ns/1ps"


def liberty_delays(lib_path, cell, point=DEFAULT_POINT):
    """(rise, fall, slew, load) in the library's units at the table point."""
    lib = read_library(lib_path)
    if time_unit_s(lib) != 1e-9:
        raise CheckError("Verilog delays are written in ns; library time_unit is not 1ns")
    i, j = point
    out = []
    for arc in ("cell_rise", "cell_fall"):
        idx1, idx2, rows = arc_table(lib, cell, arc)
        if not (0 <= i < len(idx1) and 0 <= j < len(idx2)):
            raise CheckError(f"point {point} outside the {len(idx1)}x{len(idx2)} table")
        out.append((rows[i][j], idx1[i], idx2[j]))
    (rise, s1, c1), (fall, s2, c2) = out
    if (s1, c1) != (s2, c2):
        raise CheckError("cell_rise and cell_fall indices differ")
    return rise, fall, s1, c1


def module_text(cell, rise, fall, slew, load, point, lib_name) -> str:
    return f"""// {cell}: level-up shifter, X = A (A in the VDDL domain, X in VDD).
// Behavioural model; delays are the Liberty cell_rise / cell_fall of
// {lib_name} at input transition {slew:g} ns, load {load:g} pF
// (table index {point[0]},{point[1]}).
{TIMESCALE}
`celldefine
module {cell} (
`ifdef USE_POWER_PINS
	VDD, VDDL, VSS,
`endif
	X, A);

	output X;
	input A;
`ifdef USE_POWER_PINS
	input VDD, VDDL, VSS;
	wire powered = (VDD === 1'b1) && (VDDL === 1'b1) && (VSS === 1'b0);
	assign X = powered ? A : 1'bx;
`else
	buf (X, A);
`endif

	specify
		(A => X) = ({rise!r}, {fall!r});
	endspecify

endmodule
`endcelldefine
"""


def write(lib_path, out_path, cell="axle_lsup_1", point=DEFAULT_POINT):
    rise, fall, slew, load = liberty_delays(lib_path, cell, point)
    text = module_text(cell, rise, fall, slew, load, point, Path(lib_path).name)
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text(text)
    return text


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m axle.views.verilog")
    p.add_argument("--lib", required=True, type=Path)
    p.add_argument("--out", required=True, type=Path)
    p.add_argument("--cell", default="axle_lsup_1")
    p.add_argument("--point", default="1,1", help="slew index,load index")
    a = p.parse_args(argv)
    point = tuple(int(x) for x in a.point.split(","))
    try:
        write(a.lib, a.out, a.cell, point)
    except CheckError as exc:
        print(f"verilog: {exc}", file=sys.stderr)
        return 1
    print(f"{a.out}: {a.cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
