"""Routed block axle_chain: flow, power grid, placement, DRC, LVS and OpenSTA.

The block uses every cell with the "block" view (or the cells given with
--cell), LANES_PER_CELL lanes of each.  The sign-off (axle/signoff/block.py)
runs once per session into AXLE_BLOCK_WORK (default BUILD/block; about 2.5
minutes: the flow on 3 cores, then DRC and LVS side by side), reading
lib/axle.lef, BUILD/lib's Liberty and each cell's BUILD/gds/<cell>.gds
(tests/common.py: LIB, BUILD).  With
AXLE_BLOCK_REUSE=1 an existing AXLE_BLOCK_WORK/summary.json and its files are
read instead of running again (its cell list must be the one asked for).
Each verdict is then re-judged from the run's own files, and fed damaged
copies and small made-up inputs that must fail; each per-cell verdict gets a
case where one cell fails while the others pass, in both cell orders.
"""
import common
import dataclasses
import json
import os
import re
import shutil
import tkinter
from pathlib import Path

import pytest

from axle.signoff import block as B

WORK = Path(os.environ.get("AXLE_BLOCK_WORK", common.BUILD / "block"))
LANES = B.LANES_PER_CELL


def _case(name):
    return common.load(common.CASES / f"{name}.py")


lvs_case = _case("block_lvs_case")
drc_case = _case("block_drc_case")
netlist_case = _case("block_netlist_case")
liberty_case = _case("block_liberty_case")
lane_case = _case("block_lane_case")

# every cell with the block view: the per-cell made-up cases use them all
ALL = B.block_cells()
ONE_FAILS = [(c.name, order) for c in ALL for order in ("listed", "reversed")]
# the cells with a Liberty view (the Liberty and report_lib_cell verdicts read
# them), the flops (lanes of their own, no kit flop behind them)
LIB_CELLS = [c for c in ALL if "liberty" in c.views]
LIB_ONE_FAILS = [(c.name, order) for c in LIB_CELLS for order in ("listed", "reversed")]
FLOPS = [c for c in ALL if c.kind == "flip-flop"]
SHIFTERS = [c for c in ALL if c.kind == "level shifter"]


def _ordered(order, cells=ALL):
    return list(cells) if order == "listed" else list(reversed(cells))


def test_per_cell_cases_have_two_cells():
    """The one-cell-fails cases need another cell that passes; the flop-lane
    cases need a flop."""
    assert len(ALL) >= 2, [c.name for c in ALL]
    assert len(LIB_CELLS) >= 2, [c.name for c in LIB_CELLS]
    assert FLOPS, [c.name for c in ALL]


# --- the product ---------------------------------------------------------------
@pytest.fixture(scope="session")
def chosen(request):
    return B.block_cells(request.config.getoption("cell"))


@pytest.fixture(scope="session")
def signoff(chosen):
    for tool in ("make", "openroad", "sta", "klayout", "yosys"):
        assert shutil.which(tool), f"{tool} missing"
    summary = WORK / "summary.json"
    if os.environ.get("AXLE_BLOCK_REUSE") == "1":
        assert summary.is_file(), f"{summary} missing (AXLE_BLOCK_REUSE=1)"
        s = json.loads(summary.read_text())
        assert s.get("cells") == [c.name for c in chosen], (s.get("cells"), "asked for",
                                                             [c.name for c in chosen])
        assert s.get("lanes_per_cell") == LANES, s.get("lanes_per_cell")
        return s
    views = B.defaults(build=common.BUILD, lib_dir=common.LIB, chosen=chosen)
    return B.run(WORK, views, chosen)       # its flow step reports missing views


@pytest.mark.parametrize("step", ["flow", "pdn", "place", "cdl", "drc", "lvs", "sta"])
def test_step_passes(signoff, step):
    s = signoff["steps"].get(step)
    assert s is not None, f"step {step} did not run: {signoff.get('error')}"
    assert s["pass"], s["detail"]


def test_summary_passes(signoff):
    assert signoff["pass"] and "error" not in signoff


def test_results_rejudged(signoff, chosen):
    """The verdicts again, from the files the run left."""
    res = B.results_dir(WORK)
    assert B.flow_verdict(res, chosen)[0]
    pdn_log = (WORK / "pdn.log").read_text()
    assert B.pdn_verdict(pdn_log)[0]
    assert B.place_verdict(pdn_log, chosen)[0]
    assert B.cdl_verdict((WORK / "lvs" / f"{B.DESIGN}_routed.cdl").read_text(), chosen)[0]
    (lyrdb,) = (WORK / "drc").glob("*_full.lyrdb")
    assert B.drc_verdict(lyrdb) == (True, f"0 items in {B.DRC_CATEGORIES} categories")
    (lvsdb,) = (WORK / "lvs" / "run").glob("*.lvsdb")
    assert B.lvs_verdict(lvsdb, (WORK / "lvs.log").read_text())[0]
    assert B.sta_verdict((WORK / "sta.log").read_text(), signoff["views"]["lib"], chosen)[0]


def test_sta_read_the_parasitics(signoff):
    """OpenSTA timed the block with the flow's SPEF (a missing one fails the flow step)."""
    script = (WORK / "sta.tcl").read_text().splitlines()
    spef = B.results_dir(WORK) / "6_final.spef"
    assert f"read_spef {spef}" in script and spef.is_file()


def test_generated_chain_uses_every_cell(signoff, chosen):
    """The run's Verilog is the chain generated from the cell list."""
    text = (WORK / "design" / f"{B.DESIGN}.v").read_text()
    assert text == B.chain_verilog(chosen)
    for c in chosen:
        assert len(re.findall(rf"^\s*{c.name} u_ls_\d+ ", text, re.M)) == LANES, c.name
    assert len(re.findall(r"\.Q_N\(cap_n\[\d+\]\)", text)) == LANES * len(chosen)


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


