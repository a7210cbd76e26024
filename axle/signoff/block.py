"""Block sign-off: route axle_chain with OpenROAD-flow-scripts, then check it.

    python -m axle.signoff.block [--run-dir DIR] [--cell C ...] [--build B]
                                 [--lef L] [--lib LIB] [--keep]

The block uses every cell with the "block" view (axle.cells.with_view), or
the cells named by --cell: LANES_PER_CELL lanes of each.  A level shifter's
lane is the shifter into a kit flop; a flip-flop's lane is the Axle flop fed
straight from its VDDL-domain input, clock and reset from the chain's, both
outputs used (pins by role from the description).  The chain's Verilog is
generated from that list into DIR/design/; a cell with no Liberty view is
declared there a black box that synthesis keeps.  The Axle masters, their GDS
files and the die reach the flow's Tcl and block/config.mk through AXLE_*
environment variables.

Steps (each writes its verdict into DIR/summary.json; a step that cannot run
fails):
  flow  make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk (ihp-sg13g2)
  pdn   OpenROAD check_power_grid on VDD, VSS and VDDL of 6_final.odb
  place (same OpenROAD run) every Axle instance R0 on an R0 double-height
        row, its Metal2 VDDL track under the VDDL TopMetal1 stripe
  cdl   write_cdl of the routed netlist; LVS netlist = the kit's
        sg13g2_stdcell.cdl + every cell's hand schematic + the routed netlist
  drc   the kit's run_drc.py --no_density --mp=1 on the merged GDS
  lvs   the kit's run_lvs.py --run_mode=deep on the merged GDS (pin texts
        on datatype 16 copied to 25 first)
  sta   OpenSTA reads the kit and Axle Liberty files and the routed block;
        liberty-parser reads each cell's level-shifter attributes.  A cell
        with no Liberty view is a black box to OpenSTA: nothing into or out
        of it is timed, and the verdict and summary.json ("not_timed") say so
"""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

from axle import cells as axle_cells
from axle import kit
from axle import template as T
from axle.signoff import Verdict
from axle.signoff import drc as drc_gate
from axle.signoff import lvs as lvs_gate
from axle.views.liberty import PG_TYPES

REPO = Path(__file__).resolve().parents[2]
BLOCK = REPO / "block"
KIT = kit.kit_root()
FLOW_HOME = kit.flow_home()
KIT_CDL = KIT / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
KIT_TYP_LIB = KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
RUN_DRC = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
RUN_LVS = KIT / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
LIBERTY_NAME = "axle_typ_1p20V_25C.lib"

DESIGN = "axle_chain"
VIEW = "block"                # the cells that get this view are the block's
LANES_PER_CELL = 3            # lanes of each cell in the generated chain
KIT_FLOP = "sg13g2_dfrbp_1"   # a shifter lane's capture flop (Q and Q_N both used)
LANE_KINDS = ("level shifter", "flip-flop")
# a flop lane's outputs by their function in the description: true and complement
FLOP_OUTPUTS = {"q": "IQ", "qn": "IQN"}
DRC_CATEGORIES = drc_gate.FULL_CATEGORY_COUNT
SUPPLY_NETS = ("VDD", "VSS", "VDDL")
# the block's net for each supply role of a cell's description
ROLE_NET = {"power": "VDD", "low supply": "VDDL", "ground": "VSS"}
# Floorplan: die width and core margin (the platform's power ring wants a
# core of 100 um or more); the die grows upwards until it has n + 1 R0
# double-height rows for n shifters (the first stays free, one per shifter above).
DIE_WIDTH = 150.0
CORE_MARGIN = 17.5
NUM_CORES = 3                 # the flow's NUM_CORES: it ran in 62-70 s on 3 cores, 74-77 s on 2
# Count limits, not seconds of any one machine: generous bounds so a hang fails.
TIMEOUT_FLOW_S = 900
TIMEOUT_CHECK_S = 300


# --- the cell list -----------------------------------------------------------
def block_cells(names=None):
    """The block's cells: every cell with the "block" view, or the named ones
    (each must have that view).  A cell the chain cannot hold is an error."""
    if names:
        if len(set(names)) != len(names):
            raise axle_cells.CellError(f"a block cell is named twice: {names}")
        chosen = [axle_cells.load(n) for n in names]
        for c in chosen:
            if VIEW not in c.views:
                raise axle_cells.CellError(f"{c.name} has no {VIEW!r} view")
    else:
        chosen = axle_cells.with_view(VIEW)
    if not chosen:
        raise axle_cells.CellError(f"no cell has the {VIEW!r} view")
    for c in chosen:
        roles = sorted(p.role for p in c.pins if p.role in ROLE_NET)
        if roles != sorted(ROLE_NET):
            raise axle_cells.CellError(f"{c.name}: supply roles {roles}, want one each of "
                                       f"{sorted(ROLE_NET)}")
        lane_pins(c)
    return chosen


def _low_domain(cell):
    return cell.pins_of("low supply")[0].domain


