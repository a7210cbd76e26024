"""The cell list is a parameter of the tests.

    pytest --cell C tests/test_drc.py               one cell (C: a folder of cells/)
    pytest tests/test_drc.py                        every cell under cells/
    pytest --part cell --cell C tests/              only the tests of cell C
    pytest --part library tests/                    only the tests of no cell

A test that takes the `cell` fixture (an axle.cells.Cell) runs once per cell
(once per cell its module's FOR_CELLS accepts); module-scoped fixtures that
use it are built once per cell.  The stage runner
(tests/run_stages.sh) runs each cell's part in a process of its own, beside
one process for the library part, so that every test runs exactly once.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from axle import cells  # noqa: E402


def pytest_addoption(parser):
    parser.addoption("--cell", action="append", default=None,
                     help="a cell to test (repeatable); default: every cell under cells/")
    parser.addoption("--part", choices=("all", "cell", "library"), default="all",
                     help="cell: only tests that take a cell; library: only those that do not")


def cell_list(config):
    names = config.getoption("cell") or cells.names()
    return [cells.load(n) for n in names]


def _parametrized_here(metafunc, name):
    """A test that parametrizes `name` itself (e.g. an lclayout case's cell) keeps it."""
    for mark in metafunc.definition.iter_markers("parametrize"):
        names = mark.args[0]
        names = [n.strip() for n in names.split(",")] if isinstance(names, str) else names
        if name in names:
            return True
    return False


def pytest_generate_tests(metafunc):
    if "cell" in metafunc.fixturenames and not _parametrized_here(metafunc, "cell"):
        chosen = cell_list(metafunc.config)
        # a module whose gates apply to some cells only says which (FOR_CELLS, a
        # predicate on axle.cells.Cell); tests/test_cells.py checks that every
        # cell meets each gate its views call for
        applies = getattr(metafunc.module, "FOR_CELLS", None)
        if applies is not None:
            chosen = [c for c in chosen if applies(c)]
        metafunc.parametrize("cell", chosen, ids=[c.name for c in chosen], scope="module")


def pytest_collection_modifyitems(config, items):
    part = config.getoption("part")
    if part == "all":
        return
    keep, drop = [], []
    for item in items:
        params = getattr(getattr(item, "callspec", None), "params", {})
        per_cell = isinstance(params.get("cell"), cells.Cell)
        (keep if per_cell == (part == "cell") else drop).append(item)
    if drop:
        config.hook.pytest_deselected(items=drop)
        items[:] = keep