# --- the cell list and the generated chain ----------------------------------------
def test_default_cells_are_the_block_view():
    from axle import cells
    assert [c.name for c in B.block_cells()] == [c.name for c in cells.with_view("block")]


def test_block_cells_refuses_bad_lists(monkeypatch):
    from axle import cells
    with pytest.raises(cells.CellError):
        B.block_cells(["nokit_lsup_1"])
    with pytest.raises(cells.CellError):
        B.block_cells([ALL[0].name, ALL[0].name])
    c = SHIFTERS[0]
    odd = {
        "no block view": dataclasses.replace(c, views=tuple(v for v in c.views if v != "block")),
        "a shifter called a flop": dataclasses.replace(c, kind="flip-flop"),
        "a bench reference": dataclasses.replace(c, kind="bench reference"),
        "input on VDD": dataclasses.replace(c, pins=tuple(
            dataclasses.replace(p, domain="VDD") if p.role == "data input" else p for p in c.pins)),
        "two inputs": dataclasses.replace(c, pins=c.pins + (cells.Pin("B", "input", "VDDL",
                                                                      "data input"),)),
        "no low supply": dataclasses.replace(c, pins=tuple(p for p in c.pins
                                                           if p.role != "low supply")),
    }
    for what, cell in odd.items():
        monkeypatch.setattr(B.axle_cells, "load", lambda name, cell=cell: cell)
        with pytest.raises(cells.CellError):
            B.block_cells([c.name])
            pytest.fail(what)


def _flop_bad(what):
    """A copy of the first flop's description with one thing a lane needs wrong."""
    f = FLOPS[0]
    pins = list(f.pins)
    role = lambda r: [i for i, p in enumerate(pins) if p.role == r]
    if what == "D on VDD":
        pins[role("data input")[0]] = dataclasses.replace(pins[role("data input")[0]], domain="VDD")
    elif what == "no Q_N":
        qn = [p.name for p in f.outputs if f.function[p.name] == "IQN"][0]
        return dataclasses.replace(f, pins=tuple(p for p in pins if p.name != qn),
                                   function={k: v for k, v in f.function.items() if k != qn})
    elif what == "both outputs IQ":
        return dataclasses.replace(f, function={k: "IQ" for k in f.function})
    elif what == "no reset":
        return dataclasses.replace(f, pins=tuple(p for p in pins if p.role != "reset"))
    elif what == "no clock":
        return dataclasses.replace(f, pins=tuple(p for p in pins if p.role != "clock"))
    elif what == "clock on VDDL":
        pins[role("clock")[0]] = dataclasses.replace(pins[role("clock")[0]], domain="VDDL")
    elif what == "two data inputs":
        pins.append(B.axle_cells.Pin("D2", "input", "VDDL", "data input"))
    return dataclasses.replace(f, pins=tuple(pins))


@pytest.mark.parametrize("what", ["D on VDD", "no Q_N", "both outputs IQ", "no reset",
                                  "no clock", "clock on VDDL", "two data inputs"])
def test_block_cells_refuses_a_flop_without_a_lane(monkeypatch, what):
    from axle import cells
    bad = _flop_bad(what)
    monkeypatch.setattr(B.axle_cells, "load", lambda name: bad)
    with pytest.raises(cells.CellError):
        B.block_cells([bad.name])
    with pytest.raises(cells.CellError):
        B.chain_verilog([bad] + SHIFTERS)


def test_chain_verilog_lanes():
    text = B.chain_verilog(ALL)
    n = LANES * len(ALL)
    assert f"input  wire [{n - 1}:0] d_l" in text
    for i, c in enumerate(ALL):
        names = re.findall(rf"^\s*{c.name} u_ls_(\d+) ", text, re.M)
        assert [int(k) for k in names] == list(range(i * LANES, (i + 1) * LANES))
    # a kit flop behind each shifter lane only; every lane's Q_N is used
    assert len(re.findall(rf"^\s*{B.KIT_FLOP} u_cap_\d+ .*\.Q_N\(", text, re.M)) == \
        LANES * len(SHIFTERS)
    assert len(re.findall(r"\(cap_n\[\d+\]\)", text)) == n
    assert f"cap ^ {{cap_n[{n - 2}:0], cap_n[{n - 1}]}}" in text
    with pytest.raises(ValueError):
        B.chain_verilog(ALL[:1], lanes=1)


def _lanes(text, cell):
    """{lane: {pin: net}} of each instance of the cell in the chain's Verilog."""
    out = {}
    for i, conns in re.findall(rf"^\s*{cell.name} u_ls_(\d+) \((.*)\);$", text, re.M):
        out[int(i)] = dict(re.findall(r"\.(\w+)\(([^)]*)\)", conns))
    return out


