"""Block sign-off: route axle_chain with OpenROAD-flow-scripts, then check it.

    python -m axle.signoff.block [--work DIR] [--lef L] [--lib B] [--gds G] [--cdl C]
                                 [--keep]

Steps (each writes its verdict into DIR/summary.json; a step that cannot run
fails):
  flow  make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk (ihp-sg13g2)
  pdn   OpenROAD check_power_grid on VDD, VSS and VDDL of 6_final.odb
  cdl   write_cdl of the routed netlist; LVS netlist = the kit's
        sg13g2_stdcell.cdl + the Axle cell schematic + the routed netlist
  drc   the kit's run_drc.py --no_density --mp=1 on the merged GDS
  lvs   the kit's run_lvs.py --run_mode=deep on the merged GDS (pin texts
        on datatype 16 copied to 25 first)
  sta   OpenSTA reads the kit and Axle Liberty files and the routed block;
        liberty-parser reads the level-shifter attributes
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from axle import kit
from axle.signoff import Verdict
from axle.signoff import drc as drc_gate
from axle.signoff import lvs as lvs_gate

REPO = Path(__file__).resolve().parents[2]
BLOCK = REPO / "block"
KIT = kit.kit_root()
FLOW_HOME = kit.flow_home()
KIT_CDL = KIT / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
KIT_TYP_LIB = KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
RUN_DRC = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
RUN_LVS = KIT / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"

DESIGN = "axle_chain"
SHIFTER = "axle_lsup_1"
N_SHIFTERS = 6                # lanes written in block/axle_chain.v
DRC_CATEGORIES = drc_gate.FULL_CATEGORY_COUNT
SUPPLY_NETS = ("VDD", "VSS", "VDDL")
# Count limits, not seconds of any one machine: generous bounds so a hang fails.
TIMEOUT_FLOW_S = 900
TIMEOUT_CHECK_S = 300


def defaults():
    return {
        "lef": REPO / "lib" / "axle.lef",
        "lib": REPO / "build" / "lib" / "axle_typ_1p20V_25C.lib",
        "gds": REPO / "build" / "gds" / f"{SHIFTER}.gds",
        "cdl": REPO / "cells" / SHIFTER / f"{SHIFTER}.cdl",
    }


def _run(cmd, log, timeout, cwd=None, env=None):
    t0 = time.time()
    with open(log, "w") as f:
        try:
            rc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=cwd,
                                env=env, timeout=timeout).returncode
        except subprocess.TimeoutExpired:
            rc = "timeout"
    return rc, round(time.time() - t0, 1)


def results_dir(work):
    return Path(work) / "flow" / "results" / "ihp-sg13g2" / DESIGN / "base"


# --- verdicts (pure functions of files; the tests feed them damaged copies) ---
def flow_verdict(res):
    res = Path(res)
    need = ["6_final.gds", "6_final.odb", "6_final.v", "6_final.sdc"]
    missing = [n for n in need if not (res / n).is_file()]
    if missing:
        return False, f"flow outputs missing: {missing}"
    text = (res / "6_final.v").read_text()
    n = len(re.findall(rf"^\s*{SHIFTER}\s+\S+\s*\(", text, re.M))
    if n != N_SHIFTERS:
        return False, f"{n} {SHIFTER} instances in the routed netlist, design has {N_SHIFTERS}"
    return True, f"flow finished, {n} {SHIFTER} instances routed"


def pdn_verdict(log_text, nets=SUPPLY_NETS):
    bad = []
    for net in nets:
        if not re.search(rf"PSM-0040\] All shapes on net {net} are connected", log_text):
            bad.append(net)
        if re.search(rf"PSM-0069\] Check connectivity failed on {net}\b", log_text):
            bad.append(net)
    if bad or "AXLE_PDN_DONE" not in log_text:
        return False, f"check_power_grid not passed for {sorted(set(bad)) or 'all'}"
    return True, "check_power_grid passes on " + ", ".join(nets)


def cdl_verdict(cdl_text):
    """The routed netlist must carry VDDL as a real net into every shifter."""
    m = re.search(rf"^\.SUBCKT {DESIGN}\b(.*?)(?=^[^+])", cdl_text, re.M | re.S)
    if not m:
        return False, f"no .SUBCKT {DESIGN}"
    ports = m.group(1).replace("+", " ").split()
    if "VDDL" not in ports:
        return False, "VDDL is not a port of the routed block"
    inst = re.findall(rf"^X\S+ (.*) {SHIFTER}\s*$", cdl_text, re.M)
    if len(inst) != N_SHIFTERS:
        return False, f"{len(inst)} {SHIFTER} instances in the CDL"
    # pin order of the schematic's .SUBCKT line: X A VDD VDDL VSS
    for conns in inst:
        c = conns.split()
        if len(c) != 5 or c[3] != "VDDL" or c[2] != "VDD" or c[4] != "VSS":
            return False, f"shifter supplies wrong: {conns}"
    return True, f"VDDL port and {len(inst)} shifters on VDD/VDDL/VSS"


def drc_verdict(lyrdb, cell=DESIGN):
    """The DRC gate's judgement (axle.signoff.drc) of the merged GDS's database."""
    lyrdb = Path(lyrdb)
    if not lyrdb.is_file():
        return False, f"{lyrdb} missing"
    v = Verdict(ok=True)
    drc_gate.judge_lyrdb(lyrdb, cell, v)
    if not v.ok:
        return False, "; ".join(v.reasons)
    return True, f"0 items in {v.counts['_categories']} categories"


def lvs_verdict(lvsdb, log_text, cell=DESIGN):
    """The LVS gate's judgement (axle.signoff.lvs) of the block's run."""
    lvsdb = Path(lvsdb)
    if not lvsdb.is_file():
        return False, f"{lvsdb} missing"
    v = Verdict(ok=True)
    lvs_gate.check_lvsdb(lvsdb, log_text, cell, v, "block")
    if not v.ok:
        return False, "; ".join(v.reasons)
    return True, "every cross-reference pair Match; the log says the netlists match"


def _attr(group, name):
    try:
        v = group[name]
    except Exception:
        return None
    return None if v is None else str(v).strip('"')


def liberty_verdict(lib_path, cell=SHIFTER):
    """Level-shifter attributes of the Axle Liberty, read with liberty-parser."""
    from liberty.parser import parse_liberty
    try:
        lib = parse_liberty(Path(lib_path).read_text())
    except Exception as exc:
        return False, f"{lib_path} unreadable: {exc}"
    cells = [c for c in lib.get_groups("cell") if str(c.args[0]).strip('"') == cell]
    if len(cells) != 1:
        return False, f"{len(cells)} cells named {cell}"
    c = cells[0]
    want = {"is_level_shifter": "true", "level_shifter_type": "LH"}
    for k, v in want.items():
        if _attr(c, k) != v:
            return False, f"{cell} {k} = {_attr(c, k)}, want {v}"
    pg = {str(p.args[0]).strip('"'): _attr(p, "pg_type") for p in c.get_groups("pg_pin")}
    if pg != {"VDD": "primary_power", "VDDL": "primary_power", "VSS": "primary_ground"}:
        return False, f"pg_pins {pg}"
    pins = {str(p.args[0]).strip('"'): p for p in c.get_groups("pin")}
    if set(pins) != {"A", "X"}:
        return False, f"pins {sorted(pins)}"
    checks = [("A", "related_power_pin", "VDDL"), ("A", "related_ground_pin", "VSS"),
              ("A", "input_signal_level", "VDDL"),
              ("X", "related_power_pin", "VDD"), ("X", "related_ground_pin", "VSS")]
    for pin, k, v in checks:
        if _attr(pins[pin], k) != v:
            return False, f"{cell}/{pin} {k} = {_attr(pins[pin], k)}, want {v}"
    return True, "A related_power_pin VDDL (input_signal_level VDDL), X related_power_pin VDD"


def sta_verdict(log_text, lib_path):
    if "AXLE_STA_DONE" not in log_text:
        return False, "OpenSTA did not finish the script"
    errs = [l for l in log_text.splitlines() if re.match(r"\s*(Error|Warning)\b", l)]
    if errs:
        return False, f"OpenSTA: {errs[:5]}"
    cell = re.search(rf"^Cell {SHIFTER}\n(.*?)\n\n", log_text, re.M | re.S)
    if not cell:
        return False, f"report_lib_cell printed no {SHIFTER}"
    body = cell.group(1)
    for line in (" VDD power", " VDDL power", " VSS ground"):
        if line not in body.splitlines():
            return False, f"report_lib_cell: no '{line.strip()}' pg pin"
    wns = re.search(r"^wns max (\S+)", log_text, re.M)
    if not wns:
        return False, "no wns line"
    if float(wns.group(1)) < 0:
        return False, f"setup wns {wns.group(1)} ns"
    ok, msg = liberty_verdict(lib_path)
    if not ok:
        return False, msg
    return True, f"Liberty read, pg pins VDD/VDDL/VSS, wns {wns.group(1)}; {msg}"


# --- steps -------------------------------------------------------------------
def step_flow(work, views, clean=True):
    for k in ("lef", "lib", "gds"):
        if not Path(views[k]).is_file():
            return False, f"{k} view {views[k]} missing", 0
    if clean and (Path(work) / "flow").exists():
        shutil.rmtree(Path(work) / "flow")
    (Path(work) / "flow").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PDK_ROOT=str(kit.pdk_root()), FLOW_HOME=str(FLOW_HOME))
    cmd = ["make", "-f", str(FLOW_HOME / "Makefile"),
           f"DESIGN_CONFIG={BLOCK / 'config.mk'}", f"WORK_HOME={Path(work) / 'flow'}",
           "NUM_CORES=2", f"AXLE_LEF={views['lef']}", f"AXLE_LIB={views['lib']}",
           f"AXLE_GDS={views['gds']}"]
    rc, secs = _run(cmd, Path(work) / "flow.log", TIMEOUT_FLOW_S, cwd=str(Path(work) / "flow"),
                    env=env)
    if rc != 0:
        return False, f"flow exited {rc} (see flow.log)", secs
    ok, msg = flow_verdict(results_dir(work))
    return ok, msg, secs


def _openroad(script, log, work, views):
    tcl = Path(work) / (Path(log).stem + ".tcl")
    tcl.write_text(script)
    return _run(["openroad", "-no_init", "-exit", str(tcl)], log, TIMEOUT_CHECK_S)


def _read_views_tcl(views):
    plat = FLOW_HOME / "platforms" / "ihp-sg13g2"
    return (f"read_lef {plat / 'lef' / 'sg13g2_tech.lef'}\n"
            f"read_lef {plat / 'lef' / 'sg13g2_stdcell.lef'}\n"
            f"read_lef {views['lef']}\n")


def step_pdn(work, views):
    res = results_dir(work)
    script = f"read_db {res / '6_final.odb'}\n"
    for net in SUPPLY_NETS:
        script += f"check_power_grid -net {net}\n"
    script += "puts AXLE_PDN_DONE\n"
    log = Path(work) / "pdn.log"
    rc, secs = _openroad(script, log, work, views)
    ok, msg = pdn_verdict(log.read_text() if log.is_file() else "")
    return ok and rc == 0, msg if rc == 0 else f"openroad exited {rc}: {msg}", secs


def step_cdl(work, views):
    res = results_dir(work)
    routed = Path(work) / "lvs" / f"{DESIGN}_routed.cdl"
    routed.parent.mkdir(parents=True, exist_ok=True)
    script = (f"read_db {res / '6_final.odb'}\n"
              f"write_cdl -include_fillers -masters {{{KIT_CDL} {views['cdl']}}} {routed}\n")
    rc, secs = _openroad(script, Path(work) / "cdl.log", work, views)
    if rc != 0 or not routed.is_file():
        return False, f"write_cdl failed ({rc})", secs
    text = routed.read_text()
    ok, msg = cdl_verdict(text)
    full = Path(work) / "lvs" / f"{DESIGN}.cdl"
    full.write_text(KIT_CDL.read_text() + "\n" + Path(views["cdl"]).read_text() + "\n" + text)
    return ok, msg, secs


def pin_texts_to_25(src, dst):
    """Copy pin texts on datatype 16 to 25 (text), where the kit's LVS reads labels."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(src))
    copied = 0
    for li in list(ly.layer_indexes()):
        info = ly.get_info(li)
        if info.datatype != 16:
            continue
        tli = ly.layer(info.layer, 25)
        for cell in ly.each_cell():
            have = {(s.text.string, s.text.x, s.text.y) for s in cell.shapes(tli).each()
                    if s.is_text()}
            for s in cell.shapes(li).each():
                if s.is_text() and (s.text.string, s.text.x, s.text.y) not in have:
                    cell.shapes(tli).insert(s.text)
                    copied += 1
    ly.write(str(dst))
    return copied