def lane_pins(cell):
    """The pins a lane connects, by role from the description (never by name):
    a level shifter {"d": its input, "q": its output}; a flip-flop also
    {"clk", "rst", "qn"}, its outputs told apart by their functions (IQ, IQN).
    The data input must be in the low supply's domain (the chain feeds it from
    the VDDL side); a cell that does not fit a lane is an error."""
    if cell.kind not in LANE_KINDS:
        raise axle_cells.CellError(f"{cell.name}: the chain holds {' and '.join(LANE_KINDS)}s, "
                                   f"not a {cell.kind}")
    lows = cell.pins_of("low supply")
    if len(lows) != 1:
        raise axle_cells.CellError(f"{cell.name}: {len(lows)} low supply pins, want 1")
    if len(cell.inputs) != 1:
        raise axle_cells.CellError(f"{cell.name}: a lane needs one data input")
    d = cell.inputs[0]
    if d.domain != lows[0].domain:
        raise axle_cells.CellError(f"{cell.name}: data input {d.name} in domain {d.domain}, "
                                   f"want the low supply's {lows[0].domain}")
    if cell.kind == "level shifter":
        if len(cell.outputs) != 1:
            raise axle_cells.CellError(f"{cell.name}: a lane needs one data input and one output")
        return {"d": d.name, "q": cell.outputs[0].name}
    pins = {"d": d.name}
    for key, role in (("clk", "clock"), ("rst", "reset")):
        found = cell.pins_of(role)
        if len(found) != 1:
            raise axle_cells.CellError(f"{cell.name}: {len(found)} {role} pins, want 1")
        if found[0].domain == d.domain:
            raise axle_cells.CellError(f"{cell.name}: {role} pin {found[0].name} in the data "
                                       f"input's domain {d.domain}; the chain drives it from VDD")
        pins[key] = found[0].name
    if len(cell.outputs) != 2:
        raise axle_cells.CellError(f"{cell.name}: {len(cell.outputs)} data outputs, want 2")
    for key, fn in FLOP_OUTPUTS.items():
        found = [p.name for p in cell.outputs if str(cell.function.get(p.name)).strip() == fn]
        if len(found) != 1:
            raise axle_cells.CellError(f"{cell.name}: {len(found)} data outputs of function "
                                       f"{fn}, want 1 (functions {cell.function})")
        pins[key] = found[0]
    return pins


def vddl_inputs(chosen):
    """master/pin of every data input in a low-supply domain: the nets on them
    come straight from the block's VDDL-domain ports and stay unbuffered."""
    return [f"{c.name}/{p.name}" for c in chosen for p in c.inputs if p.domain == _low_domain(c)]


def untimed(chosen):
    """The cells with no Liberty view: OpenSTA has no timing model of them."""
    return [c for c in chosen if "liberty" not in c.views]


# Not liberty.py's pin helpers: the verdicts' expectations share no code with the writer.
def _supply_of(cell, domain):
    """The supply pin of a data pin's domain (VDDL for A, VDD for X)."""
    found = [p.name for p in cell.supplies if p.role != "ground" and p.domain == domain]
    if len(found) != 1:
        raise axle_cells.CellError(f"{cell.name}: {len(found)} supply pins of domain {domain}")
    return found[0]


def _ground_of(cell):
    return cell.pins_of("ground")[0].name


def chain_verilog(chosen, lanes=LANES_PER_CELL):
    """The chain's Verilog: `lanes` lanes of each cell, a shifter lane a shifter
    into a kit flop, a flop lane an Axle level-shifting flop fed straight from
    its VDDL-domain input; a shift stage and a parity of kit logic follow.  A
    cell with no Liberty is declared a black box (its data pins, from the
    description) so that synthesis keeps the instance as written."""
    n = len(chosen) * lanes
    if n < 2:
        raise ValueError("the shift stage needs two lanes or more")
    out = [f"// {DESIGN}: generated by axle.signoff.block from the cell list; do not edit.",
           f"// {n} VDDL-domain inputs: a level shifter lane goes through an Axle",
           f"// level-up shifter into a kit flop ({KIT_FLOP}), a flip-flop lane straight",
           "// into an Axle level-shifting flop; a shift stage and a parity of kit logic",
           "// follow in the VDD domain.  Clock and reset are VDD-domain inputs.",
           f"module {DESIGN} (",
           "    input  wire         clk,",
           "    input  wire         rst_n,",
           f"    input  wire [{n - 1}:0] d_l,      // VDDL domain",
           f"    output wire [{n - 1}:0] q,",
           "    output wire         parity",
           ");",
           f"    wire [{n - 1}:0] d_h;             // shifted to VDD (shifter lanes)",
           f"    wire [{n - 1}:0] cap;",
           f"    wire [{n - 1}:0] cap_n;",
           f"    reg  [{n - 1}:0] stage;",
           "",
           "    // one lane per input (plain instance names for the power grid)"]
    i = 0
    for cell in chosen:
        p = lane_pins(cell)
        for _ in range(lanes):
            if cell.kind == "level shifter":
                out.append(f"    {cell.name} u_ls_{i} (.{p['d']}(d_l[{i}]), .{p['q']}(d_h[{i}]));")
                out.append(f"    {KIT_FLOP} u_cap_{i} (.CLK(clk), .D(d_h[{i}]), .RESET_B(rst_n), "
                           f".Q(cap[{i}]), .Q_N(cap_n[{i}]));")
            else:
                out.append(f"    {cell.name} u_ls_{i} (.{p['clk']}(clk), .{p['d']}(d_l[{i}]), "
                           f".{p['rst']}(rst_n), .{p['q']}(cap[{i}]), .{p['qn']}(cap_n[{i}]));")
            i += 1
    out += ["",
            "    // second stage: each lane takes its own capture XOR its neighbour's",
            "    // inverted capture; every flop's Q_N is used, so LVS sees each pin",
            "    always @(posedge clk or negedge rst_n)",
            f"        if (!rst_n) stage <= {n}'b0;",
            f"        else        stage <= cap ^ {{cap_n[{n - 2}:0], cap_n[{n - 1}]}};",
            "",
            "    assign q = stage;",
            "    assign parity = ^stage;",
            "endmodule",
            ""]
    for cell in untimed(chosen):
        data = [p for p in cell.pins if p.role not in ROLE_NET]
        out += [f"// {cell.name} has no Liberty view: a black box for synthesis, its",
                "// data pins in the description's order (supplies left out, as in its model)",
                "(* blackbox *)",
                f"module {cell.name} ({', '.join(p.name for p in data)});"]
        out += [f"    {p.direction} {p.name};" for p in data]
        out += ["endmodule", ""]
    return "\n".join(out)


