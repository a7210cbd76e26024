"""The specification's deliberate test bugs in the layout generator.

Each tests/faults/gen_*.patch is applied to a copy of the axle package; the
copy draws a GDS, and the LVS gate against the hand schematic must fail.
The same copy without a patch must draw a GDS that passes, so a broken copy
mechanism cannot pass for a caught fault.
"""

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from axle.signoff.lvs import run_lvs

ROOT = pathlib.Path(__file__).resolve().parents[1]
CDL = ROOT / "cells/axle_lsup_1/axle_lsup_1.cdl"
CELL = "axle_lsup_1"
PORTS = ["X", "A", "VDD", "VDDL", "VSS"]
PATCHES = sorted((ROOT / "tests/faults").glob("gen_*.patch"))
EXPECTED = {"gen_mn3_gate_to_out", "gen_mp1_mp2_lengths_swapped",
            "gen_vddl_tap_to_vddh", "gen_vddl_on_shared_m1_rail"}


def draw_copy(tmp, patch=None):
    src = tmp / "src"
    shutil.copytree(ROOT / "axle", src / "axle", ignore=shutil.ignore_patterns("__pycache__"))
    # the generator reads the hand schematic next to the package
    shutil.copytree(ROOT / "cells", src / "cells")
    if patch is not None:
        head = patch.read_text().splitlines()[0]
        assert "deliberate test bug" in head.lower(), f"{patch.name}: first line must say so"
        # --fuzz=0: a patch whose context no longer matches the generator fails
        r = subprocess.run(["patch", "-p1", "--fuzz=0", "-d", str(src), "-i", str(patch)],
                           capture_output=True, text=True)
        assert r.returncode == 0, f"{patch.name} does not apply: {r.stdout}{r.stderr}"
    lcl = os.environ.get("AXLE_LCLAYOUT_PYTHON") or str(ROOT / "build/venv/lclayout/bin/python")
    env = dict(os.environ, PYTHONPATH=str(src), AXLE_LCLAYOUT_PYTHON=lcl)
    r = subprocess.run([sys.executable, "-m", "axle.lsup", "--out", str(tmp / "gds")],
                       env=env, capture_output=True, text=True, cwd=tmp)
    assert r.returncode == 0, r.stderr
    return tmp / "gds" / f"{CELL}.gds"


def test_every_listed_fault_has_a_patch():
    assert {p.stem for p in PATCHES} == EXPECTED


def test_unpatched_copy_passes_lvs(tmp_path):
    gds = draw_copy(tmp_path)
    v = run_lvs(gds, CDL, CELL, tmp_path / "lvs", ports=PORTS)
    assert v.ok, v.reasons


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_generator_fault_fails_lvs(tmp_path, patch):
    gds = draw_copy(tmp_path, patch)
    v = run_lvs(gds, CDL, CELL, tmp_path / "lvs", ports=PORTS)
    assert not v.ok, f"{patch.stem} was not caught by LVS"
