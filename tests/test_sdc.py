"""Block constraints against the specification, the kit and the template.

The SDC is evaluated by a real Tcl interpreter (Python's tkinter.Tcl) with the
SDC commands recorded, not pattern-matched.  The flow's corner/RC pair is asked
from OpenROAD-flow-scripts itself (make print-VAR with block/config.mk).

Sources of each compared value:
  * corners: the specification (Statement of work, "Use case 1"): typical at
    1.2 V, 25 C; slow-NMOS/fast-PMOS at 1.32 V, 0 C.  CI time: the
    specification's 60 minutes ("CI must run this check").
  * site name, row height, rail width: axle/template.py.
  * limits, load: the specification names none, so they equal the kit's
    typical Liberty defaults (default_max_transition, default_max_capacitance,
    default_max_fanout, default_input_pin_cap); derates: no OCV figure is
    stated, so every derate is 1.0.
Every compared value has damaged copies just past it on each side.
"""
import re
import tkinter
from pathlib import Path

import common
import pytest

from axle import kit
from axle import template as T
from axle.signoff import block as B

REPO = common.ROOT
SDC = REPO / "block" / "constraint.sdc"
PDN = REPO / "block" / "pdn.tcl"
FLOW_HOME = kit.flow_home()
KIT_LIB = B.KIT_TYP_LIB

SPEC_TYPICAL = (1.2, 25.0)          # V, C  (specification, Use case 1)
SPEC_SNFP = (1.32, 0.0)             # V, C  (specification, Use case 1)
SPEC_CI_MINUTES = 60                # specification, "CI must run this check"
TOL = 1e-9


# --- reading -----------------------------------------------------------------
def read_sdc(text):
    """Evaluate SDC text; return the recorded constraint values."""
    tcl = tkinter.Tcl()
    rec = {"derate": {}}
    objs = {"all_inputs": "INPUTS", "all_outputs": "OUTPUTS", "get_ports": "PORTS",
            "current_design": "DESIGN", "get_clocks": "CLOCKS"}
    for cmd, val in objs.items():
        tcl.createcommand(cmd, lambda *a, v=val: v)

    def opts(args):
        out, pos, it = {}, [], iter(args)
        for a in it:
            if a.startswith("-") and not re.fullmatch(r"-[\d.]+", a):
                flag = a[1:]
                if flag in ("early", "late", "clock_only", "data", "cell_delay", "net_delay"):
                    out[flag] = True
                else:
                    out[flag] = next(it)
            else:
                pos.append(a)
        return out, pos

    def create_clock(*a):
        o, p = opts(a)
        rec["clock"] = (o["name"], float(o["period"]))

    def io_delay(kind):
        def f(*a):
            o, p = opts(a)
            rec[kind] = (float(p[0]), o.get("clock"), p[1])
        return f

    def one(key, conv=float):
        def f(*a):
            o, p = opts(a)
            rec[key] = (conv(p[0]), p[1])
        return f

    def driving(*a):
        o, p = opts(a)
        rec["driving_cell"] = (o["lib_cell"], o.get("pin"), p[0])

    def derate(*a):
        o, p = opts(a)
        for side in ("early", "late"):
            if o.get(side):
                rec["derate"][side] = float(p[0])

    for name, fn in {"create_clock": create_clock,
                     "set_input_delay": io_delay("input_delay"),
                     "set_output_delay": io_delay("output_delay"),
                     "set_load": one("load"), "set_driving_cell": driving,
                     "set_max_transition": one("max_transition"),
                     "set_max_capacitance": one("max_capacitance"),
                     "set_max_fanout": one("max_fanout"),
                     "set_timing_derate": derate}.items():
        tcl.createcommand(name, fn)
    tcl.eval(text)
    return rec


def kit_defaults():
    from liberty.parser import parse_liberty
    lib = parse_liberty(KIT_LIB.read_text())
    get = lambda k: float(str(lib[k]))
    return {"max_transition": get("default_max_transition"),
            "max_capacitance": get("default_max_capacitance"),
            "max_fanout": get("default_max_fanout"),
            "load": get("default_input_pin_cap"),
            "cells": {str(c.args[0]).strip('"') for c in lib.get_groups("cell")}}


def lib_corner(path):
    from liberty.parser import parse_liberty
    text = Path(path).read_text()
    m = re.search(r"^\s*library\s*\(([^)]*)\)", text, re.M)
    lib = parse_liberty(text)
    return (m.group(1).strip().strip('"'), float(str(lib["nom_voltage"])),
            float(str(lib["nom_temperature"])))


