"""The cell list: each cell folder's description against its hand schematic, the
description reader's refusals, no cell named in the build and CI scripts
(adding a cell adds a folder and nothing else), every cell run through each
gate its views call for, every test module run by the stage runner, and the
cell list command (python -m axle.cells) the stage runner reads."""

import ast
import importlib
import re
import subprocess
import sys
import types

import pytest

from axle import cells
from common import ROOT, clocked, has_view, scratch_cell

# the scripts that must not name a cell: the list comes from cells/
NO_CELL_NAMES = ["Makefile", ".ci/run", "tests/run_stages.sh", "tests/conftest.py"]


def pininfo(cell):
    for line in cell.cdl.read_text().splitlines():
        if line.upper().startswith("*.PININFO"):
            return dict(item.split(":") for item in line.split()[1:])
    raise AssertionError(f"{cell.cdl}: no *.PININFO line")


def subckt_line(cell):
    for line in cell.cdl.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].upper() == ".SUBCKT" and words[1] == cell.name:
            return words[2:]
    raise AssertionError(f"{cell.cdl}: no .SUBCKT {cell.name}")


def test_description_ports_are_the_schematic_ports_in_order(cell):
    assert cell.ports == subckt_line(cell)


def test_description_directions_are_the_schematic_pininfo(cell):
    kind = {"input": "I", "output": "O", "inout": "B"}
    assert {p.name: kind[p.direction] for p in cell.pins} == pininfo(cell)


def test_every_schematic_device_has_a_size(cell):
    sizes = cells.device_sizes(cell)
    devices = [l.split()[0].upper() for l in cell.cdl.read_text().splitlines()
               if l[:1] in "Mm"]
    assert sorted(sizes) == sorted(devices)
    assert all(w > 0 and l > 0 and ng >= 1 for w, l, ng in sizes.values())


def test_cell_list_is_the_folders():
    on_disk = sorted(p.parent.name for p in (ROOT / "cells").glob("*/cell.yaml"))
    assert cells.names() == on_disk and on_disk


@pytest.mark.parametrize("script", NO_CELL_NAMES)
def test_no_cell_is_named_in_the_build_and_ci_scripts(script):
    text = (ROOT / script).read_text()
    named = [n for n in cells.names() if re.search(rf"\b{n}\b", text)]
    assert not named, f"{script} names {named}"


# --- the reader refuses a broken description ----------------------------------

@pytest.fixture
def scratch(tmp_path, monkeypatch):
    """A copy of the folder of a cell with the liberty view (the cases below
    edit its input_voltage_range) in a cells folder of its own."""
    return scratch_cell(tmp_path, monkeypatch, has_view("liberty"))


def test_scratch_copy_loads(scratch):
    folder, name = scratch
    assert cells.load(name).name == name


# (text of the scratch cell's description, its replacement), from the cell
BREAKS = {
    "family": lambda c: (f"family: {c.family}", "family: nokit"),
    "kind": lambda c: (f"kind: {c.kind}", "kind: adder"),
    "direction": lambda c: ("direction: input", "direction: sideways"),
    "views": lambda c: ("views: [", "views: [nokit_view, "),
    "function": lambda c: (f"function: {{{c.outputs[0].name}: ", "function: {NOKIT_OUT: "),
}


@pytest.mark.parametrize("field", BREAKS)
def test_broken_description_is_refused(scratch, field):
    folder, name = scratch
    desc = folder / "cell.yaml"
    old, new = BREAKS[field](cells.load(name))
    assert old in desc.read_text()
    desc.write_text(desc.read_text().replace(old, new))
    with pytest.raises(cells.CellError):
        cells.load(name)


def test_description_of_another_name_is_refused(scratch):
    folder, name = scratch
    desc = folder / "cell.yaml"
    desc.write_text(desc.read_text().replace(f"name: {name}", "name: nokit_cell"))
    with pytest.raises(cells.CellError):
        cells.load(name)


