"""Routed block axle_chain: flow, power grid, DRC, LVS and OpenSTA.

The sign-off (axle/signoff/block.py) runs once per session into
AXLE_BLOCK_WORK (default build/block, about 2.5 minutes on 2 cores).  With
AXLE_BLOCK_REUSE=1 an existing AXLE_BLOCK_WORK/summary.json and its files are
read instead of running again.  Each verdict is then re-judged from the run's
own files, and fed damaged copies and small made-up inputs that must fail.
"""
import common
import json
import os
import re
import shutil
from pathlib import Path

import pytest

from axle.signoff import block as B

REPO = Path(__file__).resolve().parents[1]
WORK = Path(os.environ.get("AXLE_BLOCK_WORK", REPO / "build" / "block"))


def _load(name):
    return common.load(REPO / "tests" / "cases" / f"{name}.py")


lvs_case = _load("block_lvs_case")
drc_case = _load("block_drc_case")


@pytest.fixture(scope="session")
def signoff():
    for tool in ("make", "openroad", "sta", "klayout", "yosys"):
        assert shutil.which(tool), f"{tool} missing"
    summary = WORK / "summary.json"
    if os.environ.get("AXLE_BLOCK_REUSE") == "1":
        assert summary.is_file(), f"{summary} missing (AXLE_BLOCK_REUSE=1)"
        return json.loads(summary.read_text())
    views = B.defaults()
    for k, v in views.items():
        assert Path(v).is_file(), f"{k} view {v} missing"
    return B.run(WORK, views)


# --- the product ---------------------------------------------------------------
@pytest.mark.parametrize("step", ["flow", "pdn", "cdl", "drc", "lvs", "sta"])
def test_step_passes(signoff, step):
    s = signoff["steps"].get(step)
    assert s is not None, f"step {step} did not run: {signoff.get('error')}"
    assert s["pass"], s["detail"]


def test_summary_passes(signoff):
    assert signoff["pass"] and "error" not in signoff


def test_results_rejudged(signoff):
    """The verdicts again, from the files the run left."""
    res = B.results_dir(WORK)
    assert B.flow_verdict(res)[0]
    assert B.pdn_verdict((WORK / "pdn.log").read_text())[0]
    assert B.cdl_verdict((WORK / "lvs" / f"{B.DESIGN}_routed.cdl").read_text())[0]
    (lyrdb,) = (WORK / "drc").glob("*_full.lyrdb")
    assert B.drc_verdict(lyrdb) == (True, f"0 items in {B.DRC_CATEGORIES} categories")
    (lvsdb,) = (WORK / "lvs" / "run").glob("*.lvsdb")
    assert B.lvs_verdict(lvsdb, (WORK / "lvs.log").read_text())[0]
    assert B.sta_verdict((WORK / "sta.log").read_text(), signoff["views"]["lib"])[0]


def test_vddl_is_its_own_stripe(signoff):
    """VDDL reaches the block on TopMetal1 (its own stripe), never on a Metal1 rail."""
    gds = B.results_dir(WORK) / "6_final.gds"
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(B.DESIGN)
    labels = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for s in top.shapes(li).each():
            if s.is_text() and s.text.string in B.SUPPLY_NETS:
                labels.setdefault(s.text.string, set()).add((info.layer, info.datatype))
    assert labels.get("VDDL") and all(l == 126 for l, _ in labels["VDDL"]), labels


# --- flow verdict ------------------------------------------------------------------
def _fake_results(tmp_path, n):
    for f in ("6_final.gds", "6_final.odb", "6_final.sdc"):
        (tmp_path / f).write_text("x")
    lines = "".join(f" {B.SHIFTER} u_ls_{i} (.A(a), .X(x));\n" for i in range(n))
    (tmp_path / "6_final.v").write_text(f"module {B.DESIGN} ();\n{lines}endmodule\n")
    return tmp_path


@pytest.mark.parametrize("n,ok", [(B.N_SHIFTERS, True), (B.N_SHIFTERS - 1, False),
                                  (B.N_SHIFTERS + 1, False), (0, False)])
