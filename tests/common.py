"""Shared by the tests: repository and build paths, the views of a cell, and
loading a test helper (a damage script or case generator) from its file."""

import importlib.util
import os
from pathlib import Path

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