def r0_rows(die_height):
    """R0 double-height rows the floorplan makes in a die of this height: the
    core edges snap inwards to the kit row grid, rows alternate R0/MX from the
    bottom."""
    eps = 1e-6
    lo = math.ceil(CORE_MARGIN / T.KIT_ROW_HEIGHT - eps) * T.KIT_ROW_HEIGHT
    hi = math.floor((die_height - CORE_MARGIN) / T.KIT_ROW_HEIGHT + eps) * T.KIT_ROW_HEIGHT
    rows = int((hi - lo) / T.CELL_HEIGHT + eps) if hi > lo else 0
    return (rows + 1) // 2


def die_height(n_shifters):
    """Die height for a column of n shifters on R0 rows above the first one.
    A grown die went through the whole flow once, in a development run: 8
    shifters, die 150 x 165.12 um, every step passed."""
    h = DIE_WIDTH
    while r0_rows(h) < n_shifters + 1:
        h = round(h + 2 * T.CELL_HEIGHT, 6)
    return h


def floorplan(n_shifters):
    """DIE_AREA and CORE_AREA of the flow for n shifters (die_height)."""
    h = die_height(n_shifters)
    die = f"0 0 {DIE_WIDTH:g} {h:g}"
    core = f"{CORE_MARGIN:g} {CORE_MARGIN:g} {DIE_WIDTH - CORE_MARGIN:g} {round(h - CORE_MARGIN, 6):g}"
    return die, core


def defaults(build=REPO / "build", lib_dir=REPO / "lib", chosen=None):
    """The views the block reads: the LEF of lib/, the built Liberty and each
    cell's built GDS; each cell's hand schematic for LVS."""
    chosen = block_cells() if chosen is None else chosen
    build, lib_dir = Path(build), Path(lib_dir)
    return {"lef": lib_dir / "axle.lef",
            "lib": build / "lib" / LIBERTY_NAME,
            "gds": {c.name: build / "gds" / f"{c.name}.gds" for c in chosen},
            "cdl": {c.name: c.cdl for c in chosen}}


def views_problems(views, chosen):
    """The view files missing for these cells (empty when all are there); what
    they hold is judged by liberty_verdict, sta_verdict and the flow."""
    bad = []
    for k in ("lef", "lib"):
        if not Path(views[k]).is_file():
            bad.append(f"{k} view {views[k]} missing")
    for c in chosen:
        for k in ("gds", "cdl"):
            p = views[k].get(c.name)
            if p is None or not Path(p).is_file():
                bad.append(f"{c.name} {k} {p} missing")
    return bad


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
# what the checks read from the flow's results (the SPEF: OpenSTA's parasitics)
FLOW_OUTPUTS = ("6_final.gds", "6_final.odb", "6_final.v", "6_final.sdc", "6_final.spef")


def flow_verdict(res, chosen):
    """Every output the checks read is there, and the routed netlist holds
    LANES_PER_CELL instances of each cell."""
    lanes = LANES_PER_CELL
    res = Path(res)
    missing = [n for n in FLOW_OUTPUTS if not (res / n).is_file()]
    if missing:
        return False, f"flow outputs missing: {missing}"
    masters = Counter(re.findall(r"^\s*(\S+)\s+\S+\s*\(", (res / "6_final.v").read_text(), re.M))
    counts = {c.name: masters.get(c.name, 0) for c in chosen}
    bad = [f"{n} {k} instances" for k, n in counts.items() if n != lanes]
    if bad:
        return False, f"routed netlist: {', '.join(bad)}; the design has {lanes} of each"
    return True, "flow finished; routed instances: " + ", ".join(
        f"{n} {k}" for k, n in counts.items())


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