@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_chain_flop_lanes(order):
    """Each flop lane: D straight from its VDDL-side input d_l[i] (no shifter,
    no kit flop in the lane), CLK on clk, RESET_B on rst_n, Q and Q_N both to
    the stage; every pin of the description connected.  The flop, having no
    Liberty, is declared a black box with its data pins."""
    cells = _ordered(order)
    text = B.chain_verilog(cells)
    for f in FLOPS:
        lanes = _lanes(text, f)
        assert len(lanes) == LANES, lanes
        data = [p for p in f.pins if p.role not in B.ROLE_NET]
        for i, conn in lanes.items():
            assert set(conn) == {p.name for p in data}, conn
            for p in data:
                want = {"data input": f"d_l[{i}]", "clock": "clk", "reset": "rst_n"}.get(
                    p.role, {"IQ": f"cap[{i}]", "IQN": f"cap_n[{i}]"}.get(f.function.get(p.name)))
                assert conn[p.name] == want, (i, p, conn)
            assert not re.search(rf"u_cap_{i} ", text), i
            assert f"d_h[{i}]" not in text, i
        if "liberty" not in f.views:
            box = re.search(rf"\(\* blackbox \*\)\nmodule {f.name} \((.*)\);\n(.*?)endmodule",
                            text, re.S)
            assert box and box.group(1).split(", ") == [p.name for p in data], text
            assert box.group(2).split() == " ".join(f"{p.direction} {p.name};"
                                                    for p in data).split()
    for c in SHIFTERS:
        for i, conn in _lanes(text, c).items():
            assert conn == {c.inputs[0].name: f"d_l[{i}]", c.outputs[0].name: f"d_h[{i}]"}
            assert re.search(rf"{B.KIT_FLOP} u_cap_{i} \(.CLK\(clk\), .D\(d_h\[{i}\]\)", text)
    assert "blackbox" not in B.chain_verilog(SHIFTERS)


def test_chain_flop_pins_by_role():
    """The chain takes a flop's pins by role and its outputs by function: with
    every data pin renamed and the outputs listed the other way round in a copy
    of the description, the lanes follow the copy."""
    f = FLOPS[0]
    new = {p.name: f"{p.name}_R" for p in f.pins if p.role not in B.ROLE_NET}
    pins = tuple(dataclasses.replace(p, name=new.get(p.name, p.name)) for p in f.pins)
    outs = [i for i, p in enumerate(pins) if p.role == "data output"]
    pins = list(pins)
    pins[outs[0]], pins[outs[1]] = pins[outs[1]], pins[outs[0]]
    copy = dataclasses.replace(f, pins=tuple(pins),
                               function={new[k]: v for k, v in f.function.items()})
    text = B.chain_verilog([copy] + SHIFTERS)
    lanes = _lanes(text, copy)
    assert len(lanes) == LANES
    iq = [new[k] for k, v in f.function.items() if v == "IQ"][0]
    iqn = [new[k] for k, v in f.function.items() if v == "IQN"][0]
    for i, conn in lanes.items():
        assert conn[iq] == f"cap[{i}]" and conn[iqn] == f"cap_n[{i}]", conn
        assert conn[new[f.inputs[0].name]] == f"d_l[{i}]"
        assert conn[new[f.pins_of("clock")[0].name]] == "clk"
        assert conn[new[f.pins_of("reset")[0].name]] == "rst_n"


@pytest.mark.parametrize("n,height", [(1, 150.0), (7, 150.0), (8, 165.12), (9, 180.24)])
def test_die_grows_for_the_column(n, height):
    """One R0 double-height row per shifter above the first: 150 um holds 8 R0
    rows (7 shifters); the 8th shifter grows the die by two rows."""
    assert B.die_height(n) == pytest.approx(height)
    assert B.r0_rows(height) >= n + 1
    if height > B.DIE_WIDTH:
        assert B.r0_rows(height - 2 * 7.56) < n + 1


def test_r0_rows_of_the_default_die():
    # the floorplan of a 150 um die: core 18.9 .. 132.3 um, 15 double rows, 8 R0
    assert B.r0_rows(150.0) == 8
    assert B.r0_rows(0.0) == 0


def _views(tmp_path, cells):
    """View files of these cells, all there (files are judged for existence only)."""
    views = {"lef": tmp_path / "a.lef", "lib": tmp_path / "a.lib",
             "gds": {c.name: tmp_path / f"{c.name}.gds" for c in cells},
             "cdl": {c.name: c.cdl for c in cells}}
    for p in [views["lef"], views["lib"]] + list(views["gds"].values()):
        p.write_text("x")
    return views


@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_views_problems_all_there(tmp_path, order):
    assert B.views_problems(_views(tmp_path, _ordered(order)), _ordered(order)) == []


@pytest.mark.parametrize("kind", ["lef", "lib"])
def test_views_problems_library_view_missing(tmp_path, kind):
    views = _views(tmp_path, ALL)
    views[kind].unlink()
    bad = B.views_problems(views, ALL)
    assert len(bad) == 1 and str(views[kind]) in bad[0], bad


@pytest.mark.parametrize("bad,order", ONE_FAILS)
@pytest.mark.parametrize("kind", ["gds", "cdl"])
def test_views_problems_one_cell_missing(tmp_path, bad, order, kind):
    cells = _ordered(order)
    views = _views(tmp_path, cells)
    if kind == "gds":
        views["gds"][bad].unlink()
    else:
        views["cdl"][bad] = tmp_path / "absent.cdl"
    found = B.views_problems(views, cells)
    assert len(found) == 1 and found[0].startswith(f"{bad} {kind} "), found