def start_drc(work):
    gds = results_dir(work) / "6_final.gds"
    out = Path(work) / "drc"
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    # one deck thread: LVS runs beside it on the other core
    cmd = [sys.executable, str(RUN_DRC), f"--path={gds}", f"--topcell={DESIGN}",
           "--no_density", "--mp=1", "--density_thr=1", f"--run_dir={out}"]
    return subprocess.Popen(cmd, stdout=open(Path(work) / "drc.log", "w"),
                            stderr=subprocess.STDOUT), time.time()


def start_lvs(work):
    gds = Path(work) / "lvs" / f"{DESIGN}_lvs.gds"
    pin_texts_to_25(results_dir(work) / "6_final.gds", gds)
    out = Path(work) / "lvs" / "run"
    if out.exists():
        shutil.rmtree(out)
    cmd = [sys.executable, str(RUN_LVS), f"--layout={gds}",
           f"--netlist={Path(work) / 'lvs' / (DESIGN + '.cdl')}", f"--topcell={DESIGN}",
           "--run_mode=deep", f"--run_dir={out}"]
    return subprocess.Popen(cmd, stdout=open(Path(work) / "lvs.log", "w"),
                            stderr=subprocess.STDOUT), time.time()


def _wait(proc, t0):
    try:
        rc = proc.wait(timeout=TIMEOUT_CHECK_S)
    except subprocess.TimeoutExpired:
        proc.kill()
        rc = "timeout"
    return rc, round(time.time() - t0, 1)


