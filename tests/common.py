"""Shared by the tests: repository and build paths, the views of a cell,
loading a test helper (a damage script or case generator) from its file, and
the descriptions of the characterisation case netlists."""

import importlib.util
import os
from pathlib import Path

from axle import cells

ROOT = Path(__file__).resolve().parents[1]
# the build folder `make lib` wrote (AXLE_BUILD: another worker's run folder)
BUILD = Path(os.environ.get("AXLE_BUILD", ROOT / "build"))
LIB = ROOT / "lib"
FAULTS = ROOT / "tests" / "faults"
CASES = ROOT / "tests" / "cases"


def gds(cell):
    """The cell's built layout (build/gds/<cell>.gds)."""
    return BUILD / "gds" / f"{_name(cell)}.gds"


def pex(cell):
    """The cell's extracted netlist (build/pex/<cell>.spice)."""
    return BUILD / "pex" / f"{_name(cell)}.spice"


def clocked(cell):
    """A cell with a clock pin (a flip-flop): the gates of clocked cells apply
    (the post-layout gate's own test, not a second one)."""
    from axle.signoff import postlayout
    return postlayout.clocked_cell(cell)


def verilog_model(cell, path):
    """`path`, a Verilog model that holds the cell's module; missing or without it fails."""
    import re

    import pytest
    need(path, "Verilog model")
    if not re.search(r"^\s*module\s+%s\b" % re.escape(cell.name), Path(path).read_text(), re.M):
        pytest.fail("Verilog model %s has no module %s" % (path, cell.name))
    return path


def has_view(view):
    """The FOR_CELLS of a module whose gates apply to the cells that get `view`."""
    def applies(cell):
        return view in cell.views
    applies.__name__ = applies.__qualname__ = f"has_view({view!r})"
    return applies


def need(path, what="input"):
    """A missing input fails the test that needs it (never a skip)."""
    path = Path(path)
    assert path.is_file(), f"{what} missing: {path} (run make lib; a missing input fails)"
    return path


def _name(cell):
    return cell if isinstance(cell, str) else cell.name


def load(path):
    """Import a tests/faults or tests/cases script by path."""
    path = Path(path)
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def scratch_cell(tmp_path, monkeypatch, pick):
    """A copy of the folder of the first cell (in name order) that `pick`, a
    predicate on axle.cells.Cell, accepts, in a cells folder of its own, which
    axle.cells then reads: (folder, name).  A test picks by the property its
    edits need, never by a cell's name."""
    import shutil
    name = next((n for n in cells.names() if pick(cells.load(n))), None)
    assert name is not None, f"no cell of the library meets {pick.__doc__ or pick.__name__}"
    shutil.copytree(cells.CELLS_DIR / name, tmp_path / name)
    monkeypatch.setattr(cells, "CELLS_DIR", tmp_path)
    return tmp_path / name, name


def described(name, pins, function):
    """A description made here (not under cells/) for a case netlist."""
    return cells.Cell(name=name, kind="level shifter", family="lsup", drive=1, description="case",
                      pins=tuple(cells.Pin(*p) for p in pins), function=function,
                      views=("liberty", "verilog"), layout={"sites": 23},
                      liberty={"input_voltage_range": [0.35, 0.8]})


# axle_lsup_1's schematic with every port renamed, and with its output taken
# before the output inverter (an inverting shifter)
RENAMED = CASES / "char_lsup_renamed_pins.sp"
RENAMED_CELL = described("lsup_renamed", [
    ("Y", "output", "VDD", "data output"), ("D", "input", "VDDL", "data input"),
    ("VHI", "inout", "VDD", "power"), ("VLO", "inout", "VDDL", "low supply"),
    ("GND", "inout", "VSS", "ground")], {"Y": "D"})
INVERTING = CASES / "char_lsup_inverting.sp"
INVERTING_CELL = described("lsup_inverting", [
    ("XN", "output", "VDD", "data output"), ("A", "input", "VDDL", "data input"),
    ("VDD", "inout", "VDD", "power"), ("VDDL", "inout", "VDDL", "low supply"),
    ("VSS", "inout", "VSS", "ground")], {"XN": "!A"})


def flow_vars(names, env=None):
    """Values the block's flow sees, asked from OpenROAD-flow-scripts itself
    (make print-VAR with block/config.mk); `env` is added to this process's
    environment (the AXLE_* variables axle.signoff.block sets)."""
    import re
    import subprocess
    from axle import kit
    out = subprocess.run(
        ["make", "-s", "-f", str(kit.flow_home() / "Makefile"),
         f"DESIGN_CONFIG={ROOT / 'block' / 'config.mk'}", "WORK_HOME=/nonexistent-not-written"]
        + [f"print-{n}" for n in names],
        capture_output=True, text=True, timeout=120, cwd="/tmp",
        env=dict(os.environ, **(env or {})))
    vals = {}
    for line in out.stdout.splitlines():
        m = re.match(r"^(\w+): ?(.*)$", line)
        if m:
            vals[m.group(1)] = m.group(2).split()
    missing = [n for n in names if n not in vals]
    assert out.returncode == 0 and not missing, (out.returncode, missing, out.stderr[-2000:])
    return vals


def run_sweep(cell, netlist, model, workdir):
    """The post-layout sweep command on `netlist`: (exit code, printout, JSON report).
    Both reports are kept under BUILD/postlayout/<cell>/ for the CI log (the
    stage runner prints them) and for a clocked cell's sweep, which prints the
    reference shifter's minima beside its own."""
    import contextlib
    import io
    import json
    import shutil

    from axle.signoff import postlayout as pl
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        rc = pl.main(["sweep", "--cell", cell.name, "--netlist", str(netlist),
                      "--verilog", str(model), "--workdir", str(workdir)])
    text = buf.getvalue()
    print(text)
    assert (Path(workdir) / "sweep.txt").read_text() == text
    kept = BUILD / "postlayout" / cell.name
    kept.mkdir(parents=True, exist_ok=True)
    (kept / "sweep.txt").write_text(text)
    shutil.copyfile(Path(workdir) / "sweep.json", kept / "sweep.json")
    return rc, text, json.loads((Path(workdir) / "sweep.json").read_text())