def place_verdict(log_text, chosen):
    """Each Axle instance (shifter or flop) sits R0 on an R0 double-height
    row, and a VDDL TopMetal1 stripe lies over its one Metal2 VDDL track
    (inside the track's x range, across its y range).  Reads the AXLE_SHIFTER / AXLE_TRACK /
    AXLE_VDDL_STRIPE lines that step_pdn's OpenROAD script prints from
    6_final.odb (coordinates of placed R0 Axle instances, in um)."""
    if "AXLE_PLACE_DONE" not in log_text:
        return False, "the placement dump did not finish"
    stripes, shifters, tracks = [], {}, {}
    try:
        for line in log_text.splitlines():
            w = line.split()
            if w[:1] == ["AXLE_VDDL_STRIPE"]:
                if len(w) != 5:
                    raise ValueError(line)
                stripes.append(tuple(float(v) for v in w[1:]))
            elif w[:1] == ["AXLE_SHIFTER"]:
                if len(w) != 5 or w[1] in shifters:
                    raise ValueError(line)
                shifters[w[1]] = (w[2], w[3], w[4])
            elif w[:1] == ["AXLE_TRACK"]:
                if len(w) != 6:
                    raise ValueError(line)
                tracks.setdefault(w[1], []).append(tuple(float(v) for v in w[2:]))
    except ValueError as exc:
        return False, f"unparsed placement line: {exc}"
    if not stripes:
        return False, "no VDDL stripe on TopMetal1"
    counts = Counter(master for master, _, _ in shifters.values())
    bad = [f"{counts.get(c.name, 0)} {c.name} instances, want {LANES_PER_CELL}" for c in chosen
           if counts.get(c.name, 0) != LANES_PER_CELL]
    for name, (master, orient, row) in shifters.items():
        if orient != "R0" or row != "R0":
            bad.append(f"{name} ({master}) {orient} on row {row}, want R0 on an R0 {T.SITE_NAME} row")
        mine = tracks.get(name, [])
        if len(mine) != 1:
            bad.append(f"{name} ({master}): {len(mine)} {T.VDDL_TRACK_LAYER} VDDL tracks, want 1")
            continue
        x0, x1, y0, y1 = mine[0]
        if not any(s0 >= x0 and s1 <= x1 and t0 <= y0 and t1 >= y1
                   for s0, s1, t0, t1 in stripes):
            bad.append(f"{name} ({master}): VDDL track x {x0}..{x1} y {y0}..{y1} under no VDDL "
                       f"stripe {stripes}")
    stray = sorted(set(tracks) - set(shifters))
    if stray:
        bad.append(f"tracks of no listed shifter: {stray}")
    if bad:
        return False, "; ".join(bad[:6])
    return True, (f"{len(shifters)} Axle instances R0 on R0 {T.SITE_NAME} rows, each VDDL track under "
                  f"the VDDL stripe x {stripes[0][0]}..{stripes[0][1]}")


def _net(name):
    """A net as write_cdl names it on an instance line or on the .SUBCKT line
    (bus brackets escaped on the one, not on the other)."""
    return name.replace("\\", "")


def cdl_verdict(cdl_text, chosen):
    """The routed netlist carries VDDL as a real net, and every instance of each
    cell has its supplies on VDD/VDDL/VSS in the cell's own port order (its
    description's pins; write_cdl writes the schematic's .SUBCKT order), its
    data input of the low-supply domain on a port of the block (fed from the
    VDDL side, nothing between), and each other data, clock and reset pin on a
    net that reaches another pin or a port (so LVS sees every pin used)."""
    text = re.sub(r"\n\+", " ", cdl_text)          # join continuation lines
    m = re.search(rf"^\.SUBCKT {DESIGN}\b(.*?)$(.*?)^\.ENDS", text, re.M | re.S)
    if not m:
        return False, f"no .SUBCKT {DESIGN}"
    ports = {_net(w) for w in m.group(1).split()}
    if "VDDL" not in ports:
        return False, "VDDL is not a port of the routed block"
    lines = [l.split() for l in m.group(2).splitlines() if l.startswith("X")]
    uses = Counter(_net(n) for w in lines for n in w[1:-1])
    bad, total = [], 0
    for cell in chosen:
        inst = [w for w in lines if w[-1] == cell.name]
        if len(inst) != LANES_PER_CELL:
            bad.append(f"{len(inst)} {cell.name} instances, want {LANES_PER_CELL}")
            continue
        total += len(inst)
        low = _low_domain(cell)
        for w in inst:
            name, c = w[0], [_net(n) for n in w[1:-1]]
            if len(c) != len(cell.ports):
                bad.append(f"{name} ({cell.name}): {len(c)} connections, ports {cell.ports}")
                continue
            wrong = []
            for pin, net in zip(cell.pins, c):
                if pin.role in ROLE_NET:
                    if net != ROLE_NET[pin.role]:
                        wrong.append(f"{pin.name} on {net}")
                elif pin.role == "data input" and pin.domain == low:
                    if net not in ports or net in ROLE_NET.values():
                        wrong.append(f"{pin.name} ({low} domain) on {net}, not a port of the block")
                elif net in ROLE_NET.values():
                    wrong.append(f"{pin.name} on supply {net}")
                elif uses[net] < 2 and net not in ports:
                    wrong.append(f"{pin.name} on {net}, which reaches no other pin")
            if wrong:
                bad.append(f"{name} ({cell.name}): {', '.join(wrong)}")
    if bad:
        return False, "instance pins wrong: " + "; ".join(bad[:6])
    return True, (f"VDDL port; {total} Axle instances on VDD/VDDL/VSS, VDDL-domain inputs on "
                  "block ports, every other pin on a used net ("
                  + ", ".join(c.name for c in chosen) + ")")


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