@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_cell_list_reaches_the_flow(tmp_path, order):
    """The flow's DONT_USE_CELLS, ADDITIONAL_GDS, VERILOG_FILES and die come
    from the cell list (block/config.mk reads AXLE_*; the Tcl reads AXLE_SHIFTERS)."""
    cells = _ordered(order)
    views = B.defaults(build=tmp_path / "build", lib_dir=tmp_path / "lib", chosen=cells)
    env = B.flow_env(tmp_path / "run", views, cells)
    v = common.flow_vars(["DONT_USE_CELLS", "ADDITIONAL_GDS", "GDS_FILES", "VERILOG_FILES",
                          "DIE_AREA", "CORE_AREA", "ADDITIONAL_LEFS", "ADDITIONAL_TYP_LIBS"], env)
    for c in cells:
        assert c.name in v["DONT_USE_CELLS"], c.name
        assert str(tmp_path / "build" / "gds" / f"{c.name}.gds") in v["GDS_FILES"], c.name
    assert v["ADDITIONAL_GDS"] == [str(tmp_path / "build" / "gds" / f"{c.name}.gds") for c in cells]
    assert env["AXLE_SHIFTERS"].split() == [c.name for c in cells]
    # every cell's one VDDL-domain input, by its description (keep_shifters.tcl)
    assert env["AXLE_VDDL_INPUTS"].split() == [f"{c.name}/{c.inputs[0].name}" for c in cells]
    assert v["VERILOG_FILES"] == [str(tmp_path / "run" / "design" / f"{B.DESIGN}.v")]
    assert v["DIE_AREA"] == B.floorplan(LANES * len(cells))[0].split()
    assert v["CORE_AREA"] == B.floorplan(LANES * len(cells))[1].split()
    assert v["ADDITIONAL_LEFS"] == [str(tmp_path / "lib" / "axle.lef")]
    assert v["ADDITIONAL_TYP_LIBS"] == [str(tmp_path / "build" / "lib" / B.LIBERTY_NAME)]


def test_grown_die_reaches_the_flow(tmp_path):
    views = B.defaults(build=tmp_path, lib_dir=tmp_path, chosen=ALL)
    env = B.flow_env(tmp_path, views, ALL, lanes=8)        # more shifters than 150 um holds
    v = common.flow_vars(["DIE_AREA", "CORE_AREA"], env)
    assert v["DIE_AREA"] == ["0", "0", "150", f"{B.die_height(8 * len(ALL)):g}"]
    assert float(v["DIE_AREA"][3]) > B.DIE_WIDTH


# --- VDDL stripe over every track (block/vddl_span.tcl, run by Tcl) ---------------
@pytest.fixture(scope="module")
def span_tcl():
    tcl = tkinter.Tcl()
    tcl.eval(f"source {{{common.ROOT / 'block' / 'vddl_span.tcl'}}}")
    return tcl


@pytest.mark.parametrize("spans,common_span", [
    ([(0, 100), (10, 90)], (10, 90)),            # one inside the other
    ([(0, 100), (50, 200)], (50, 100)),          # wide cell to the right
    ([(0, 100), (0, 60), (0, 80)], (0, 60)),     # left-aligned, three widths
])
@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_common_span_both_orders(span_tcl, spans, common_span, order):
    spans = spans if order == "listed" else list(reversed(spans))
    arg = " ".join(f"{{{a} {b}}}" for a, b in spans)
    got = tuple(int(v) for v in span_tcl.eval(f"axle_common_span {{{arg}}}").split())
    assert got == common_span


@pytest.mark.parametrize("spans,width,ok", [
    ([(0, 100), (0, 60)], 60, True),
    ([(0, 100), (0, 60)], 61, False),
    ([(0, 100), (50, 200)], 50, True),
    ([(0, 100), (50, 200)], 51, False),
    ([(0, 10), (20, 30)], 1, False),             # disjoint
    ([], 1, False),
])
def test_stripe_centre_limit(span_tcl, spans, width, ok):
    arg = " ".join(f"{{{a} {b}}}" for a, b in spans)
    if ok:
        lo, hi = max(a for a, _ in spans), min(b for _, b in spans)
        assert float(span_tcl.eval(f"axle_stripe_centre {{{arg}}} {width}")) == (lo + hi) / 2
    else:
        with pytest.raises(tkinter.TclError):
            span_tcl.eval(f"axle_stripe_centre {{{arg}}} {width}")


# --- flow verdict ------------------------------------------------------------------
@pytest.mark.parametrize("n,ok", [(LANES, True), (LANES - 1, False), (LANES + 1, False), (0, False)])
def test_flow_verdict_counts_shifters(tmp_path, n, ok):
    res = netlist_case.results(tmp_path, [(c.name, n) for c in ALL])
    assert B.flow_verdict(res, ALL)[0] == ok


@pytest.mark.parametrize("bad,order", ONE_FAILS)
@pytest.mark.parametrize("delta", [-1, +1])
def test_flow_verdict_one_cell_off(tmp_path, bad, order, delta):
    cells = _ordered(order)
    res = netlist_case.results(tmp_path, [(c.name, LANES + (delta if c.name == bad else 0))
                                          for c in cells])
    ok, msg = B.flow_verdict(res, cells)
    assert not ok and bad in msg
    assert all(c.name not in msg for c in cells if c.name != bad), msg


# every result a later step reads: the merged GDS (DRC, LVS), the database
# (pdn, place, cdl), the netlist, constraints and parasitics (OpenSTA)
FLOW_OUTPUTS = ["6_final.gds", "6_final.odb", "6_final.v", "6_final.sdc", "6_final.spef"]


def test_flow_verdict_all_outputs_pass(tmp_path):
    assert sorted(B.FLOW_OUTPUTS) == sorted(FLOW_OUTPUTS)
    res = netlist_case.results(tmp_path, [(c.name, LANES) for c in ALL])
    assert sorted(p.name for p in res.iterdir()) == sorted(FLOW_OUTPUTS)
    assert B.flow_verdict(res, ALL)[0]


@pytest.mark.parametrize("name", FLOW_OUTPUTS)
def test_flow_verdict_missing_output(tmp_path, name):
    res = netlist_case.results(tmp_path, [(c.name, LANES) for c in ALL])
    (res / name).unlink()
    ok, msg = B.flow_verdict(res, ALL)
    assert not ok and name in msg, msg