@pytest.mark.parametrize("damage", ["garble", "empty", "no_schematic", "no_description"])
def test_garbled_or_missing_inputs_are_refused(scratch, damage):
    folder, name = scratch
    if damage == "garble":
        (folder / "cell.yaml").write_text("name: [unclosed\n  - :")
    elif damage == "empty":
        (folder / "cell.yaml").write_text("")
    elif damage == "no_schematic":
        (folder / f"{name}.cdl").unlink()
    else:
        (folder / "cell.yaml").unlink()
    with pytest.raises(cells.CellError):
        cells.load(name)


def test_empty_cells_folder_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(cells, "CELLS_DIR", tmp_path)
    with pytest.raises(cells.CellError):
        cells.names()


# --- fields the views read: layout sites, liberty input_voltage_range ---------------

def _set_field(folder, key, value):
    """cell.yaml with `key:` (sites, input_voltage_range) set to `value`, or removed."""
    desc = folder / "cell.yaml"
    lines = desc.read_text().splitlines()
    found = [k for k, line in enumerate(lines) if line.strip().startswith(f"{key}:")]
    assert len(found) == 1, f"one {key} line expected"
    if value is None:
        del lines[found[0]]
    else:
        indent = lines[found[0]][: len(lines[found[0]]) - len(lines[found[0]].lstrip())]
        lines[found[0]] = f"{indent}{key}: {value}"
    desc.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("value, ok", [
    ("1", True), ("23", True),                       # the least whole number passes
    ("0", False), ("-1", False), ("23.5", False), ("'23'", False), ("true", False),
    ("null", False), (None, False)])
def test_layout_sites_must_be_a_positive_whole_number(scratch, value, ok):
    folder, name = scratch
    _set_field(folder, "sites", value)
    if ok:
        assert cells.load(name).layout["sites"] == int(value)
    else:
        with pytest.raises(cells.CellError):
            cells.load(name)


@pytest.mark.parametrize("value, ok", [
    ("[0.35, 0.80]", True), ("[0.5, 0.501]", True),  # just inside lo < hi
    ("[0.5, 0.5]", False), ("[0.501, 0.5]", False), ("[0.80, 0.35]", False),
    ("[0.35]", False), ("[0.35, 0.8, 1.0]", False), ("[low, 0.8]", False),
    ("[0.35, .nan]", False), ("[true, 0.8]", False), ("0.35", False), (None, False)])
def test_input_voltage_range_must_be_two_numbers_lo_below_hi(scratch, value, ok):
    folder, name = scratch
    _set_field(folder, "input_voltage_range", value)
    if ok:
        rng = cells.load(name).liberty["input_voltage_range"]
        assert rng[0] < rng[1]
    else:
        with pytest.raises(cells.CellError):
            cells.load(name)


@pytest.mark.parametrize("views", ["[layout]", "[liberty]"])
def test_sites_needed_by_the_layout_and_the_liberty_view(scratch, views):
    """The Liberty area is sites x site width x height, so the liberty view
    needs the sites too; without either view they are not read."""
    folder, name = scratch
    desc = folder / "cell.yaml"
    text = desc.read_text()
    (line,) = [l for l in text.splitlines() if l.startswith("views:")]
    desc.write_text(text.replace(line, f"views: {views}"))
    _set_field(folder, "sites", None)
    with pytest.raises(cells.CellError):
        cells.load(name)
    desc.write_text(desc.read_text().replace(f"views: {views}", "views: [lef]"))
    assert "sites" not in cells.load(name).layout


# --- every cell runs through each gate its views call for ------------------------

# The per-cell test modules (tests/conftest.py's `cell` fixture) each view of a
# description calls for; a module's FOR_CELLS must accept exactly the cells
# that call for it.  The block view's gate (tests/test_block.py) takes its
# cells from the sign-off's own list of the block view, not from the fixture.
EVERY_CELL = ("test_cells",)
GATES = {
    "layout": ("test_template", "test_drc", "test_lvs", "test_gen_faults", "test_xor", "test_rows"),
    "lef": ("test_lef",),
    "extraction": ("test_pex",),
    "liberty": ("test_char", "test_liberty", "test_verilog", "test_release"),
    "verilog": ("test_release_verilog",),
}
# the post-layout gate of a cell with the extraction view, by its role: the
# clocked bench for a cell with a clock pin
POST_LAYOUT = {True: "test_postlayout_flop", False: "test_postlayout"}
# a level-shifting flip-flop's energy per clock beside the kit's flop
ENERGY = "test_energy"
PER_CELL = sorted(set(EVERY_CELL).union(*GATES.values(), POST_LAYOUT.values(), (ENERGY,)))
TEST_MODULES = sorted(p.stem for p in (ROOT / "tests").glob("test_*.py"))


