"""Routed netlists for the block's per-cell verdicts, written here.

`results(folder, counts)`: a flow result folder whose 6_final.v holds the
given number of instances of each master ((master, n) pairs, in that order);
the other results the checks read (GDS, odb, SDC, SPEF) are stand-ins.
`routed_cdl(cells, lanes, ...)`: a write_cdl-like netlist of axle_chain with
`lanes` instances of each cell, connections in the order of the .SUBCKT line
of the cell's hand schematic (not its description); supply pins connect to
the block net of the same name (VDD, VDDL, VSS).  `wrong=(cell, pin, net)`
puts `net` on that pin of the cell's first instance; `count=(cell, n)` writes
n instances of that cell; `wrap=True` breaks each instance line with a '+'
continuation as write_cdl does for long lines.
"""
from pathlib import Path

from axle.char.ngspice import subckt_ports

SUPPLIES = ("VDD", "VDDL", "VSS")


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


def routed_cdl(cells, lanes, wrong=None, count=None, wrap=False):
    out = [".SUBCKT axle_chain clk d_l[0] q[0] rst_n VSS VDD", "+ VDDL",
           "X_10_ _02_ cap\\[2\\] cap_n\\[1\\] VDD VSS sg13g2_xor2_1"]
    i = 0
    for cell in cells:
        ports = subckt_ports(Path(cell.cdl).read_text(), cell.name)
        n = count[1] if count and count[0] == cell.name else lanes
        for k in range(n):
            nets = []
            for p in ports:
                net = p if p in SUPPLIES else f"n_{p.lower()}\\[{i}\\]"
                if wrong and wrong[0] == cell.name and k == 0 and p == wrong[1]:
                    net = wrong[2]
                nets.append(net)
            if wrap:
                out += [f"Xu_ls_{i} " + " ".join(nets[:2]), "+ " + " ".join(nets[2:]) + f" {cell.name}"]
            else:
                out.append(f"Xu_ls_{i} " + " ".join(nets) + f" {cell.name}")
            i += 1
    out += [".ENDS", ""]
    return "\n".join(out)