# --- judging -----------------------------------------------------------------
def sdc_findings(rec, kit):
    bad = []
    if "clock" not in rec or rec["clock"][1] <= 0:
        return ["no clock with a positive period"]
    period = rec["clock"][1]
    for k in ("input_delay", "output_delay"):
        if k not in rec:
            bad.append(f"no {k}")
        elif not 0 <= rec[k][0]:
            bad.append(f"{k} {rec[k][0]} negative")
    if "input_delay" in rec and "output_delay" in rec:
        if not rec["input_delay"][0] + rec["output_delay"][0] < period:
            bad.append("input + output delay leave no time in the period")
    for k in ("max_transition", "max_capacitance", "max_fanout", "load"):
        if k not in rec:
            bad.append(f"no {k}")
        elif abs(rec[k][0] - kit[k]) > TOL:
            bad.append(f"{k} {rec[k][0]} != kit default {kit[k]}")
    dc = rec.get("driving_cell")
    if not dc or dc[0] not in kit["cells"]:
        bad.append(f"driving cell {dc} not in the kit Liberty")
    for side in ("early", "late"):
        v = rec["derate"].get(side)
        if v is None or abs(v - 1.0) > TOL:
            bad.append(f"{side} derate {v}, no OCV figure is stated: 1.0")
    return bad


def corner_findings(lib_files, rc_files, platform_dir):
    """Each flow Liberty must sit at the spec's typical corner, with one RC file."""
    bad = []
    if not lib_files:
        return ["no Liberty in the flow"]
    for lib in lib_files:
        if not Path(lib).is_file():
            bad.append(f"{lib} missing")
            continue
        name, v, t = lib_corner(lib)
        if abs(v - SPEC_TYPICAL[0]) > TOL or abs(t - SPEC_TYPICAL[1]) > TOL:
            bad.append(f"{name}: {v} V {t} C is not the typical corner {SPEC_TYPICAL}")
    if len(rc_files) != 1 or not Path(rc_files[0]).is_file():
        bad.append(f"RC for the corner: {rc_files}")
    if (Path(platform_dir) / "derate.tcl").exists():
        bad.append("the platform adds a derate.tcl")
    return bad


def pdn_findings(text):
    bad = []
    m = re.search(r"-layer \{Metal1\} -width \{([\d.]+)\} -pitch \{([\d.]+)\} "
                  r"-offset \{0\} -followpins", text)
    if not m:
        return ["no Metal1 followpin stripe"]
    width, pitch = float(m.group(1)), float(m.group(2))
    if abs(width - T.RAIL_WIDTH) > TOL:
        bad.append(f"rail width {width} != template {T.RAIL_WIDTH}")
    if abs(pitch - T.CELL_HEIGHT) > TOL:
        bad.append(f"followpin pitch {pitch} != template height {T.CELL_HEIGHT}")
    return bad


def ci_findings(flow_s, check_s, minutes=SPEC_CI_MINUTES):
    # worst case of the sign-off: flow, then pdn, cdl, sta, then DRC and LVS in parallel
    worst = flow_s + 4 * check_s
    return [] if worst <= minutes * 60 else [f"block bound {worst} s > {minutes} min"]


# --- the product ---------------------------------------------------------------
@pytest.fixture(scope="module")
def kit():
    assert KIT_LIB.is_file(), KIT_LIB
    return kit_defaults()


def test_sdc_values(kit):
    rec = read_sdc(SDC.read_text())
    assert sdc_findings(rec, kit) == []
    assert rec["clock"][0] == "core_clock"


def test_flow_corner_and_rc(tmp_path):
    v = common.flow_vars(["LIB_FILES", "LAYER_PARASITICS_FILE", "PLATFORM_DIR",
                          "ADDITIONAL_SITES", "PLACE_SITE", "SDC_FILE"])
    kit_libs = [l for l in v["LIB_FILES"] if "sg13g2_stdcell" in Path(l).name]
    assert len(kit_libs) == 1, v["LIB_FILES"]
    # the Axle Liberty's corner is judged once it exists; here the kit's and the name
    axle = [l for l in v["LIB_FILES"] if l not in kit_libs]
    assert [Path(l).name for l in axle] == ["axle_typ_1p20V_25C.lib"]
    assert corner_findings(kit_libs, v["LAYER_PARASITICS_FILE"], v["PLATFORM_DIR"][0]) == []
    assert v["ADDITIONAL_SITES"] == [T.SITE_NAME]
    assert Path(v["SDC_FILE"][0]).resolve() == SDC.resolve()


def test_axle_liberty_corner():
    lib = common.BUILD / "lib" / B.LIBERTY_NAME
    assert Path(lib).is_file(), f"{lib} missing: the Axle Liberty is not built yet"
    assert corner_findings([lib], [str(FLOW_HOME / "platforms/ihp-sg13g2/setRC.tcl")],
                           FLOW_HOME / "platforms/ihp-sg13g2") == []


@pytest.mark.xfail(strict=True, reason="listed miss `block-sf-corner`: the block flow times the typical corner "
                   "only; the kit ships no Liberty at the slow-NMOS/fast-PMOS 1.32 V 0 C corner")
