"""Verilog models: one module per library cell with the verilog view, ports and
function from the description, specify delays equal to the Liberty values;
each model simulates.

Per cell (the `cell` fixture): that cell's module written from the two-cell
case tests/cases/liberty_two_cells_3x3_typ.lib (see test_liberty.py for the
commands that wrote it).
"""

import common
import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import pytest
import sympy
from liberty.parser import parse_liberty

from axle import cells
from axle.char.check import CheckError
from axle.views import liberty, verilog

# each cell's module as written from the Liberty: the cells with the liberty
# view (a cell with no Liberty yet gets its hand model, checked with the
# committed views in tests/test_release_verilog.py)
FOR_CELLS = common.has_view("liberty")

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "liberty_two_cells_3x3_typ.lib"
ONE = ROOT / "tests" / "cases" / "liberty_lsup_1_3x3_typ.lib"
TWO_CELLS = ("axle_lsup_1", "axle_lsup_4")

damage = common.load(ROOT / "tests" / "faults" / "liberty_damage.py")


@pytest.fixture(scope="module")
def in_case(cell):
    assert cell.name in TWO_CELLS, f"{cell.name} is not in {CASE.name}; write the case for it"
    return cell


def module_of(v_text, name):
    """The text of one module (from its comment to `endcelldefine)."""
    found = re.findall(rf"(// {name}:.*?`endcelldefine\n)", v_text, re.S)
    assert len(found) == 1, f"one module {name} expected"
    return found[0]


def specify_delays(v_text, cell):
    inp, out = cell.inputs[0].name, cell.outputs[0].name
    found = re.findall(rf"\({inp} => {out}\) = \(([^,]+), ([^)]+)\);", module_of(v_text, cell.name))
    assert len(found) == 1, f"one ({inp} => {out}) path expected"
    return float(found[0][0]), float(found[0][1])


def liberty_point(lib_path, cell, point):
    """cell_rise and cell_fall at the point, read here with liberty-parser."""
    lib = parse_liberty(Path(lib_path).read_text())
    t = lib.get_group("cell", cell.name).get_group("pin", cell.outputs[0].name).get_groups("timing")[0]
    return tuple(float(t.get_group(n).get_array("values")[point]) for n in ("cell_rise", "cell_fall"))


def delays_match(v_path, lib_path, cell, point=verilog.DEFAULT_POINT):
    return specify_delays(Path(v_path).read_text(), cell) == liberty_point(lib_path, cell, point)


def hand_modelled():
    """The cells of the list with the verilog view and no Liberty view yet:
    the writer appends their hand models after the library's modules."""
    return [c.name for c in cells.with_view("verilog") if "liberty" not in c.views]


def test_one_module_per_library_cell_in_library_order(tmp_path):
    text = verilog.write(CASE, tmp_path / "m.v")
    assert re.findall(r"^module (\w+) \(", text, re.M) == list(TWO_CELLS) + hand_modelled()


@pytest.fixture
def no_liberty_cell(tmp_path, monkeypatch):
    """The case's two cells and a made-up one with the verilog view and no
    Liberty, in a cells folder of their own: (name, its model's path)."""
    for name in TWO_CELLS:
        shutil.copytree(cells.CELLS_DIR / name, tmp_path / "cells" / name)
    name = "axle_case_nolib"
    folder = tmp_path / "cells" / name
    shutil.copytree(cells.CELLS_DIR / TWO_CELLS[0], folder)
    (folder / f"{TWO_CELLS[0]}.cdl").rename(folder / f"{name}.cdl")
    for f in (folder / "cell.yaml", folder / f"{name}.cdl"):
        f.write_text(f.read_text().replace(TWO_CELLS[0], name))
    desc = folder / "cell.yaml"
    (line,) = [l for l in desc.read_text().splitlines() if l.startswith("views:")]
    desc.write_text(desc.read_text().replace(line, "views: [verilog]"))
    model = folder / f"{name}.v"
    model.write_text(f"// {name}: a case model\n`celldefine\nmodule {name} (X, A);\n"
                     "  output X;\n  input A;\n  buf (X, A);\nendmodule\n`endcelldefine\n")
    monkeypatch.setattr(cells, "CELLS_DIR", tmp_path / "cells")
    return name, model