def _liberty_cell_problems(groups, cell):
    """What is wrong with one cell's Liberty group, judged by its description."""
    found = groups.get(cell.name, [])
    if len(found) != 1:
        return [f"{len(found)} cells named {cell.name}"]
    c, bad = found[0], []
    for k, v in (("is_level_shifter", "true"), ("level_shifter_type", "LH")):
        if _attr(c, k) != v:
            bad.append(f"{cell.name} {k} = {_attr(c, k)}, want {v}")
    pg = {str(p.args[0]).strip('"'): _attr(p, "pg_type") for p in c.get_groups("pg_pin")}
    want_pg = {p.name: PG_TYPES[p.role] for p in cell.supplies}
    if pg != want_pg:
        bad.append(f"{cell.name} pg_pins {pg}, want {want_pg}")
    pins = {str(p.args[0]).strip('"'): p for p in c.get_groups("pin")}
    data = cell.inputs + cell.outputs
    if set(pins) != {p.name for p in data}:
        return bad + [f"{cell.name} pins {sorted(pins)}, want {sorted(p.name for p in data)}"]
    ground = _ground_of(cell)
    checks = []
    for p in cell.inputs:
        supply = _supply_of(cell, p.domain)
        checks += [(p.name, "related_power_pin", supply), (p.name, "related_ground_pin", ground),
                   (p.name, "input_signal_level", supply)]
    for p in cell.outputs:
        checks += [(p.name, "related_power_pin", _supply_of(cell, p.domain)),
                   (p.name, "related_ground_pin", ground)]
    for pin, k, v in checks:
        if _attr(pins[pin], k) != v:
            bad.append(f"{cell.name}/{pin} {k} = {_attr(pins[pin], k)}, want {v}")
    return bad


def liberty_verdict(lib_path, chosen):
    """Each cell's level-shifter attributes in the Axle Liberty, read with
    liberty-parser: is_level_shifter, level_shifter_type LH, its pg_pins, and
    the related power/ground pins and input_signal_level of its data pins by
    the domains of its description.  Cells with no Liberty view are left out
    (sta_verdict names them as not timed)."""
    from liberty.parser import parse_liberty
    try:
        lib = parse_liberty(Path(lib_path).read_text())
    except Exception as exc:
        return False, f"{lib_path} unreadable: {exc}"
    groups = {}
    for c in lib.get_groups("cell"):
        groups.setdefault(str(c.args[0]).strip('"'), []).append(c)
    timed = [c for c in chosen if c not in untimed(chosen)]
    bad = []
    for cell in timed:
        bad += _liberty_cell_problems(groups, cell)
    for cell in untimed(chosen):
        if groups.get(cell.name):
            bad.append(f"{cell.name} has no Liberty view but the Liberty holds it")
    if bad:
        return False, "; ".join(bad)
    return True, ("is_level_shifter, level_shifter_type LH, pg_pin types as described; "
                  + "; ".join(_liberty_checked(c) for c in timed))


def _liberty_checked(cell):
    """What _liberty_cell_problems found right in one cell, in words."""
    ins = ", ".join(f"{p.name} related_power_pin and input_signal_level "
                    f"{_supply_of(cell, p.domain)}" for p in cell.inputs)
    outs = ", ".join(f"{p.name} related_power_pin {_supply_of(cell, p.domain)}"
                     for p in cell.outputs)
    return f"{cell.name}: {ins}, {outs}, related_ground_pin {_ground_of(cell)}"


BLACK_BOX_RE = re.compile(r"^Warning \d+: .* module (\S+) not found\. Creating black box for (\S+)\.$")
UNCONSTRAINED_RE = re.compile(r"^Warning: There (?:are|is) (\d+) unconstrained endpoints?\.$")


