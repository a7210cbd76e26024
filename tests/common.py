"""Shared by the tests: repository paths, the cell under test, and loading a
test helper (a damage script or case generator) from its file."""

import importlib.util
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELL = os.environ.get("AXLE_CELL", "axle_lsup_1")
GDS = Path(os.environ.get("AXLE_GDS", ROOT / "build" / "gds" / f"{CELL}.gds"))


def load(path):
    """Import a tests/faults or tests/cases script by path."""
    path = Path(path)
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