def finish_drc(work, proc, t0):
    rc, secs = _wait(proc, t0)
    found = sorted((Path(work) / "drc").glob("*_full.lyrdb"))
    if len(found) != 1:
        return False, f"run_drc exited {rc}; {len(found)} full lyrdb files", secs
    ok, msg = drc_verdict(found[0])
    return ok and rc == 0, msg if rc == 0 else f"run_drc exited {rc}: {msg}", secs


def finish_lvs(work, proc, t0):
    rc, secs = _wait(proc, t0)
    out = Path(work) / "lvs" / "run"
    dbs = sorted(out.glob("*.lvsdb"))
    if len(dbs) != 1:
        return False, f"run_lvs exited {rc}; {len(dbs)} lvsdb files", secs
    log = (Path(work) / "lvs.log").read_text()
    ok, msg = lvs_verdict(dbs[0], log)
    return ok and rc == 0, msg if rc == 0 else f"run_lvs exited {rc}: {msg}", secs


def step_sta(work, views):
    res = results_dir(work)
    script = Path(work) / "sta.tcl"
    spef = res / "6_final.spef"
    script.write_text(
        f"read_liberty {KIT_TYP_LIB}\n"
        f"read_liberty {views['lib']}\n"
        f"report_lib_cell [get_lib_cells */{SHIFTER}]\n"
        f"read_verilog {res / '6_final.v'}\n"
        f"link_design {DESIGN}\n"
        f"read_sdc {res / '6_final.sdc'}\n"
        + (f"read_spef {spef}\n" if spef.is_file() else "")
        + "report_checks -path_delay max\n"
        "report_wns\n"
        "report_tns\n"
        "puts AXLE_STA_DONE\n")
    log = Path(work) / "sta.log"
    rc, secs = _run(["sta", "-no_init", "-exit", str(script)], log, TIMEOUT_CHECK_S)
    ok, msg = sta_verdict(log.read_text() if log.is_file() else "", views["lib"])
    return ok and rc == 0, msg if rc == 0 else f"sta exited {rc}: {msg}", secs