def test_flow_verdict_garbled(tmp_path):
    res = netlist_case.results(tmp_path, [(c.name, LANES) for c in ALL])
    (res / "6_final.v").write_text("\x00garbage\n")
    assert not B.flow_verdict(res, ALL)[0]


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


# --- placement verdict -------------------------------------------------------------
STRIPE = (45.22, 47.42)            # x range of the VDDL stripe, um
# its y range: over the column of LANES instances of every cell (132.52 for six)
STRIPE_Y = (18.68, round(132.52 + 15.12 * (LANES * len(ALL) - 6), 6))
TRACK_H = 0.3                      # height of a shifter's Metal2 VDDL track


def _place_log(cells, bad=None, what=None, x0=40.8, x1=None):
    """Dump lines as step_pdn's script prints them, tracks of unequal widths;
    `bad` cell's first instance gets `what` wrong."""
    lines, i = [], 0
    for c in cells:
        for k in range(LANES):
            orient, row = "R0", "R0"
            t0, t1 = x0, x1 if x1 is not None else 51.84 + 2.4 * ALL.index(c)
            y = 33.24 + 15.12 * i
            n_tracks = 1
            if c.name == bad and k == 0:
                if what == "orient":
                    orient = "MX"
                elif what == "row":
                    row = "MX"
                elif what == "off_row":
                    row = "none"
                elif what == "track_left":      # track ends just inside the stripe
                    t1 = round(STRIPE[1] - 0.01, 6)
                elif what == "track_right":     # track starts just inside the stripe
                    t0 = round(STRIPE[0] + 0.01, 6)
                elif what == "track_above":     # track far above the stripe's end
                    y = round(STRIPE_Y[1] + 7.48, 6)
                elif what == "track_below_start":   # track starts 0.01 below the stripe
                    y = round(STRIPE_Y[0] - 0.01, 6)
                elif what == "track_past_end":      # track ends 0.01 above the stripe
                    y = round(STRIPE_Y[1] + 0.01 - TRACK_H, 6)
                elif what == "track_at_start":      # track's bottom edge on the stripe's
                    y = STRIPE_Y[0]
                elif what == "track_at_end":        # track's top edge on the stripe's
                    y = round(STRIPE_Y[1] - TRACK_H, 6)
                elif what in ("no_track", "two_tracks"):
                    n_tracks = 0 if what == "no_track" else 2
                elif what == "missing":
                    i += 1
                    continue
            lines.append(f"AXLE_SHIFTER u_ls_{i} {c.name} {orient} {row}")
            lines += [f"AXLE_TRACK u_ls_{i} {t0} {t1} {y} {round(y + TRACK_H, 6)}"] * n_tracks
            i += 1
    lines.append(f"AXLE_VDDL_STRIPE {STRIPE[0]} {STRIPE[1]} {STRIPE_Y[0]} {STRIPE_Y[1]}")
    return "\n".join(lines + ["AXLE_PLACE_DONE", ""])


@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_place_verdict_good(order):
    cells = _ordered(order)
    assert B.place_verdict(_place_log(cells), cells)[0]


def test_place_verdict_track_edges_at_the_stripe_pass():
    assert B.place_verdict(_place_log(ALL, x0=STRIPE[0]), ALL)[0]
    assert B.place_verdict(_place_log(ALL, x1=STRIPE[1]), ALL)[0]


@pytest.mark.parametrize("edge,order", [(c.name, order) for c in ALL
                                        for order in ("listed", "reversed")])
@pytest.mark.parametrize("what", ["track_at_start", "track_at_end"])
def test_place_verdict_track_y_edge_at_the_stripe_passes(edge, order, what):
    """A track edge exactly on each y end of the stripe is under it (the cases
    0.01 um past each end fail in test_place_verdict_one_cell_fails)."""
    cells = _ordered(order)
    log = _place_log(cells, edge, what)
    tracks = [[float(v) for v in l.split()[2:]] for l in log.splitlines()
              if l.startswith("AXLE_TRACK ")]
    if what == "track_at_start":
        assert sum(t[2] == STRIPE_Y[0] for t in tracks) == 1, tracks
    else:
        assert sum(t[3] == STRIPE_Y[1] for t in tracks) == 1, tracks
    ok, msg = B.place_verdict(log, cells)
    assert ok, msg


@pytest.mark.parametrize("bad,order", ONE_FAILS)
@pytest.mark.parametrize("what", ["orient", "row", "off_row", "track_left", "track_right",
                                  "track_above", "track_below_start", "track_past_end",
                                  "no_track", "two_tracks", "missing"])
def test_place_verdict_one_cell_fails(bad, order, what):
    cells = _ordered(order)
    ok, msg = B.place_verdict(_place_log(cells, bad, what), cells)
    assert not ok and bad in msg, msg


def test_place_verdict_no_stripe_unfinished_or_garbled():
    log = _place_log(ALL)
    assert not B.place_verdict(re.sub(r"^AXLE_VDDL_STRIPE.*\n", "", log, flags=re.M), ALL)[0]
    assert not B.place_verdict(log.replace("AXLE_PLACE_DONE", ""), ALL)[0]
    assert not B.place_verdict(log.replace(" 40.8 ", " forty ", 1), ALL)[0]
    assert not B.place_verdict(log.replace("AXLE_SHIFTER u_ls_0 ", "AXLE_SHIFTER ", 1), ALL)[0]
    assert not B.place_verdict(log + "AXLE_TRACK u_ls_99 40.8 51.84 1 1.3\n", ALL)[0]
    assert not B.place_verdict("", ALL)[0]