def test_cell_without_liberty_gets_its_hand_model(no_liberty_cell, tmp_path):
    name, model = no_liberty_cell
    text = verilog.write(CASE, tmp_path / "m.v")
    assert re.findall(r"^module (\w+) \(", text, re.M) == list(TWO_CELLS) + [name]
    assert text.endswith(model.read_text())


@pytest.mark.parametrize("damage", ["missing", "no_module"])
def test_cell_without_liberty_and_without_its_model_fails(no_liberty_cell, tmp_path, damage):
    name, model = no_liberty_cell
    if damage == "missing":
        model.unlink()
    else:
        model.write_text(model.read_text().replace(f"module {name}", "module axle_other"))
    assert verilog.main(["--lib", str(CASE), "--out", str(tmp_path / "m.v")]) == 1
    assert not (tmp_path / "m.v").exists()


def test_specify_delays_equal_liberty(in_case, tmp_path):
    out = tmp_path / "m.v"
    verilog.write(CASE, out)
    rise, fall = specify_delays(out.read_text(), in_case)
    assert (rise, fall) == liberty_point(CASE, in_case, (1, 1))
    assert rise != fall                     # distinct edges, so a swap would show


def test_ports_and_function_from_the_description(in_case, tmp_path):
    text = module_of(verilog.write(CASE, tmp_path / "m.v"), in_case.name)
    supply = [p.name for p in in_case.supplies]
    data = [p.name for p in in_case.pins if p.name not in supply]
    assert f"\t{', '.join(supply)},\n`endif\n\t{', '.join(data)});" in text
    for p in in_case.outputs:
        expr = verilog.verilog_expr(liberty.parse_function(in_case.function[p.name]))
        assert f"\tassign {p.name} = {expr};" in text
        assert f"\tassign {p.name} = powered ? {expr} : 1'bx;" in text
    assert "buf (" not in text


@pytest.mark.parametrize("point", [(0, 2), (2, 0)])
def test_stated_point_is_used(in_case, tmp_path, point):
    out = tmp_path / "m.v"
    assert verilog.main(["--lib", str(CASE), "--out", str(out), "--point", f"{point[0]},{point[1]}"]) == 0
    assert delays_match(out, CASE, in_case, point)
    assert not delays_match(out, CASE, in_case, (1, 1))


def test_changed_liberty_no_longer_matches(in_case, tmp_path):
    out = tmp_path / "m.v"
    verilog.write(CASE, out)
    halved = damage.scale_table_value(CASE, tmp_path / "h.lib", "cell_fall", 1, 1, 0.5, cell=in_case.name)
    assert not delays_match(out, halved, in_case)
    # the other cell's module still matches the damaged library
    other = cells.load([n for n in TWO_CELLS if n != in_case.name][0])
    assert delays_match(out, halved, other)


def test_missing_or_garbled_liberty_fails(tmp_path):
    assert verilog.main(["--lib", str(tmp_path / "none.lib"), "--out", str(tmp_path / "a.v")]) == 1
    bad = damage.truncate(CASE, tmp_path / "t.lib")
    assert verilog.main(["--lib", str(bad), "--out", str(tmp_path / "b.v")]) == 1
    assert verilog.main(["--lib", str(CASE), "--out", str(tmp_path / "c.v"), "--point", "3,0"]) == 1
    assert verilog.main(["--lib", str(CASE), "--out", str(tmp_path / "d.v"), "--point", "1"]) == 1
    for name in TWO_CELLS:
        g = damage.garble_number(CASE, tmp_path / f"g_{name}.lib", cell=name, i=1, j=1)
        assert verilog.main(["--lib", str(g), "--out", str(tmp_path / "e.v")]) == 1
    for f in "abcde":
        assert not (tmp_path / f"{f}.v").exists()


def test_library_cell_without_a_description_fails(tmp_path):
    text = CASE.read_text().replace("cell (axle_lsup_4)", "cell (axle_nosuch)")
    (tmp_path / "n.lib").write_text(text)
    assert verilog.main(["--lib", str(tmp_path / "n.lib"), "--out", str(tmp_path / "n.v")]) == 1
    assert not (tmp_path / "n.v").exists()