def test_flow_verdict_counts_shifters(tmp_path, n, ok):
    assert B.flow_verdict(_fake_results(tmp_path, n))[0] == ok


def test_flow_verdict_missing_output(tmp_path):
    res = _fake_results(tmp_path, B.N_SHIFTERS)
    (res / "6_final.gds").unlink()
    assert not B.flow_verdict(res)[0]


# --- power grid verdict --------------------------------------------------------
GOOD_PDN = "".join(f"[INFO PSM-0040] All shapes on net {n} are connected.\n"
                   for n in B.SUPPLY_NETS) + "AXLE_PDN_DONE\n"


def test_pdn_verdict_good():
    assert B.pdn_verdict(GOOD_PDN)[0]


@pytest.mark.parametrize("net", B.SUPPLY_NETS)
def test_pdn_verdict_one_net_fails(net):
    bad = GOOD_PDN.replace(f"All shapes on net {net} are connected.",
                           f"Check connectivity failed on {net}.").replace(
        "[INFO PSM-0040] Check", "[ERROR PSM-0069] Check")
    assert not B.pdn_verdict(bad)[0]


def test_pdn_verdict_unfinished_or_empty():
    assert not B.pdn_verdict(GOOD_PDN.replace("AXLE_PDN_DONE", ""))[0]
    assert not B.pdn_verdict("")[0]
    assert not B.pdn_verdict("garbage \x00\n")[0]


# --- CDL verdict -------------------------------------------------------------------
def _cdl(signoff):
    return (WORK / "lvs" / f"{B.DESIGN}_routed.cdl").read_text()


def test_cdl_verdict_vddl_on_vdd_fails(signoff):
    text = _cdl(signoff)
    # one shifter's VDDL tied to VDD (the other five still right)
    bad = re.sub(rf"VDD VDDL VSS {B.SHIFTER}", f"VDD VDD VSS {B.SHIFTER}", text, count=1)
    assert bad != text and not B.cdl_verdict(bad)[0]


def test_cdl_verdict_no_vddl_port_fails(signoff):
    text = _cdl(signoff)
    head = re.search(rf"^\.SUBCKT {B.DESIGN}\b.*?(?=^[^+])", text, re.M | re.S).group(0)
    bad = text.replace(head, re.sub(r"\bVDDL\b", "", head))
    assert not B.cdl_verdict(bad)[0]
    assert not B.cdl_verdict("")[0]


# --- DRC verdict ----------------------------------------------------------------------
@pytest.mark.parametrize("cats,items,ok", [(B.DRC_CATEGORIES, 0, True),
                                           (B.DRC_CATEGORIES, 1, False),
                                           (B.DRC_CATEGORIES - 1, 0, False),
                                           (B.DRC_CATEGORIES + 1, 0, False),
                                           (0, 0, False)])
def test_drc_verdict_cases(tmp_path, cats, items, ok):
    p = drc_case.write(tmp_path / "case.lyrdb", cats, items)
    assert B.drc_verdict(p)[0] == ok


def test_drc_verdict_missing_or_garbled(tmp_path):
    assert not B.drc_verdict(tmp_path / "absent.lyrdb")[0]
    p = tmp_path / "garbled.lyrdb"
    p.write_text("<report-database><categories><category>")
    assert not B.drc_verdict(p)[0]


# --- LVS verdict -----------------------------------------------------------------------
MATCH_LOG = "INFO : Congratulations! Netlists match.\n"


CASE_CELL = "TOP"   # the circuit in tests/cases/block_lvs_case.py


def test_lvs_verdict_case_match(tmp_path):
    assert B.lvs_verdict(lvs_case.write(tmp_path / "good.lvsdb"), MATCH_LOG, CASE_CELL)[0]


def test_lvs_verdict_wrong_cell_fails(tmp_path):
    assert not B.lvs_verdict(lvs_case.write(tmp_path / "good.lvsdb"), MATCH_LOG)[0]


def test_lvs_verdict_one_net_fails(tmp_path):
    p = lvs_case.write(tmp_path / "short.lvsdb", short=True)
    ok, msg = B.lvs_verdict(p, MATCH_LOG, CASE_CELL)
    assert not ok and " net " in msg


