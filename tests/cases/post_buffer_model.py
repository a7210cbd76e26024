"""Test input for the post-layout gate's own tests: a stand-in Verilog model
(the gate itself compares against the project's model, lib/axle.v, never
this one).

module_text(name, output, input, invert=False): a module named `name` whose
output follows (or, invert=True, inverts) its one input with a fixed 0.1 ns
delay.  for_cell(cell): the module of a cell of the list, named and pinned
from its description; its output function must be one input pin (X = A for
the level shifters), else ValueError.  write(path, modules): one file holding
every module given, as the library's model holds one module per cell.
"""

from pathlib import Path


def module_text(name, output, input, invert=False):
    gate = "not" if invert else "buf"
    return "\n".join([
        "module %s (%s, %s);" % (name, output, input),
        "  output %s;" % output,
        "  input %s;" % input,
        "  %s (%s, %s);" % (gate, output, input),
        "  specify",
        "    (%s => %s) = (0.1, 0.1);" % (input, output),
        "  endspecify",
        "endmodule",
        ""])


def for_cell(cell, name=None, invert=False):
    if len(cell.outputs) != 1 or len(cell.inputs) != 1:
        raise ValueError("%s: not one input and one output" % cell.name)
    out, inp = cell.outputs[0].name, cell.inputs[0].name
    if str(cell.function[out]).strip() != inp:
        raise ValueError("%s: function %s=%s is not the input itself"
                         % (cell.name, out, cell.function[out]))
    return module_text(name or cell.name, out, inp, invert)


def write(path, modules):
    path = Path(path)
    path.write_text("// Stand-in model for the post-layout gate's tests.\n`timescale 1ns/1ps\n"
                    + "\n".join(modules))
    return path