def _untimed_part(lines, chosen):
    """(problems, words, endpoints) of what OpenSTA could not time: the black
    boxes it made (only of cells with no Liberty view, LANES_PER_CELL of each),
    and the unconstrained endpoints (each must lie in the fanout of such a
    cell's output, printed by the script as AXLE_UNTIMED_FANOUT)."""
    names = {c.name for c in untimed(chosen)}
    bad, boxes, insts, fanout, endpoints = [], {}, {}, set(), []
    i = 0
    while i < len(lines):
        line = lines[i]
        m = BLACK_BOX_RE.match(line.strip())
        u = UNCONSTRAINED_RE.match(line.strip())
        w = line.split()
        if m:
            boxes.setdefault(m.group(1), []).append(m.group(2))
        elif u:
            n = int(u.group(1))
            got = [l.strip() for l in lines[i + 1:i + 1 + n] if l.startswith("  ") and l.strip()]
            if len(got) != n:
                bad.append(f"check_setup named {len(got)} of {n} unconstrained endpoints")
            endpoints += got
            i += n
        elif w[:1] == ["AXLE_UNTIMED_INST"] and len(w) == 3:
            insts.setdefault(w[2], []).append(w[1])
        elif w[:1] == ["AXLE_UNTIMED_FANOUT"] and len(w) == 3:
            fanout.add(w[2])
        elif w[:1] and w[0].startswith("AXLE_UNTIMED"):
            bad.append(f"unparsed line: {line}")
        i += 1
    for master in sorted(set(boxes) - names):
        bad.append(f"OpenSTA made a black box of {master}, a cell with a Liberty view or none of "
                   f"the chain's")
    for master in sorted(names):
        if master not in boxes:
            bad.append(f"{master} (no Liberty view): OpenSTA made no black box of it")
        if len(insts.get(master, [])) != LANES_PER_CELL:
            bad.append(f"{master}: {len(insts.get(master, []))} untimed instances listed, "
                       f"want {LANES_PER_CELL}")
    stray = [e for e in endpoints if e not in fanout]
    if stray:
        bad.append(f"unconstrained endpoints fed by no cell without Liberty: {stray[:5]}")
    words = ""
    if names:
        listed = "; ".join(f"{m} {' '.join(sorted(insts.get(m, [])))}" for m in sorted(names))
        words = (f"NOT TIMED (no Liberty view, black boxes to OpenSTA): {listed}: no setup, hold "
                 f"or recovery check at their inputs and no path from their outputs; "
                 f"{len(fanout)} endpoints lie in their outputs' fanout, "
                 f"{len(endpoints)} with no timed path at all {endpoints}; "
                 f"wns covers the timed paths only")
    return bad, words, endpoints


def sta_verdict(log_text, lib_path, chosen):
    """OpenSTA finished without an error or warning (but the black boxes of
    cells with no Liberty view and the unconstrained endpoints in their
    fanout, which the verdict names as not timed), report_lib_cell printed
    each cell with a Liberty view with its pg pins, setup wns is not negative,
    and the Liberty's level-shifter attributes hold for each such cell."""
    if "AXLE_STA_DONE" not in log_text:
        return False, "OpenSTA did not finish the script"
    lines = log_text.splitlines()
    errs = [l for l in lines if re.match(r"\s*(Error|Warning)\b", l)
            and not BLACK_BOX_RE.match(l.strip()) and not UNCONSTRAINED_RE.match(l.strip())]
    if errs:
        return False, f"OpenSTA: {errs[:5]}"
    bad, not_timed, endpoints = _untimed_part(lines, chosen)
    if endpoints and not untimed(chosen):
        bad.append(f"unconstrained endpoints {endpoints[:5]}")
    for cell in chosen:
        if cell in untimed(chosen):
            continue
        m = re.search(rf"^Cell {re.escape(cell.name)}\n(.*?)\n\n", log_text, re.M | re.S)
        if not m:
            bad.append(f"report_lib_cell printed no {cell.name}")
            continue
        found = m.group(1).splitlines()
        for p in cell.supplies:
            line = f" {p.name} {'ground' if p.role == 'ground' else 'power'}"
            if line not in found:
                bad.append(f"report_lib_cell {cell.name}: no '{line.strip()}' pg pin")
    if bad:
        return False, "; ".join(bad)
    wns = re.search(r"^wns max (\S+)", log_text, re.M)
    if not wns:
        return False, "no wns line"
    if float(wns.group(1)) < 0:
        return False, f"setup wns {wns.group(1)} ns"
    ok, msg = liberty_verdict(lib_path, chosen)
    if not ok:
        return False, msg
    head = f"{not_timed}. " if not_timed else ""
    return True, f"{head}Liberty read, pg pins of each cell, wns {wns.group(1)}; {msg}"


# --- steps -------------------------------------------------------------------
def flow_env(work, views, chosen, lanes=LANES_PER_CELL):
    """What the flow's config.mk and Tcl read from the cell list."""
    names = [c.name for c in chosen]
    die, core = floorplan(len(names) * lanes)
    return {"AXLE_VERILOG": str(Path(work) / "design" / f"{DESIGN}.v"),
            "AXLE_SHIFTERS": " ".join(names),
            "AXLE_VDDL_INPUTS": " ".join(vddl_inputs(chosen)),
            "AXLE_LEF": str(views["lef"]), "AXLE_LIB": str(views["lib"]),
            "AXLE_GDS": " ".join(str(views["gds"][n]) for n in names),
            "AXLE_DIE_AREA": die, "AXLE_CORE_AREA": core}


# What a calling make passes down (`make test` runs this with --jobs): the
# flow's own Makefile is not written for parallel jobs at its top level and
# stops at once under them, so none of it reaches the flow.
CALLER_MAKE_VARS = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "GNUMAKEFLAGS")


def flow_make_env(base, axle_env):
    """Environment of the flow's make: the caller's, less its make state."""
    env = {k: v for k, v in base.items() if k not in CALLER_MAKE_VARS}
    env.update(PDK_ROOT=str(kit.pdk_root()), FLOW_HOME=str(FLOW_HOME), **axle_env)
    return env