def called_for(cell):
    """The per-cell modules the cell's views and role call for."""
    out = set(EVERY_CELL)
    for view in cell.views:
        out |= set(GATES.get(view, ()))
    if "extraction" in cell.views:
        out.add(POST_LAYOUT[clocked(cell)])
        if clocked(cell) and cell.pins_of("low supply"):
            out.add(ENERGY)
    return out


def coverage_problems(cell_list, modules):
    """What breaks 'each per-cell module runs on exactly the cells that call
    for it' ({name: module}; a module without FOR_CELLS runs on every cell)."""
    out = []
    for cell in cell_list:
        wanted = called_for(cell)
        for name, module in modules.items():
            applies = getattr(module, "FOR_CELLS", None)
            runs = applies is None or bool(applies(cell))
            if name in wanted and not runs:
                out.append(f"{cell.name}: {name} leaves it out; its views call for it")
            elif runs and name not in wanted:
                out.append(f"{cell.name}: {name} runs on it; none of its views calls for it")
    return out


def _decorator_name(node):
    """pytest.mark.parametrize -> 'parametrize'; pytest.fixture(...) -> 'fixture'."""
    node = node.func if isinstance(node, ast.Call) else node
    return node.attr if isinstance(node, ast.Attribute) else getattr(node, "id", "")


def _parametrizes_cell(dec):
    if not (isinstance(dec, ast.Call) and _decorator_name(dec) == "parametrize" and dec.args):
        return False
    first = dec.args[0]
    if isinstance(first, ast.Constant) and isinstance(first.value, str):
        return "cell" in [a.strip() for a in first.value.split(",")]
    if isinstance(first, (ast.List, ast.Tuple)):
        return any(isinstance(e, ast.Constant) and e.value == "cell" for e in first.elts)
    return False


def takes_the_cell_fixture(source):
    """Whether a test module's source has a test or fixture with a `cell`
    argument that conftest.py parametrizes (one that parametrizes `cell`
    itself keeps it).  Read from the source, not imported, so a module that
    cannot be imported is still seen."""
    for node in ast.parse(source).body:
        if not isinstance(node, ast.FunctionDef):
            continue
        args = [a.arg for a in node.args.args + node.args.kwonlyargs]
        if "cell" not in args or any(_parametrizes_cell(d) for d in node.decorator_list):
            continue
        if node.name.startswith("test_") or any(_decorator_name(d) == "fixture"
                                                for d in node.decorator_list):
            return True
    return False


def test_per_cell_modules_are_the_listed_ones():
    """A per-cell module missing from the lists above would meet no check."""
    found = sorted(m for m in TEST_MODULES
                   if takes_the_cell_fixture((ROOT / "tests" / f"{m}.py").read_text()))
    assert found == PER_CELL


def test_every_cell_runs_through_each_gate_its_views_call_for():
    modules = {name: importlib.import_module(name) for name in PER_CELL}
    assert coverage_problems(cells.all_cells(), modules) == []


@pytest.mark.parametrize("order", ["names", "reversed"])
@pytest.mark.parametrize("view", sorted(GATES))
def test_one_cell_left_out_of_a_gate_fails(view, order):
    """Each cell with the view in turn dropped by one module of the view's
    gates (its FOR_CELLS replaced): that cell and that module alone are named."""
    cell_list = cells.all_cells()[:: 1 if order == "names" else -1]
    having = [c for c in cell_list if view in c.views]
    assert having, f"no cell has the {view} view"
    for victim in having:
        for gate in GATES[view]:
            modules = {name: importlib.import_module(name) for name in PER_CELL}
            real = modules[gate].FOR_CELLS
            modules[gate] = types.SimpleNamespace(
                FOR_CELLS=lambda c, real=real, victim=victim: c.name != victim.name and real(c))
            assert coverage_problems(cell_list, modules) == [
                f"{victim.name}: {gate} leaves it out; its views call for it"], (gate, victim.name)


