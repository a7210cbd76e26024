"""Committed views (lib/) against the ones `make lib` just built (build/).

The LEF has its own gate in test_lef.py; here: the Liberty figures within
the specification's 1% (or 0.5 ps) of the regenerated ones, one arc of each
edge re-simulated independently on the extracted netlist within 5% or 2 ps,
and the committed Verilog equal to the one generated from the Liberty.
"""

import pathlib

import pytest

from axle.char import check

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIB = ROOT / "lib/axle_typ_1p20V_25C.lib"
BUILT_LIB = ROOT / "build/lib/axle_typ_1p20V_25C.lib"
PEX = ROOT / "build/pex/axle_lsup_1.spice"
VERILOG = ROOT / "lib/axle.v"
BUILT_VERILOG = ROOT / "build/verilog/axle.v"


def test_committed_liberty_within_one_percent_of_rebuilt():
    assert LIB.is_file() and BUILT_LIB.is_file(), "run make lib"
    res = check.regen_check(LIB, BUILT_LIB)
    assert res.ok, res.lines


@pytest.mark.parametrize("arc", ["cell_rise", "cell_fall"])
def test_one_arc_resimulated_on_extracted_netlist(tmp_path, arc):
    assert PEX.is_file(), "run make pex"
    res = check.resim_check(LIB, PEX, tmp_path, arc=arc)
    print(res)
    assert res.ok, res


def test_committed_verilog_equals_generated():
    assert VERILOG.is_file() and BUILT_VERILOG.is_file(), "run make lib"
    assert VERILOG.read_text() == BUILT_VERILOG.read_text()


def liberty_input_range():
    from liberty.parser import parse_liberty
    lib = parse_liberty(LIB.read_text())
    for c in lib.get_groups("cell"):
        if c.args[0] == "axle_lsup_1":
            grp = [a for a in c.attributes if a.name == "input_voltage_range"]
            assert grp, "no input_voltage_range"
            lo, hi = (float(x) for x in grp[0].value)
            return lo, hi
    raise AssertionError("axle_lsup_1 not in the Liberty")


def test_input_voltage_range_is_a_range():
    lo, hi = liberty_input_range()
    assert lo < hi


@pytest.mark.parametrize("end", ["lo", "hi"])
def test_input_voltage_range_ends_work_after_extraction(tmp_path, end):
    """Both ends of the Liberty's input_voltage_range pass the post-layout
    gate at both corners (typical and slow-NMOS/fast-PMOS)."""
    from axle.signoff import postlayout
    lo, hi = liberty_input_range()
    v = lo if end == "lo" else hi
    ok, reasons, results, _ = postlayout.gate(PEX, VERILOG, tmp_path, vddl=v)
    assert ok, reasons