# --- CDL verdict -------------------------------------------------------------------
def _cdl(signoff):
    return (WORK / "lvs" / f"{B.DESIGN}_routed.cdl").read_text()


def test_cdl_verdict_vddl_on_vdd_fails(signoff, chosen):
    """One shifter's VDDL tied to VDD (every other one still right)."""
    text = _cdl(signoff)
    joined = re.sub(r"\n\+", " ", text)
    c = chosen[0]
    line = re.search(rf"^X\S+ .* {c.name}\s*$", joined, re.M).group(0)
    words = line.split()
    idx = 1 + c.ports.index(c.pins_of("low supply")[0].name)
    assert words[idx] == "VDDL", line
    bad = joined.replace(line, " ".join(words[:idx] + ["VDD"] + words[idx + 1:]), 1)
    assert bad != joined and not B.cdl_verdict(bad, chosen)[0]


def test_cdl_verdict_reads_the_description_order(signoff, chosen):
    """The verdict takes each cell's port order from its description: with
    VDD and VDDL swapped in a copy of the description, the real netlist fails."""
    c = chosen[0]
    pins = list(c.pins)
    i, j = c.ports.index("VDD"), c.ports.index("VDDL")
    pins[i], pins[j] = pins[j], pins[i]
    swapped = dataclasses.replace(c, pins=tuple(pins))
    assert not B.cdl_verdict(_cdl(signoff), [swapped] + list(chosen[1:]))[0]


def test_cdl_verdict_no_vddl_port_fails(signoff, chosen):
    text = _cdl(signoff)
    head = re.search(rf"^\.SUBCKT {B.DESIGN}\b.*?(?=^[^+])", text, re.M | re.S).group(0)
    bad = text.replace(head, re.sub(r"\bVDDL\b", "", head))
    assert not B.cdl_verdict(bad, chosen)[0]
    assert not B.cdl_verdict("", chosen)[0]


@pytest.mark.parametrize("order", ["listed", "reversed"])
@pytest.mark.parametrize("wrap", [False, True])
def test_cdl_verdict_case_good(order, wrap):
    cells = _ordered(order)
    ok, msg = B.cdl_verdict(lane_case.routed_cdl(cells, LANES, wrap=wrap), cells)
    assert ok, msg


@pytest.mark.parametrize("bad,order", ONE_FAILS)
@pytest.mark.parametrize("wrong", [("VDDL", "VDD"), ("VDDL", "VSS"), ("VDD", "VDDL"),
                                   ("VSS", "VDD")])
def test_cdl_verdict_one_cell_supply_wrong(bad, order, wrong):
    cells = _ordered(order)
    text = lane_case.routed_cdl(cells, LANES, wrong=(bad,) + wrong)
    ok, msg = B.cdl_verdict(text, cells)
    assert not ok and bad in msg, msg


@pytest.mark.parametrize("bad,order", ONE_FAILS)
@pytest.mark.parametrize("delta", [-1, +1])
def test_cdl_verdict_one_cell_count_off(bad, order, delta):
    cells = _ordered(order)
    text = lane_case.routed_cdl(cells, LANES, count=(bad, LANES + delta))
    ok, msg = B.cdl_verdict(text, cells)
    assert not ok and bad in msg, msg


def _data_pins(names):
    """(cell, pin) for every pin of these cells that is neither a supply nor
    the VDDL-domain input: each must reach another pin."""
    return [(c.name, p.name) for c in ALL if c.name in names for p in c.pins
            if p.role not in B.ROLE_NET and p not in c.inputs]


@pytest.mark.parametrize("order", ["listed", "reversed"])
@pytest.mark.parametrize("bad,pin", _data_pins([c.name for c in ALL]))
def test_cdl_verdict_one_pin_dangling(order, bad, pin):
    """One instance's pin (a flop's Q_N among them) on a net of its own, every
    other pin used: the chain misses that pin, and the verdict names it."""
    cells = _ordered(order)
    ok, msg = B.cdl_verdict(lane_case.routed_cdl(cells, LANES, dangling=(bad, pin)), cells)
    assert not ok and bad in msg and f"{pin} on " in msg, msg


@pytest.mark.parametrize("bad,order", ONE_FAILS)
@pytest.mark.parametrize("net", ["n_inner\\[0\\]", "VDDL", "VDD"])
def test_cdl_verdict_vddl_input_not_from_a_port(bad, order, net):
    """A VDDL-domain input fed from an inner net (a buffer between) or a supply fails."""
    cells = _ordered(order)
    c = next(c for c in cells if c.name == bad)
    text = lane_case.routed_cdl(cells, LANES, wrong=(bad, c.inputs[0].name, net))
    ok, msg = B.cdl_verdict(text, cells)
    assert not ok and bad in msg, msg


def test_cdl_verdict_flop_q_n_cut(signoff, chosen):
    """The routed netlist with one flop's Q_N moved to a net of its own fails;
    the real one passes (test_results_rejudged)."""
    flops = [c for c in chosen if c.kind == "flip-flop"]
    assert flops, [c.name for c in chosen]
    f = flops[0]
    qn = [p for p in f.outputs if f.function[p.name] == "IQN"][0]
    joined = re.sub(r"\n\+", " ", _cdl(signoff))
    line = re.search(rf"^X\S+ .* {f.name}\s*$", joined, re.M).group(0)
    words = line.split()
    idx = 1 + f.ports.index(qn.name)
    bad = joined.replace(line, " ".join(words[:idx] + ["q_n_cut"] + words[idx + 1:]), 1)
    assert bad != joined
    ok, msg = B.cdl_verdict(bad, chosen)
    assert not ok and f"{qn.name} on q_n_cut" in msg, msg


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


