"""Routed netlists and OpenSTA logs of the chain's lanes for the block's
verdicts, written here (nets by each pin's role in the cell's description).

`routed_cdl(cells, lanes, ...)`: a write_cdl-like netlist of axle_chain with
`lanes` instances of each cell, connections in the order of the .SUBCKT line
of the cell's hand schematic (not its description).  Supplies on the block
net of their role; the VDDL-domain data input on the block port d_l[i]
(unescaped, as write_cdl writes a port); every other pin on a net that a kit
gate line also uses (escaped brackets, as write_cdl writes an inner net).
Faults, each on the cell's first instance: `wrong=(cell, pin, net)` puts
`net` on that pin; `dangling=(cell, pin)` leaves the pin on a net of its own;
`count=(cell, n)` writes n instances; `wrap=True` breaks each instance line
with a '+' continuation as write_cdl does for long lines.

`untimed_log(names, insts, fanout, endpoints)`: the lines OpenSTA and the
block's script print for cells with no Liberty (black boxes): a black-box
warning per name, AXLE_UNTIMED_INST per instance, AXLE_UNTIMED_FANOUT per
(pin, endpoint) and check_setup's unconstrained endpoints.
"""
from pathlib import Path

from axle.char.ngspice import subckt_ports

ROLE_NET = {"power": "VDD", "low supply": "VDDL", "ground": "VSS"}


def routed_cdl(cells, lanes, wrong=None, dangling=None, count=None, wrap=False):
    out = [".SUBCKT axle_chain clk " + " ".join(f"d_l[{i}]" for i in range(len(cells) * lanes + 2))
           + " q[0] rst_n VSS VDD", "+ VDDL"]
    loads = []
    i = 0
    for cell in cells:
        role = {p.name: p for p in cell.pins}
        low = cell.pins_of("low supply")[0].domain
        ports = subckt_ports(Path(cell.cdl).read_text(), cell.name)
        n = count[1] if count and count[0] == cell.name else lanes
        for k in range(n):
            nets = []
            for name in ports:
                p = role[name]
                if p.role in ROLE_NET:
                    net = ROLE_NET[p.role]
                elif p.role == "data input" and p.domain == low:
                    net = f"d_l[{i}]"
                else:
                    net = f"n_{name.lower()}\\[{i}\\]"
                    if not (dangling and dangling[0] == cell.name and k == 0
                            and dangling[1] == name):
                        loads.append(net)
                    else:
                        net = f"n_{name.lower()}_alone\\[{i}\\]"
                if wrong and wrong[0] == cell.name and k == 0 and name == wrong[1]:
                    net = wrong[2]
                nets.append(net)
            if wrap:
                out += [f"Xu_ls_{i} " + " ".join(nets[:2]), "+ " + " ".join(nets[2:]) + f" {cell.name}"]
            else:
                out.append(f"Xu_ls_{i} " + " ".join(nets) + f" {cell.name}")
            i += 1
    for j, net in enumerate(loads):
        out.append(f"X_{j}_ _o{j}_ {net} VDD VSS sg13g2_buf_1")
    out += [".ENDS", ""]
    return "\n".join(out)


def untimed_log(names, insts, fanout, endpoints):
    out = [f"Warning 198: 6_final.v line 194, module {n} not found. Creating black box for "
           f"{insts[n][0] if insts.get(n) else 'u_x'}." for n in names]
    if endpoints:
        out.append(f"Warning: There are {len(endpoints)} unconstrained endpoints.")
        out += [f"  {e}" for e in endpoints]
    for n in names:
        out += [f"AXLE_UNTIMED_INST {i} {n}" for i in insts.get(n, [])]
    out += [f"AXLE_UNTIMED_FANOUT {p} {e}" for p, e in fanout]
    return out
