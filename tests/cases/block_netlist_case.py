"""Routed netlists for the block's per-cell verdicts, written here.

`results(folder, counts)`: a flow result folder whose 6_final.v holds the
given number of instances of each master ((master, n) pairs, in that order);
the other results the checks read (GDS, odb, SDC, SPEF) are stand-ins.
(The routed write_cdl-like netlists are tests/cases/block_lane_case.py's.)
"""
from pathlib import Path


def results(folder, counts):
    folder = Path(folder)
    for f in ("6_final.gds", "6_final.odb", "6_final.sdc", "6_final.spef"):
        (folder / f).write_text("x")
    lines, i = [], 0
    for master, n in counts:
        for _ in range(n):
            lines.append(f" {master} u_ls_{i} (.A(d_l[{i}]),\n    .X(d_h[{i}]));\n")
            lines.append(f" sg13g2_dfrbp_1 u_cap_{i} (.CLK(clk), .D(d_h[{i}]));\n")
            i += 1
    (folder / "6_final.v").write_text("module axle_chain (clk);\n input clk;\n"
                                      + "".join(lines) + "endmodule\n")
    return folder