def test_sta_verdict_error_line_fails(signoff, chosen):
    log = _sta_log(signoff)
    assert not B.sta_verdict("Error: axle.lib line 3, syntax error\n" + log,
                             signoff["views"]["lib"], chosen)[0]
    assert not B.sta_verdict("Warning 1228: level_shifter_type must be HL, LH, or HL_LH\n" + log,
                             signoff["views"]["lib"], chosen)[0]


@pytest.mark.parametrize("wns,ok", [("0.00", True), ("0.01", True), ("-0.01", False)])
def test_sta_verdict_wns(signoff, chosen, wns, ok):
    log = re.sub(r"^wns max \S+", f"wns max {wns}", _sta_log(signoff), flags=re.M)
    assert B.sta_verdict(log, signoff["views"]["lib"], chosen)[0] == ok


def test_sta_verdict_no_vddl_pg_pin_fails(signoff, chosen):
    log = _sta_log(signoff).replace(" VDDL power\n", "", 1)
    assert not B.sta_verdict(log, signoff["views"]["lib"], chosen)[0]
    assert not B.sta_verdict(_sta_log(signoff).replace("AXLE_STA_DONE", ""),
                             signoff["views"]["lib"], chosen)[0]
    assert not B.sta_verdict("", signoff["views"]["lib"], chosen)[0]


UNTIMED_NAMES = [c.name for c in B.untimed(ALL)]
UNTIMED_INSTS = {n: [f"u_ls_{k}" for k in range(LANES)] for n in UNTIMED_NAMES}
UNTIMED_FANOUT = [(f"u_ls_0/{p}", f"stage[{k}]/D") for k, p in enumerate(("Q", "Q_N"))]
UNTIMED_ENDPOINTS = ["stage[1]/D"]


def _untimed_sta_log(cells, names=UNTIMED_NAMES, insts=UNTIMED_INSTS, fanout=UNTIMED_FANOUT,
                     endpoints=UNTIMED_ENDPOINTS, drop=None):
    """report_lib_cell of the Liberty cells, then the black-box lines of the others."""
    log = liberty_case.sta_log([c.name for c in cells if c in LIB_CELLS], drop=drop)
    extra = lane_case.untimed_log(names, insts, fanout, endpoints)
    return log.replace("wns max", "\n".join(extra + ["wns max"]), 1)


def test_untimed_cells_are_those_without_liberty():
    assert UNTIMED_NAMES == [c.name for c in ALL if "liberty" not in c.views]
    assert UNTIMED_NAMES, "no cell of the block lacks a Liberty view: the black-box cases test nothing"


@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_sta_verdict_case_good(tmp_path, order):
    """Passes, and says plainly what is not timed: the flops, by instance, and
    the endpoints with no timed path."""
    cells = _ordered(order)
    lib = liberty_case.liberty(tmp_path / "case.lib", [c.name for c in LIB_CELLS])
    ok, msg = B.sta_verdict(_untimed_sta_log(cells), lib, cells)
    assert ok, msg
    for n in UNTIMED_NAMES:
        assert msg.startswith("NOT TIMED") and f"{n} u_ls_0 u_ls_1 u_ls_2" in msg, msg
    assert "stage[1]/D" in msg and "wns covers the timed paths only" in msg, msg


def test_sta_verdict_shifters_alone_have_no_untimed_part(tmp_path):
    lib = liberty_case.liberty(tmp_path / "case.lib", [c.name for c in LIB_CELLS])
    ok, msg = B.sta_verdict(liberty_case.sta_log([c.name for c in LIB_CELLS]), lib, LIB_CELLS)
    assert ok and "NOT TIMED" not in msg, msg


@pytest.mark.parametrize("what", ["no black box", "black box of a Liberty cell",
                                  "endpoint outside the fanout", "instance missing",
                                  "endpoint list short", "garbled untimed line"])
def test_sta_verdict_untimed_part_fails(tmp_path, what):
    """What OpenSTA could not time must be the cells without Liberty and only
    them: each damage fails."""
    lib = liberty_case.liberty(tmp_path / "case.lib", [c.name for c in LIB_CELLS])
    if what == "no black box":
        log = _untimed_sta_log(ALL)
        log = "\n".join(l for l in log.splitlines() if "Creating black box" not in l)
    elif what == "black box of a Liberty cell":
        log = _untimed_sta_log(ALL, names=UNTIMED_NAMES + [LIB_CELLS[0].name])
    elif what == "endpoint outside the fanout":
        log = _untimed_sta_log(ALL, endpoints=UNTIMED_ENDPOINTS + ["stage[7]/D"])
    elif what == "instance missing":
        log = _untimed_sta_log(ALL, insts={n: v[:-1] for n, v in UNTIMED_INSTS.items()})
    elif what == "endpoint list short":
        log = _untimed_sta_log(ALL).replace("There are 1 unconstrained", "There are 2 unconstrained")
    else:
        log = _untimed_sta_log(ALL).replace("AXLE_UNTIMED_FANOUT u_ls_0/Q ", "AXLE_UNTIMED_FANOUT ", 1)
    assert not B.sta_verdict(log, lib, ALL)[0]


def test_sta_verdict_unconstrained_endpoint_without_untimed_cells_fails(tmp_path):
    lib = liberty_case.liberty(tmp_path / "case.lib", [c.name for c in LIB_CELLS])
    log = liberty_case.sta_log([c.name for c in LIB_CELLS]).replace(
        "wns max", "Warning: There are 1 unconstrained endpoints.\n  stage[1]/D\nwns max", 1)
    assert not B.sta_verdict(log, lib, LIB_CELLS)[0]