@pytest.mark.parametrize("log", ["", "ERROR : Netlists don't match\n",
                                 MATCH_LOG + "ERROR : Netlists don't match\n"])
def test_lvs_verdict_log_fails(tmp_path, log):
    assert not B.lvs_verdict(lvs_case.write(tmp_path / "good.lvsdb"), log, CASE_CELL)[0]


def test_lvs_verdict_missing_or_garbled(tmp_path):
    assert not B.lvs_verdict(tmp_path / "absent.lvsdb", MATCH_LOG, CASE_CELL)[0]
    p = tmp_path / "garbled.lvsdb"
    p.write_text("#%lvsdb-klayout\nZ(((\n")
    assert not B.lvs_verdict(p, MATCH_LOG, CASE_CELL)[0]


def test_pin_texts_copied_to_25(tmp_path):
    import klayout.db as kdb
    ly = kdb.Layout()
    top = ly.create_cell("T")
    top.shapes(ly.layer(126, 16)).insert(kdb.Text("VDDL", 5, 5))
    top.shapes(ly.layer(126, 25)).insert(kdb.Text("VDD", 1, 1))
    src, dst = tmp_path / "a.gds", tmp_path / "b.gds"
    ly.write(str(src))
    assert B.pin_texts_to_25(src, dst) == 1
    out = kdb.Layout()
    out.read(str(dst))
    texts = {s.text.string for s in out.top_cell().shapes(out.layer(126, 25)).each()}
    assert texts == {"VDD", "VDDL"}


# --- OpenSTA and Liberty verdicts -------------------------------------------------------
def _sta_log(signoff):
    return (WORK / "sta.log").read_text()


def test_sta_verdict_error_line_fails(signoff):
    log = _sta_log(signoff)
    assert not B.sta_verdict("Error: axle.lib line 3, syntax error\n" + log,
                             signoff["views"]["lib"])[0]
    assert not B.sta_verdict("Warning 1228: level_shifter_type must be HL, LH, or HL_LH\n" + log,
                             signoff["views"]["lib"])[0]


@pytest.mark.parametrize("wns,ok", [("0.00", True), ("0.01", True), ("-0.01", False)])
def test_sta_verdict_wns(signoff, wns, ok):
    log = re.sub(r"^wns max \S+", f"wns max {wns}", _sta_log(signoff), flags=re.M)
    assert B.sta_verdict(log, signoff["views"]["lib"])[0] == ok


def test_sta_verdict_no_vddl_pg_pin_fails(signoff):
    log = _sta_log(signoff).replace(" VDDL power\n", "")
    assert not B.sta_verdict(log, signoff["views"]["lib"])[0]
    assert not B.sta_verdict(_sta_log(signoff).replace("AXLE_STA_DONE", ""),
                             signoff["views"]["lib"])[0]


def _lib_copy(tmp_path, signoff, old, new):
    text = Path(signoff["views"]["lib"]).read_text()
    assert re.search(old, text), old
    p = tmp_path / "damaged.lib"
    p.write_text(re.sub(old, new, text, count=1))
    return p


def test_liberty_verdict_real(signoff):
    assert B.liberty_verdict(signoff["views"]["lib"])[0]


@pytest.mark.parametrize("old,new", [
    (r"related_power_pin\s*:\s*\"?VDDL\"?\s*;", "related_power_pin : VDD ;"),
    (r"level_shifter_type\s*:\s*\"?LH\"?\s*;", "level_shifter_type : HL ;"),
    (r"is_level_shifter\s*:\s*\"?true\"?\s*;", ""),
    (r"input_signal_level\s*:\s*\"?VDDL\"?\s*;", "input_signal_level : VDD ;"),
    (r"cell\s*\(\s*\"?axle_lsup_1\"?\s*\)", "cell (nokit_lsup_1)"),
    (r"\{", "{ {"),
])
def test_liberty_verdict_damage_fails(tmp_path, signoff, old, new):
    assert not B.liberty_verdict(_lib_copy(tmp_path, signoff, old, new))[0]