def run(work, views, clean=True):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    summary = {"views": {k: str(v) for k, v in views.items()}, "steps": {}}

    def record(name, ok, msg, secs):
        summary["steps"][name] = {"pass": bool(ok), "detail": msg, "seconds": secs}
        print(f"{name:5s} {'PASS' if ok else 'FAIL'} {secs:7.1f}s  {msg}", flush=True)

    try:
        record("flow", *step_flow(work, views, clean))
        if summary["steps"]["flow"]["pass"]:
            record("pdn", *step_pdn(work, views))
            record("cdl", *step_cdl(work, views))
            drc = start_drc(work)
            lvs = start_lvs(work) if summary["steps"]["cdl"]["pass"] else None
            record("sta", *step_sta(work, views))
            record("drc", *finish_drc(work, *drc))
            if lvs:
                record("lvs", *finish_lvs(work, *lvs))
    except Exception as exc:          # a crash is a failure, written down
        summary["error"] = repr(exc)
    want = ["flow", "pdn", "cdl", "drc", "lvs", "sta"]
    summary["pass"] = "error" not in summary and all(
        summary["steps"].get(s, {}).get("pass") for s in want)
    (work / "summary.json").write_text(json.dumps(summary, indent=1))
    print("block sign-off:", "PASS" if summary["pass"] else "FAIL")
    return summary


def main(argv=None):
    d = defaults()
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", "--run-dir", dest="work", default=str(REPO / "build" / "block"))
    for k in ("lef", "lib", "gds", "cdl"):
        ap.add_argument(f"--{k}", default=os.environ.get(f"AXLE_{k.upper()}", str(d[k])))
    ap.add_argument("--keep", action="store_true", help="reuse finished flow stages")
    a = ap.parse_args(argv)
    views = {k: Path(getattr(a, k)).resolve() for k in ("lef", "lib", "gds", "cdl")}
    s = run(a.work, views, clean=not a.keep)
    return 0 if s["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