@pytest.mark.parametrize("bad,order", LIB_ONE_FAILS)
@pytest.mark.parametrize("line", [" VDDL power", " VDD power", " VSS ground", None])
def test_sta_verdict_one_cell_fails(tmp_path, bad, order, line):
    cells = _ordered(order)
    lib = liberty_case.liberty(tmp_path / "case.lib", [c.name for c in LIB_CELLS])
    log = _untimed_sta_log(cells, drop=(bad, line))
    ok, msg = B.sta_verdict(log, lib, cells)
    assert not ok and bad in msg, msg


def _lib_copy(tmp_path, signoff, old, new):
    text = Path(signoff["views"]["lib"]).read_text()
    assert re.search(old, text), old
    p = tmp_path / "damaged.lib"
    p.write_text(re.sub(old, new, text, count=1))
    return p


def test_liberty_verdict_real(signoff, chosen):
    assert B.liberty_verdict(signoff["views"]["lib"], chosen)[0]


@pytest.mark.parametrize("old,new", [
    (r"related_power_pin\s*:\s*\"?VDDL\"?\s*;", "related_power_pin : VDD ;"),
    (r"level_shifter_type\s*:\s*\"?LH\"?\s*;", "level_shifter_type : HL ;"),
    (r"is_level_shifter\s*:\s*\"?true\"?\s*;", ""),
    (r"input_signal_level\s*:\s*\"?VDDL\"?\s*;", "input_signal_level : VDD ;"),
    (r"cell\s*\(\s*\"?axle_\w+\"?\s*\)", "cell (nokit_lsup_1)"),
    (r"\{", "{ {"),
])
def test_liberty_verdict_damage_fails(tmp_path, signoff, chosen, old, new):
    assert not B.liberty_verdict(_lib_copy(tmp_path, signoff, old, new), chosen)[0]


def test_liberty_verdict_missing_file(tmp_path):
    assert not B.liberty_verdict(tmp_path / "absent.lib", ALL)[0]


@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_liberty_verdict_case_good(tmp_path, order):
    lib = liberty_case.liberty(tmp_path / "case.lib", [c.name for c in _ordered(order, LIB_CELLS)])
    assert B.liberty_verdict(lib, ALL)[0]
    assert B.liberty_verdict(lib, list(reversed(ALL)))[0]


def test_liberty_verdict_cell_without_liberty_view_in_the_liberty_fails(tmp_path):
    """A cell described with no Liberty view must not be in the Liberty (its
    timing would then be read from a group nobody described)."""
    lib = liberty_case.liberty(tmp_path / "case.lib", [c.name for c in ALL])
    ok, msg = B.liberty_verdict(lib, ALL)
    assert not ok and UNTIMED_NAMES[0] in msg, msg


LIBERTY_DAMAGES = {
    "a_related_power_vdd": (r"(input_signal_level : VDDL;\s+level_shifter_data_pin : true;\s+)"
                            r"related_power_pin : VDDL;", r"\1related_power_pin : VDD;"),
    "a_related_ground_vdd": (r"(related_power_pin : VDDL;\s+)related_ground_pin : VSS;",
                             r"\1related_ground_pin : VDD;"),
    "a_signal_level_vdd": (r"input_signal_level : VDDL;", "input_signal_level : VDD;"),
    "x_related_power_vddl": (r"(function : \"A\";\s+)related_power_pin : VDD;",
                             r"\1related_power_pin : VDDL;"),
    "type_hl": (r"level_shifter_type : LH;", "level_shifter_type : HL;"),
    "not_level_shifter": (r"is_level_shifter : true;", "is_level_shifter : false;"),
    "no_is_level_shifter": (r"\s+is_level_shifter : true;", ""),
    "vddl_ground": (r"(pg_pin \(VDDL\) \{\s+)pg_type : primary_power;", r"\1pg_type : primary_ground;"),
    "no_vddl_pg_pin": (r"\s+pg_pin \(VDDL\) \{[^}]*\}", ""),
    "renamed": (r"cell \(axle_\w+\)", "cell (nokit_lsup_1)"),
}


@pytest.mark.parametrize("bad,order", LIB_ONE_FAILS)
@pytest.mark.parametrize("damage", sorted(LIBERTY_DAMAGES))
def test_liberty_verdict_one_cell_fails(tmp_path, bad, order, damage):
    cells = _ordered(order, LIB_CELLS)
    old, new = LIBERTY_DAMAGES[damage]
    lib = liberty_case.liberty(tmp_path / "case.lib", [c.name for c in cells],
                               damage=(bad, old, new))
    ok, msg = B.liberty_verdict(lib, cells)
    assert not ok and bad in msg, msg


def test_flow_make_gets_none_of_the_callers_make_state():
    """`make test` runs the block with --jobs in MAKEFLAGS; the flow's Makefile
    stopped at once under it (no rule for 2_1_floorplan.sdc)."""
    base = {"MAKEFLAGS": "--jobs=8 --output-sync=target", "MAKELEVEL": "1", "MFLAGS": "-j8",
            "PATH": "/usr/bin", "AXLE_NOKIT": "x"}
    env = B.flow_make_env(base, {"AXLE_SHIFTERS": "a b"})
    assert not set(B.CALLER_MAKE_VARS) & set(env)
    assert env["PATH"] == "/usr/bin" and env["AXLE_SHIFTERS"] == "a b" and env["AXLE_NOKIT"] == "x"