def test_cell_without_the_verilog_view_gets_no_module(tmp_path):
    a, b = (cells.load(n) for n in TWO_CELLS)
    no_view = dataclasses.replace(b, views=tuple(v for v in b.views if v != "verilog"))
    text = verilog.write(CASE, tmp_path / "m.v", descriptions={a.name: a, b.name: no_view})
    assert re.findall(r"^module (\w+) \(", text, re.M) == [a.name] + hand_modelled()
    with pytest.raises(CheckError):
        verilog.write(ONE, tmp_path / "o.v", descriptions={
            a.name: dataclasses.replace(a, views=("liberty",))})


def test_an_arc_the_function_needs_must_be_in_the_library(tmp_path):
    a = cells.load(TWO_CELLS[0])
    renamed = dataclasses.replace(a, function={"X": "!A"})
    text = verilog.write(ONE, tmp_path / "m.v", descriptions={a.name: renamed})
    assert "\tassign X = ~A;" in text
    other = dataclasses.replace(a, pins=a.pins + (cells.Pin("B", "input", "VDDL", "data input"),),
                                function={"X": "A & B"})
    with pytest.raises(CheckError):
        verilog.write(ONE, tmp_path / "n.v", descriptions={a.name: other})


@pytest.mark.parametrize("function, text", [
    ("A", "A"), ("!A", "~A"), ("A'", "~A"), ("A & B", "(A & B)"), ("A B", "(A & B)"),
    ("A | !B", "(A | ~B)"), ("A ^ B", "(A ^ B)"), ("!(A + B)", "~(A | B)")])
def test_functions_in_verilog(function, text):
    assert verilog.verilog_expr(liberty.parse_function(function)) == text


def test_constant_function_in_verilog():
    assert verilog.verilog_expr(sympy.true) == "1'b1" and verilog.verilog_expr(sympy.false) == "1'b0"


TB = """`timescale 1ns/1ps
module tb;
  reg {inp} = 0;
  wire {out};
`ifdef USE_POWER_PINS
  reg {power_regs};
  {cell} dut ({power_conn}, .{out}({out}), .{inp}({inp}));
  initial #40 {low} = 0;
`else
  {cell} dut (.{out}({out}), .{inp}({inp}));
`endif
  initial begin
    #10 {inp} = 1;
    #20 {inp} = 0;
    #20 $finish;
  end
  always @({out}) $display("T %0.0f X %b", $realtime * 1000, {out});
endmodule
"""


def bench_text(cell):
    supply = cell.supplies
    (low,) = [p.name for p in cell.pins_of("low supply")]
    return TB.format(
        cell=cell.name, inp=cell.inputs[0].name, out=cell.outputs[0].name, low=low,
        power_regs=", ".join(f"{p.name} = {0 if p.role == 'ground' else 1}" for p in supply),
        power_conn=", ".join(f".{p.name}({p.name})" for p in supply))


@pytest.mark.parametrize("power_pins", [False, True])
def test_model_simulates_with_liberty_delays(in_case, tmp_path, power_pins):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog not found"
    model = tmp_path / "m.v"
    verilog.write(CASE, model)
    (tmp_path / "tb.v").write_text(bench_text(in_case))
    defs = ["-DUSE_POWER_PINS"] if power_pins else []
    subprocess.run([iverilog, "-gspecify", *defs, "-o", str(tmp_path / "a.out"),
                    str(tmp_path / "tb.v"), str(model)], check=True, timeout=60)
    out = subprocess.run([vvp, "-n", str(tmp_path / "a.out")], capture_output=True, text=True,
                         check=True, timeout=60).stdout
    events = [(int(t), x) for t, x in re.findall(r"T (\d+) X (\S)", out)]
    rise, fall = liberty_point(CASE, in_case, (1, 1))
    # event times printed in ps; the model's delays round to its 1 ps precision
    assert (10000 + round(rise * 1000), "1") in events
    assert (30000 + round(fall * 1000), "0") in events
    if power_pins:
        assert events[-1][1] == "x" and events[-1][0] >= 40000