def step_flow(work, views, chosen, clean=True):
    bad = views_problems(views, chosen)
    if bad:
        return False, "; ".join(bad), 0
    if clean and (Path(work) / "flow").exists():
        shutil.rmtree(Path(work) / "flow")
    (Path(work) / "flow").mkdir(parents=True, exist_ok=True)
    axle_env = flow_env(work, views, chosen)
    verilog = Path(axle_env["AXLE_VERILOG"])
    verilog.parent.mkdir(parents=True, exist_ok=True)
    text = chain_verilog(chosen)
    if not verilog.is_file() or verilog.read_text() != text:   # --keep reuses synthesis
        verilog.write_text(text)
    env = flow_make_env(os.environ, axle_env)
    cmd = ["make", "-f", str(FLOW_HOME / "Makefile"),
           f"DESIGN_CONFIG={BLOCK / 'config.mk'}", f"WORK_HOME={Path(work) / 'flow'}",
           f"NUM_CORES={NUM_CORES}"]
    rc, secs = _run(cmd, Path(work) / "flow.log", TIMEOUT_FLOW_S, cwd=str(Path(work) / "flow"),
                    env=env)
    if rc != 0:
        return False, f"flow exited {rc} (see flow.log)", secs
    ok, msg = flow_verdict(results_dir(work), chosen)
    return ok, msg, secs


def _openroad(script, log, work):
    tcl = Path(work) / (Path(log).stem + ".tcl")
    tcl.write_text(script)
    return _run(["openroad", "-no_init", "-exit", str(tcl)], log, TIMEOUT_CHECK_S)


PLACE_DUMP_TCL = """
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
proc um { v } { return [expr {$v / double($::dbu)}] }
foreach inst [$block getInsts] {
  if { [lsearch -exact {%(masters)s} [[$inst getMaster] getName]] < 0 } { continue }
  lassign [$inst getLocation] x y
  set row_orient none
  foreach row [$block getRows] {
    set bb [$row getBBox]
    if { [[$row getSite] getName] == "%(site)s" && [lindex [$row getOrigin] 1] == $y
         && $x >= [$bb xMin] && $x < [$bb xMax] } { set row_orient [$row getOrient] }
  }
  puts "AXLE_SHIFTER [$inst getName] [[$inst getMaster] getName] [$inst getOrient] $row_orient"
  foreach mterm [[$inst getMaster] getMTerms] {
    if { [$mterm getName] != "VDDL" } { continue }
    foreach mpin [$mterm getMPins] {
      foreach box [$mpin getGeometry] {
        if { [[$box getTechLayer] getName] != "%(track)s" } { continue }
        puts "AXLE_TRACK [$inst getName] [um [expr {$x + [$box xMin]}]] [um [expr {$x + [$box xMax]}]]\
 [um [expr {$y + [$box yMin]}]] [um [expr {$y + [$box yMax]}]]"
      }
    }
  }
}
foreach swire [[$block findNet VDDL] getSWires] {
  foreach sbox [$swire getWires] {
    if { [$sbox isVia] || [[$sbox getTechLayer] getName] != "TopMetal1" } { continue }
    if { [$sbox getDY] > [$sbox getDX] } {
      puts "AXLE_VDDL_STRIPE [um [$sbox xMin]] [um [$sbox xMax]] [um [$sbox yMin]] [um [$sbox yMax]]"
    }
  }
}
puts AXLE_PLACE_DONE
"""


def step_pdn(work, chosen):
    """check_power_grid on each supply, and the shifters' placement under the
    VDDL stripe, from one OpenROAD run on 6_final.odb.  Two verdicts."""
    res = results_dir(work)
    script = f"read_db {res / '6_final.odb'}\n"
    for net in SUPPLY_NETS:
        script += f"check_power_grid -net {net}\n"
    script += "puts AXLE_PDN_DONE\n"
    script += PLACE_DUMP_TCL % {"masters": " ".join(c.name for c in chosen),
                                "site": T.SITE_NAME, "track": T.VDDL_TRACK_LAYER}
    log = Path(work) / "pdn.log"
    rc, secs = _openroad(script, log, work)
    text = log.read_text() if log.is_file() else ""
    out = []
    for ok, msg in (pdn_verdict(text), place_verdict(text, chosen)):
        out.append((ok and rc == 0, msg if rc == 0 else f"openroad exited {rc}: {msg}", secs))
    return out


def step_cdl(work, views, chosen):
    res = results_dir(work)
    routed = Path(work) / "lvs" / f"{DESIGN}_routed.cdl"
    routed.parent.mkdir(parents=True, exist_ok=True)
    schematics = [Path(views["cdl"][c.name]) for c in chosen]
    masters = " ".join(str(p) for p in [KIT_CDL] + schematics)
    script = (f"read_db {res / '6_final.odb'}\n"
              f"write_cdl -include_fillers -masters {{{masters}}} {routed}\n")
    rc, secs = _openroad(script, Path(work) / "cdl.log", work)
    if rc != 0 or not routed.is_file():
        return False, f"write_cdl failed ({rc})", secs
    text = routed.read_text()
    ok, msg = cdl_verdict(text, chosen)
    full = Path(work) / "lvs" / f"{DESIGN}.cdl"
    full.write_text("\n".join(p.read_text() for p in [KIT_CDL] + schematics) + "\n" + text)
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


