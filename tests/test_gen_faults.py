"""The specification's deliberate test bugs in the layout generator, on every cell.

Each cell's description names its faults: patches in tests/faults/<family>/
against the family's generator, plus the patches in cells/<cell>/faults/.
Each is applied to a copy of the repository's axle package and cells folder;
the copy draws the cell, and the LVS gate against the pristine hand
schematic, with the description's port order, must fail.  The same copy
without a patch must draw a GDS that passes, so a broken copy mechanism
cannot pass for a caught fault.
"""

import os
import shutil
import subprocess
import sys

import pytest

from axle.signoff.lvs import run_lvs
from common import FAULTS, ROOT

# the specification's generator bugs of the level-shifter family; a
# description that leaves one out fails test_cell_lists_the_family_faults
FAMILY_FAULTS = {"lsup": {"gen_mn3_gate_to_out", "gen_mp1_mp2_lengths_swapped",
                          "gen_vddl_tap_to_vddh", "gen_vddl_on_shared_m1_rail"}}


def patches(cell):
    """The fixed fault list of one cell: (name, patch path)."""
    out = [(name, FAULTS / cell.family / f"{name}.patch") for name in cell.faults]
    out += [(p.stem, p) for p in cell.fault_patches()]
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
    assert FAMILY_FAULTS[cell.family] <= set(cell.faults), cell.faults
    for name, path in patches(cell):
        assert path.is_file(), f"{cell.name}: fault {name} has no patch {path}"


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