@pytest.mark.parametrize("order", ["names", "reversed"])
def test_a_gate_run_on_a_cell_without_its_view_fails(order):
    """A Liberty module without FOR_CELLS runs on every cell: each cell
    without the liberty view is named, and only those."""
    cell_list = cells.all_cells()[:: 1 if order == "names" else -1]
    modules = {name: importlib.import_module(name) for name in PER_CELL}
    modules["test_char"] = types.SimpleNamespace()
    want = [f"{c.name}: test_char runs on it; none of its views calls for it"
            for c in cell_list if "liberty" not in c.views]
    assert coverage_problems(cell_list, modules) == want


def test_post_layout_gate_by_role():
    """A cell with the extraction view goes to the clocked bench when it has
    a clock pin and to the shifters' gate when not: one or the other."""
    for cell in cells.with_view("extraction"):
        wanted = called_for(cell)
        assert len(wanted & set(POST_LAYOUT.values())) == 1, (cell.name, wanted)
        assert POST_LAYOUT[clocked(cell)] in wanted


@pytest.mark.parametrize("source, per_cell", [
    ("def test_x(cell):\n    pass\n", True),
    ("import pytest\n@pytest.fixture(scope='module')\ndef drawn(cell):\n    pass\n", True),
    ("import pytest\n@pytest.mark.parametrize('case,cell', [(1, 2)])\ndef test_y(case, cell):\n"
     "    pass\n", False),
    ("import pytest\n@pytest.mark.parametrize(['cell'], [('a',)])\ndef test_y(cell):\n    pass\n", False),
    ("def test_z(tmp_path):\n    pass\ndef helper(cell):\n    pass\n", False),
])
def test_a_per_cell_module_is_told_from_the_others(source, per_cell):
    """A test or fixture taking `cell` makes a module per-cell; one that
    parametrizes `cell` itself, or a helper that is neither, does not."""
    assert takes_the_cell_fixture(source) is per_cell


# --- the stage runner runs every test module ----------------------------------------

def modules_not_run(script_text):
    """Test modules (tests/test_*.py) the stage runner's text does not name."""
    named = set(re.findall(r"tests/(test_\w+)\.py", script_text))
    return [m for m in TEST_MODULES if m not in named]


def test_stage_runner_runs_every_test_module():
    assert modules_not_run((ROOT / "tests" / "run_stages.sh").read_text()) == []


@pytest.mark.parametrize("which", [0, -1])
def test_a_module_left_out_of_the_stage_runner_is_seen(which):
    gone = TEST_MODULES[which]
    text = "LIST=(" + " ".join(f"tests/{m}.py" for m in TEST_MODULES if m != gone) + ")"
    assert modules_not_run(text) == [gone]
    assert modules_not_run(text.replace("LIST=(", f"LIST=(tests/{gone}.py ")) == []


# --- the cell list command ----------------------------------------------------------

def _cell_list(*args):
    r = subprocess.run([sys.executable, "-m", "axle.cells", *args], cwd=ROOT,
                       capture_output=True, text=True, timeout=120)
    return r.returncode, r.stdout.split()


@pytest.mark.parametrize("args, pick", [
    ((), lambda c: True),
    (("--view", "liberty"), lambda c: "liberty" in c.views),
    (("--kind", "flip-flop"), lambda c: c.kind == "flip-flop"),
    (("--kind", "level shifter"), lambda c: c.kind == "level shifter"),
    (("--view", "layout", "--kind", "flip-flop"), lambda c: "layout" in c.views and c.kind == "flip-flop"),
])
def test_cell_list_command_selects_by_view_and_kind(args, pick):
    rc, got = _cell_list(*args)
    assert rc == 0 and got == [c.name for c in cells.all_cells() if pick(c)]


@pytest.mark.parametrize("args", [("--kind",), ("--kind", "adder"), ("--view", "nokit_view"),
                                  ("--colour", "red"), ("liberty",)])
def test_cell_list_command_refuses_bad_options(args):
    rc, got = _cell_list(*args)
    assert rc != 0 and got == []