def test_flow_has_snfp_corner():
    v = common.flow_vars(["LIB_FILES", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    corners = {lib_corner(l)[1:] for k in v for l in v[k] if Path(l).is_file()}
    assert SPEC_SNFP in corners


def test_pdn_matches_template():
    assert pdn_findings(PDN.read_text()) == []


def test_block_fits_ci_time():
    assert ci_findings(B.TIMEOUT_FLOW_S, B.TIMEOUT_CHECK_S) == []


# --- cases just past each value ------------------------------------------------
def _damaged(pattern, repl):
    text = SDC.read_text()
    out, n = re.subn(pattern, repl, text, count=1, flags=re.M)
    assert n == 1, pattern
    return read_sdc(out)


@pytest.mark.parametrize("pattern,repl", [
    (r"^set_max_transition [\d.]+", "set_max_transition 2.5075"),
    (r"^set_max_transition [\d.]+", "set_max_transition 2.5073"),
    (r"^set_max_capacitance [\d.]+", "set_max_capacitance 0.3001"),
    (r"^set_max_capacitance [\d.]+", "set_max_capacitance 0.2999"),
    (r"^set_max_fanout \d+", "set_max_fanout 9"),
    (r"^set_max_fanout \d+", "set_max_fanout 7"),
    (r"^set_load [\d.]+", "set_load 0.0061"),
    (r"^set_load [\d.]+", "set_load 0.0059"),
    (r"^set_timing_derate -early [\d.]+", "set_timing_derate -early 0.999"),
    (r"^set_timing_derate -early [\d.]+", "set_timing_derate -early 1.001"),
    (r"^set_timing_derate -late [\d.]+", "set_timing_derate -late 0.999"),
    (r"^set_timing_derate -late [\d.]+", "set_timing_derate -late 1.001"),
    (r"^set_timing_derate -late [\d.]+\n", ""),
    (r"-lib_cell sg13g2_buf_1", "-lib_cell nokit_buf_1"),
    (r"^set clk_io_pct [\d.]+", "set clk_io_pct 0.5"),     # in + out = period
    (r"^set clk_io_pct [\d.]+", "set clk_io_pct -0.01"),
    (r"^set_max_fanout \d+.*\n", ""),
])
def test_sdc_damage_fails(kit, pattern, repl):
    assert sdc_findings(_damaged(pattern, repl), kit)


def test_sdc_io_just_inside_passes(kit):
    assert sdc_findings(_damaged(r"^set clk_io_pct [\d.]+", "set clk_io_pct 0.499"), kit) == []


def test_sdc_garbled_fails(kit):
    with pytest.raises(tkinter.TclError):
        read_sdc(SDC.read_text().replace("create_clock", "create_clock {", 1))
    assert sdc_findings(read_sdc(""), kit)


def _fake_lib(tmp_path, name, v, t):
    p = tmp_path / f"{name}.lib"
    p.write_text(f"library ({name}) {{\n  nom_voltage : {v};\n  nom_temperature : {t};\n}}\n")
    return str(p)


@pytest.mark.parametrize("v,t", [(1.21, 25), (1.19, 25), (1.2, 26), (1.2, 24), (1.32, 0)])
def test_corner_damage_fails(tmp_path, v, t):
    rc = str(FLOW_HOME / "platforms/ihp-sg13g2/setRC.tcl")
    good = _fake_lib(tmp_path, "good", 1.2, 25)
    bad = _fake_lib(tmp_path, "bad", v, t)
    plat = tmp_path / "plat"
    plat.mkdir()
    assert corner_findings([good], [rc], plat) == []
    assert corner_findings([good, bad], [rc], plat)          # one of two fails
    assert corner_findings([bad, good], [rc], plat)


def test_corner_rc_missing_fails(tmp_path):
    good = _fake_lib(tmp_path, "good", 1.2, 25)
    assert corner_findings([good], [], tmp_path)
    assert corner_findings([good], [str(tmp_path / "absent.tcl")], tmp_path)
    assert corner_findings([], [str(tmp_path)], tmp_path)
    (tmp_path / "derate.tcl").write_text("set_timing_derate -late 1.05\n")
    assert corner_findings([good], [str(FLOW_HOME / "platforms/ihp-sg13g2/setRC.tcl")], tmp_path)


@pytest.mark.parametrize("old,new", [("-width {0.44} -pitch {7.56}", "-width {0.45} -pitch {7.56}"),
                                     ("-width {0.44} -pitch {7.56}", "-width {0.43} -pitch {7.56}"),
                                     ("-width {0.44} -pitch {7.56}", "-width {0.44} -pitch {7.57}"),
                                     ("-width {0.44} -pitch {7.56}", "-width {0.44} -pitch {7.55}"),
                                     ("-followpins", "")])
def test_pdn_damage_fails(old, new):
    text = PDN.read_text()
    assert old in text
    assert pdn_findings(text.replace(old, new, 1))


@pytest.mark.parametrize("flow_s,check_s,ok", [(2100, 375, True), (2101, 375, False),
                                               (2100, 376, False)])
def test_ci_bound_cases(flow_s, check_s, ok):
    assert (ci_findings(flow_s, check_s) == []) == ok
