"""Behavioural Verilog of the library's cells, delays read from Liberty.

    python -m axle.views.verilog --lib L --out V [--point 1,1]

One module per cell of the library whose description (axle/cells.py) has the
"verilog" view, in the library's order; after them, each cell with the verilog
view and no Liberty view yet (a flip-flop before its characterisation) as its
hand-written model, cells/<cell>/<cell>.v.  Ports, their directions and each
output's function come from the description (the function read with
liberty-parser and written as a Verilog expression); each specify path's
rise and fall delays are the Liberty cell_rise and cell_fall of that arc at
one stated table point (default: slew index 1, load index 1).  Power pins
appear under `ifdef USE_POWER_PINS; with them, every output is unknown unless
each power pin is 1 and each ground pin is 0.
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import sympy

from axle import cells as cell_list
from axle.char.check import CheckError, arc_table, read_library, time_unit_s
from axle.views.liberty import RecordError, parse_function

DEFAULT_POINT = (1, 1)
TIMESCALE = "`timescale 1ns/1ps"


def liberty_delays(lib, cell, pin, related_pin, point=DEFAULT_POINT):
    """(rise, fall, slew, load) of one arc of the read library (axle.char.check.read_library)
    in its units at the table point."""
    if time_unit_s(lib) != 1e-9:
        raise CheckError("Verilog delays are written in ns; library time_unit is not 1ns")
    i, j = point
    out = []
    for arc in ("cell_rise", "cell_fall"):
        idx1, idx2, rows = arc_table(lib, cell, arc, pin, related_pin)
        if not (0 <= i < len(idx1) and 0 <= j < len(idx2)):
            raise CheckError(f"point {point} outside the {len(idx1)}x{len(idx2)} table")
        out.append((rows[i][j], idx1[i], idx2[j]))
    (rise, s1, c1), (fall, s2, c2) = out
    if (s1, c1) != (s2, c2):
        raise CheckError("cell_rise and cell_fall indices differ")
    return rise, fall, s1, c1


def verilog_expr(expr) -> str:
    """A sympy Boolean expression as a Verilog expression."""
    if expr is sympy.true:
        return "1'b1"
    if expr is sympy.false:
        return "1'b0"
    if isinstance(expr, sympy.Symbol):
        return expr.name
    if isinstance(expr, sympy.Not):
        return "~" + verilog_expr(expr.args[0])
    ops = {sympy.And: " & ", sympy.Or: " | ", sympy.Xor: " ^ "}
    for kind, op in ops.items():
        if isinstance(expr, kind):
            # sympy keeps arguments in its own order; sort them for a stable text
            return "(" + op.join(sorted(verilog_expr(a) for a in expr.args)) + ")"
    raise CheckError(f"function term {expr} has no Verilog form here")


def function_inputs(cell, out):
    """(Verilog expression, inputs it reads in description order) of one output."""
    try:
        expr = parse_function(cell.function[out])
    except RecordError as exc:
        raise CheckError(f"{cell.name}: {exc}") from None
    used = {s.name for s in expr.free_symbols}
    inputs = [p.name for p in cell.inputs]
    unknown = sorted(used - set(inputs))
    if unknown:
        raise CheckError(f"{cell.name}: function of {out} reads {unknown}, not inputs")
    return verilog_expr(expr), [n for n in inputs if n in used]


def module_text(cell, exprs, delays, point, lib_name) -> str:
    """exprs: {output: Verilog expression}; delays: {(output, input): (rise, fall, slew, load)}."""
    supply = cell.supplies
    if not supply:
        raise CheckError(f"{cell.name}: no supply pins")
    data = [p for p in cell.pins if p not in supply]
    powered = " && ".join(f"({p.name} === 1'b{0 if p.role == 'ground' else 1})" for p in supply)
    ins, outs = cell.inputs, cell.outputs
    summary = ", ".join(f"{o.name} = {cell.function[o.name]}" for o in outs)
    domains = ", ".join(f"{p.name} in the {p.domain} domain" for p in [*cell.inputs, *cell.outputs])
    slew, load = next(iter(delays.values()))[2:]
    lines = [
        f"// {cell.name}: {cell.kind}, {summary} ({domains}).",
        f"// Behavioural model; delays are the Liberty cell_rise / cell_fall of",
        f"// {lib_name} at input transition {slew:g} ns, load {load:g} pF",
        f"// (table index {point[0]},{point[1]}).",
        TIMESCALE,
        "`celldefine",
        f"module {cell.name} (",
        "`ifdef USE_POWER_PINS",
        "\t" + ", ".join(p.name for p in supply) + ",",
        "`endif",
        "\t" + ", ".join(p.name for p in data) + ");",
        "",
    ]
    lines += [f"\toutput {p.name};" for p in outs] + [f"\tinput {p.name};" for p in ins]
    lines += ["`ifdef USE_POWER_PINS",
              "\tinput " + ", ".join(p.name for p in supply) + ";",
              f"\twire powered = {powered};"]
    lines += [f"\tassign {o} = powered ? {e} : 1'bx;" for o, e in exprs.items()]
    lines += ["`else"] + [f"\tassign {o} = {e};" for o, e in exprs.items()] + ["`endif", ""]
    lines.append("\tspecify")
    for (out, inp), (rise, fall, _, _) in delays.items():
        lines.append(f"\t\t({inp} => {out}) = ({rise!r}, {fall!r});")
    lines += ["\tendspecify", "", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def hand_model(cell) -> str:
    """The model of a cell with no Liberty yet: cells/<cell>/<cell>.v, whose own
    header says where its specify values come from."""
    path = cell.folder / f"{cell.name}.v"
    if not path.is_file():
        raise CheckError(f"{cell.name}: no Liberty view and no model {path}")
    text = path.read_text()
    if f"module {cell.name}" not in text:
        raise CheckError(f"{path}: no module {cell.name}")
    return text


def write(lib_path, out_path, point=DEFAULT_POINT, descriptions=None):
    """Modules of every library cell with the verilog view; returns the text."""
    lib = read_library(lib_path)
    names = [str(g.args[0]) for g in lib.get_groups("cell") if g.args]
    if not names:
        raise CheckError(f"{lib_path}: no cells")
    descriptions = dict(descriptions or {})
    parts = []
    for name in names:
        if name not in descriptions:
            try:
                descriptions[name] = cell_list.load(name)
            except cell_list.CellError as exc:
                raise CheckError(str(exc)) from None
        cell = descriptions[name]
        if "verilog" not in cell.views:
            continue
        exprs, delays = {}, {}
        for o in cell.outputs:
            exprs[o.name], used = function_inputs(cell, o.name)
            for inp in used:
                delays[(o.name, inp)] = liberty_delays(lib, name, o.name, inp, point)
        if not delays:
            raise CheckError(f"{name}: no timing arc")
        parts.append(module_text(cell, exprs, delays, point, Path(lib_path).name))
    if not parts:
        raise CheckError(f"{lib_path}: no cell of the library has the verilog view")
    parts += [hand_model(c) for c in cell_list.with_view("verilog")
              if "liberty" not in c.views and c.name not in names]
    text = "\n".join(parts)
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text(text)
    return text


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m axle.views.verilog")
    p.add_argument("--lib", required=True, type=Path)
    p.add_argument("--out", required=True, type=Path)
    p.add_argument("--point", default="1,1", help="slew index,load index")
    a = p.parse_args(argv)
    try:
        point = tuple(int(x) for x in a.point.split(","))
        if len(point) != 2:
            raise ValueError
    except ValueError:
        print(f"verilog: --point {a.point!r} is not two indices", file=sys.stderr)
        return 1
    try:
        text = write(a.lib, a.out, point)
    except CheckError as exc:
        print(f"verilog: {exc}", file=sys.stderr)
        return 1
    print(f"{a.out}: {text.count('endmodule')} modules")
    return 0


if __name__ == "__main__":
    sys.exit(main())
