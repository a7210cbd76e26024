"""Committed views (lib/) against the ones `make lib` just built (common.BUILD).

The LEF has its own gate in test_lef.py.  Here, per cell (the `cell`
fixture): the committed Liberty's figures of the cell within the
specification's 1% (or 0.5 ps) of the rebuilt ones; both arcs (cell_rise,
cell_fall) of each of its timing arcs re-simulated independently on its
extracted netlist (build/pex/<cell>.spice) within 5% or 2 ps; both ends of
its input_voltage_range pass the post-layout gate.  Over the whole library:
the same regen over every cell, structure exact.  The committed Verilog is
checked in test_release_verilog.py (its cells are those with the verilog
view, some of them with no Liberty yet).
"""

import pytest
from liberty.parser import parse_liberty

import common
from axle.char import check

# the committed Liberty's figures of each cell: the cells with the liberty
# view (tests/test_cells.py checks that no such cell is left out)
FOR_CELLS = common.has_view("liberty")

LIB = common.LIB / "axle_typ_1p20V_25C.lib"
BUILT_LIB = common.BUILD / "lib" / "axle_typ_1p20V_25C.lib"
VERILOG = common.LIB / "axle.v"


def _liberty_cells(path):
    lib = parse_liberty(common.need(path, "Liberty").read_text())
    return {str(g.args[0]): g for g in lib.get_groups("cell")}


def test_committed_liberty_holds_the_cell(cell):
    assert "liberty" in cell.views
    assert cell.name in _liberty_cells(LIB), f"{cell.name} not in {LIB} (run make update)"
    assert cell.name in _liberty_cells(BUILT_LIB), f"{cell.name} not in {BUILT_LIB}"


def test_committed_liberty_of_the_cell_within_one_percent_of_rebuilt(cell):
    common.need(LIB, "committed Liberty")
    common.need(BUILT_LIB, "rebuilt Liberty")
    res = check.regen_check(LIB, BUILT_LIB, cells=[cell.name])
    assert res.ok, res


def test_whole_committed_liberty_within_one_percent_of_rebuilt():
    common.need(LIB, "committed Liberty")
    common.need(BUILT_LIB, "rebuilt Liberty")
    res = check.regen_check(LIB, BUILT_LIB)
    assert res.ok, res


def test_arcs_resimulated_on_extracted_netlist(cell, tmp_path):
    """cell_rise and cell_fall of every timing arc of the cell (a cell without
    one fails), each on its own bench run."""
    netlist = common.need(common.pex(cell), "extracted netlist")
    results = check.resim_cell(common.need(LIB, "committed Liberty"), netlist, tmp_path, cell=cell)
    print("\n".join(map(str, results)))
    assert results and all(res.ok for res in results), "\n".join(map(str, results))


def liberty_input_range(cell):
    g = _liberty_cells(LIB).get(cell.name)
    assert g is not None, f"{cell.name} not in {LIB}"
    grp = [a for a in g.attributes if a.name == "input_voltage_range"]
    assert len(grp) == 1, "no input_voltage_range"
    lo, hi = (float(x) for x in grp[0].value)
    return lo, hi


def test_input_voltage_range_is_the_descriptions(cell):
    lo, hi = liberty_input_range(cell)
    assert lo < hi
    assert [lo, hi] == [float(v) for v in cell.liberty["input_voltage_range"]]


@pytest.mark.parametrize("end", ["lo", "hi"])
def test_input_voltage_range_ends_work_after_extraction(cell, tmp_path, end):
    """Both ends of the cell's input_voltage_range in the committed Liberty pass
    the post-layout gate at both corners (typical and slow-NMOS/fast-PMOS)."""
    from axle.signoff import postlayout
    lo, hi = liberty_input_range(cell)
    v = lo if end == "lo" else hi
    netlist = common.need(common.pex(cell), "extracted netlist")
    ok, reasons, results, _ = postlayout.gate(netlist, common.need(VERILOG), tmp_path, vddl=v,
                                              cell=cell.name)
    assert ok, reasons
