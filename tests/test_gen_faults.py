"""The specification's deliberate test bugs in the layout generator, on every
cell with the layout view.

Each cell's description names its generator faults: patches against the
module that draws its family, kept in tests/faults/<module>/ (a family drawn
by another family's module, as lsdff by axle/lsup.py, takes that module's
patches).  Each is applied to a copy of the repository's axle package and
cells folder; the copy draws the cell, and the LVS gate against the pristine
hand schematic, with the description's port order, must fail.  The same copy
without a patch must draw a GDS that passes, so a broken copy mechanism
cannot pass for a caught fault.

The patches in cells/<cell>/faults/ are not generator faults: they change the
cell's hand schematic and are run by the cell's functional gate
(tests/test_postlayout_flop.py); test_cell_folder_holds_only_schematic_faults
fails a patch there that touches anything else, which no test would run.
"""

import importlib
import os
import re
import shutil
import subprocess
import sys

import pytest

from axle import cells
from axle.signoff.lvs import run_lvs
from common import FAULTS, ROOT, has_view

# the generator draws each cell's layout: the cells with the layout view
# (tests/test_cells.py checks that no such cell is left out)
FOR_CELLS = has_view("layout")

# the specification's generator bugs, per family; a description that leaves
# one out fails test_cell_lists_the_family_faults.  lsdff is drawn by the
# shifters' module (its D input goes through the shifter stage), so the
# shifters' generator bugs apply to it as they are
SHIFTER_GENERATOR_FAULTS = {"gen_mn3_gate_to_out", "gen_mp1_mp2_lengths_swapped",
                            "gen_vddl_tap_to_vddh", "gen_vddl_on_shared_m1_rail"}
FAMILY_FAULTS = {"lsup": SHIFTER_GENERATOR_FAULTS, "lsdff": SHIFTER_GENERATOR_FAULTS}


def drawing_module(family):
    """The name of the module whose build() draws the family (axle/<family>.py
    may re-export another family's)."""
    build = importlib.import_module(f"axle.{family}").build
    return build.__module__.rsplit(".", 1)[-1]


def patches(cell):
    """The fixed generator-fault list of one cell: (name, patch path)."""
    folder = FAULTS / drawing_module(cell.family)
    return [(name, folder / f"{name}.patch") for name in cell.faults]


def patched_files(patch):
    """The files a patch changes, as its +++ lines name them (without b/)."""
    found = re.findall(r"^\+\+\+ (\S+)", patch.read_text(), re.M)
    return [f.split("/", 1)[1] if f.startswith("b/") else f for f in found]


def non_schematic_targets(cell, patch_paths):
    """(patch, file) of every change outside the cell's hand schematic; a patch
    that names no file counts as one."""
    schematic = f"cells/{cell.name}/{cell.cdl.name}"
    out = []
    for patch in patch_paths:
        files = patched_files(patch)
        if not files:
            out.append((patch.name, "(no file)"))
        out += [(patch.name, f) for f in files if f != schematic]
    return out


def draw_copy(cell, tmp, patch=None):
    src = tmp / "src"
    shutil.copytree(ROOT / "axle", src / "axle", ignore=shutil.ignore_patterns("__pycache__"))
    # the generator reads the cell's description and hand schematic beside the package
    shutil.copytree(ROOT / "cells", src / "cells")
    if patch is not None:
        head = patch.read_text().splitlines()[0]
        assert "deliberate test bug" in head.lower(), f"{patch.name}: first line must say so"
        # --fuzz=0: a patch whose context no longer matches the generator fails
        r = subprocess.run(["patch", "-p1", "--fuzz=0", "-d", str(src), "-i", str(patch)],
                           capture_output=True, text=True)
        assert r.returncode == 0, f"{patch.name} does not apply: {r.stdout}{r.stderr}"
    env = dict(os.environ, PYTHONPATH=str(src), AXLE_CELLS_DIR=str(src / "cells"))
    r = subprocess.run([sys.executable, "-m", "axle.layout", "--cell", cell.name,
                        "--out", str(tmp / "gds")], env=env, capture_output=True, text=True,
                       cwd=tmp)
    assert r.returncode == 0, r.stderr
    return tmp / "gds" / f"{cell.name}.gds"


def test_cell_lists_the_family_faults(cell):
    assert cell.family in FAMILY_FAULTS, f"{cell.family}: no generator faults listed here"
    assert FAMILY_FAULTS[cell.family] <= set(cell.faults), cell.faults
    for name, path in patches(cell):
        assert path.is_file(), f"{cell.name}: fault {name} has no patch {path}"


def test_every_family_has_its_faults_beside_its_drawing_module():
    """Each family of the descriptions' list has its generator faults, each a
    patch in the folder of the module that draws it."""
    for family in cells.FAMILIES:
        assert FAMILY_FAULTS.get(family), f"{family}: no generator faults listed here"
        folder = FAULTS / drawing_module(family)
        missing = [n for n in FAMILY_FAULTS[family] if not (folder / f"{n}.patch").is_file()]
        assert not missing, f"{family} (drawn by {folder.name}): no patch for {missing}"


def test_a_family_drawn_by_another_module_takes_that_modules_patches():
    assert drawing_module("lsup") == "lsup" and drawing_module("lsdff") == "lsup"


def test_cell_folder_holds_only_schematic_faults(cell):
    """cells/<cell>/faults/ holds schematic faults only (run by the cell's
    functional gate); a generator patch there would be run by no test."""
    assert non_schematic_targets(cell, cell.fault_patches()) == []


@pytest.mark.parametrize("order", ["planted_first", "planted_last"])
def test_generator_patch_in_a_cell_folder_is_seen(tmp_path, order):
    """One generator patch among schematic patches is named, the rest pass."""
    cell = cells.load(cells.names()[0])
    schematic = f"cells/{cell.name}/{cell.cdl.name}"
    good = tmp_path / "schematic_fault.patch"
    good.write_text(f"# Deliberate test bug (a case)\n--- a/{schematic}\n+++ b/{schematic}\n")
    bad = tmp_path / "generator_fault.patch"
    bad.write_text(f"# Deliberate test bug (a case)\n--- a/{schematic}\n+++ b/{schematic}\n"
                   "--- a/axle/rows.py\n+++ b/axle/rows.py\n")
    empty = tmp_path / "no_file.patch"
    empty.write_text("# Deliberate test bug (a case) that names no file\n")
    found = [good, bad] if order == "planted_last" else [bad, good]
    assert non_schematic_targets(cell, found) == [("generator_fault.patch", "axle/rows.py")]
    assert non_schematic_targets(cell, [good]) == []
    assert non_schematic_targets(cell, [empty]) == [("no_file.patch", "(no file)")]


def test_unpatched_copy_passes_lvs(cell, tmp_path):
    gds = draw_copy(cell, tmp_path)
    v = run_lvs(gds, cell.cdl, cell.name, tmp_path / "lvs", cell.ports)
    assert v.ok, v.reasons


def test_generator_fault_fails_lvs(cell, tmp_path):
    """Every fault of the cell's fixed list, each on its own copy, must fail."""
    missed = []
    for name, patch in patches(cell):
        work = tmp_path / name
        gds = draw_copy(cell, work, patch)
        v = run_lvs(gds, cell.cdl, cell.name, work / "lvs", cell.ports)
        if v.ok:
            missed.append(name)
    assert patches(cell) and not missed, f"{cell.name}: not caught by LVS: {missed}"