UNTIMED_TCL = """
foreach inst [get_cells -filter "ref_name == %(master)s" *] {
  puts "AXLE_UNTIMED_INST [get_full_name $inst] %(master)s"
  foreach pin {%(outputs)s} {
    set p [get_pins "[get_full_name $inst]/$pin"]
    foreach load [get_pins -of_objects [get_nets -of_objects $p]] {
      if { [get_full_name $load] == [get_full_name $p] } { continue }
      foreach e [get_fanout -from $load -flat -endpoints_only] {
        puts "AXLE_UNTIMED_FANOUT [get_full_name $p] [get_full_name $e]"
      }
    }
  }
}
"""


def step_sta(work, views, chosen):
    res = results_dir(work)
    script = Path(work) / "sta.tcl"
    script.write_text(
        f"read_liberty {KIT_TYP_LIB}\n"
        f"read_liberty {views['lib']}\n"
        + "".join(f"report_lib_cell [get_lib_cells */{c.name}]\n" for c in chosen
                  if c not in untimed(chosen))
        + f"read_verilog {res / '6_final.v'}\n"
        f"link_design {DESIGN}\n"
        f"read_sdc {res / '6_final.sdc'}\n"
        f"read_spef {res / '6_final.spef'}\n"
        "report_checks -path_delay max\n"
        "report_wns\n"
        "report_tns\n"
        "check_setup -verbose -unconstrained_endpoints\n"
        + "".join(UNTIMED_TCL % {"master": c.name, "outputs": " ".join(p.name for p in c.outputs)}
                  for c in untimed(chosen))
        + "puts AXLE_STA_DONE\n")
    log = Path(work) / "sta.log"
    rc, secs = _run(["sta", "-no_init", "-exit", str(script)], log, TIMEOUT_CHECK_S)
    ok, msg = sta_verdict(log.read_text() if log.is_file() else "", views["lib"], chosen)
    return ok and rc == 0, msg if rc == 0 else f"sta exited {rc}: {msg}", secs


def _jsonable(v):
    return {k: str(x) for k, x in v.items()} if isinstance(v, dict) else str(v)


def run(work, views, chosen, clean=True):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    summary = {"cells": [c.name for c in chosen], "lanes_per_cell": LANES_PER_CELL,
               "views": {k: _jsonable(v) for k, v in views.items()}, "steps": {}}

    def record(name, ok, msg, secs):
        summary["steps"][name] = {"pass": bool(ok), "detail": msg, "seconds": secs}
        print(f"{name:5s} {'PASS' if ok else 'FAIL'} {secs:7.1f}s  {msg}", flush=True)

    try:
        record("flow", *step_flow(work, views, chosen, clean))
        if summary["steps"]["flow"]["pass"]:
            pdn, place = step_pdn(work, chosen)
            record("pdn", *pdn)
            record("place", *place)
            record("cdl", *step_cdl(work, views, chosen))
            drc = start_drc(work)
            lvs = start_lvs(work) if summary["steps"]["cdl"]["pass"] else None
            record("sta", *step_sta(work, views, chosen))
            record("drc", *finish_drc(work, *drc))
            if lvs:
                record("lvs", *finish_lvs(work, *lvs))
    except Exception as exc:          # a crash is a failure, written down
        summary["error"] = repr(exc)
    want = ["flow", "pdn", "place", "cdl", "drc", "lvs", "sta"]
    summary["pass"] = "error" not in summary and all(
        summary["steps"].get(s, {}).get("pass") for s in want)
    # what OpenSTA cannot time is never counted as met: named beside the verdict
    summary["not_timed"] = [c.name for c in untimed(chosen)]
    (work / "summary.json").write_text(json.dumps(summary, indent=1))
    print("block sign-off:", "PASS" if summary["pass"] else "FAIL",
          f"(not timed, no Liberty: {', '.join(summary['not_timed'])})"
          if summary["not_timed"] else "")
    return summary


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run-dir", dest="work", default=str(REPO / "build" / "block"),
                    help="run folder (default build/block)")
    ap.add_argument("--cell", action="append", default=None,
                    help="a cell of the block (repeatable); default: every cell with the "
                         f"{VIEW!r} view")
    ap.add_argument("--build", default=os.environ.get("AXLE_BUILD", str(REPO / "build")),
                    help="build folder of the Liberty and the GDS files")
    ap.add_argument("--lef", help="default: lib/axle.lef")
    ap.add_argument("--lib", help=f"default: BUILD/lib/{LIBERTY_NAME}")
    ap.add_argument("--keep", action="store_true", help="reuse finished flow stages")
    a = ap.parse_args(argv)
    chosen = block_cells(a.cell)
    views = defaults(build=a.build, chosen=chosen)
    for k in ("lef", "lib"):
        if getattr(a, k):
            views[k] = Path(getattr(a, k))
    views = {k: ({n: Path(p).resolve() for n, p in v.items()} if isinstance(v, dict)
                 else Path(v).resolve()) for k, v in views.items()}
    s = run(a.work, views, chosen, clean=not a.keep)
    return 0 if s["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
