"""Draw small CMOS sub-cells with LibreCell lclayout 0.0.18 for IHP SG13G2.

`draw()` runs in the project's Python (klayout.db); it converts a CDL/SPICE
sub-circuit into lclayout's input form and runs this same file as a driver
under lclayout's own Python (its venv pins klayout 0.29.12):

    setarch -R <lclayout python> axle/lclayout_run.py --driver ...

Runs are made repeatable: PYTHONHASHSEED is fixed (lclayout's placer and
router iterate over sets of net names) and address randomisation is off
(`setarch -R`).  lclayout 0.0.18 has no placement seed to set.

lclayout's limits, as measured: it knows one supply pair by name
(VDD/VSS style), types a device NMOS by a model name starting with "n", and
draws minimum-length devices only.  The driver therefore renames the sub-cell's
PMOS bulk net to VDD and its NMOS bulk net to VSS for lclayout, and renames the
labels back afterwards (so a VDDL-domain inverter comes out with a VDDL rail).

A device with ng=N in the schematic (W is the total width, the kit's CDL
convention) is drawn as N equal parallel fingers, so that the extracted
finger count equals the schematic's.  A one-finger device wider than the row
allows (NMOS below the template's NWell edge, PMOS inside it; limits computed
in the tech file) is split into equal parallel fingers; the kit's LVS
combines them again.

The driver also: switches lclayout's well-tap step off (the lead adds the ties
under the rails), replaces lclayout's NWell with the template's band, adds the
pSD over the PMOS row, drops lclayout's helper texts and shape properties, and
writes the GDS without timestamps.  The router's effort is bounded by its
iteration count (ROUTER_MAX_ITERATIONS), not by time.
"""

import json
import os
import subprocess
import sys
import tempfile

PYTHONHASHSEED = "0"
TECH_FILE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "lclayout_tech.py")

# Kit device names -> the model names lclayout types by their first letter.
KIT_MODELS = {"SG13_LV_NMOS": "nmos", "SG13_LV_PMOS": "pmos"}
# lclayout's own supply names for its one supply pair.
LCLAYOUT_SUPPLY = "VDD"
LCLAYOUT_GROUND = "VSS"
# Minimum channel length, Gat.a1/Gat.a2 (SG13G2 Layout Rules, Section 5.8);
# longer channels do not fit lclayout's fixed gate pitch.
MIN_L_UM = 0.13
# Largest group measured: the 14 VDD-domain minimum-length devices of
# axle_lsup_1 (15 with one folded) drew in about 45 s; beyond that untested.
MAX_DEVICES = 16
# lclayout's command-line default.
ROUTER_MAX_ITERATIONS = 1000


def lclayout_python():
    """lclayout's own venv (klayout 0.29.12 pinned there): $AXLE_LCLAYOUT_PYTHON or build/venv."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    return os.environ.get("AXLE_LCLAYOUT_PYTHON") or os.path.join(root, "build/venv/lclayout/bin/python")


class LclayoutError(RuntimeError):
    """lclayout could not draw the sub-cell, or its output broke a convention."""


# --------------------------------------------------------------------------
# project side (klayout.db of the caller)
# --------------------------------------------------------------------------

def _read_subckt(netlist_text, cell_name):
    """The sub-circuit, read with the project's kit-MOS reader (keeps ng)."""
    from axle.signoff.pex import PexError, read_netlist
    with tempfile.TemporaryDirectory() as tmp:
        path = os.path.join(tmp, "in.sp")
        with open(path, "w") as f:
            f.write(netlist_text)
        try:
            netlist = read_netlist(path, case_sensitive=True)
        except PexError as exc:
            raise LclayoutError(str(exc)) from None
    circuit = netlist.circuit_by_name(cell_name)
    if circuit is None:
        raise LclayoutError(f"sub-circuit {cell_name!r} not in the netlist")
    return netlist, circuit


GRID_NM = 5  # the kit's drawing grid (DRC deck "grid")


def fold(width_nm, max_width_nm):
    """Equal parallel fingers for a device wider than the row allows.

    Returns the finger widths (nm).  Fingers stay on the drawing grid and add up
    to the drawn width exactly; raises LclayoutError if no such split exists.
    """
    if width_nm <= max_width_nm:
        return [width_nm]
    for k in range(2, 9):
        if width_nm % (k * GRID_NM) == 0 and width_nm // k <= max_width_nm:
            return [width_nm // k] * k
    raise LclayoutError(f"W={width_nm} nm: no equal split on the {GRID_NM} nm grid within {max_width_nm} nm")


def split_fingers(width_nm, ng, max_width_nm):
    """ng equal fingers (nm) adding up to the width; an error if they do not fit."""
    if ng < 1 or width_nm % (ng * GRID_NM):
        raise LclayoutError(f"W={width_nm} nm: no {ng} equal fingers on the {GRID_NM} nm grid")
    if width_nm // ng > max_width_nm:
        raise LclayoutError(f"W={width_nm} nm in {ng} fingers: {width_nm // ng} nm each exceeds "
                            f"the row's {max_width_nm} nm")
    return [width_nm // ng] * ng


def lclayout_netlist(netlist_text, cell_name, max_width_nm=None):
    """Rewrite one sub-circuit as lclayout input.

    `max_width_nm` ({"nmos": nm, "pmos": nm}) folds wider devices into equal
    parallel fingers named <device>_F<i> (the kit's LVS combines parallel
    devices).  Returns (text, rename) where rename maps lclayout's supply names
    back to the sub-cell's (e.g. {"VDD": "VDDL", "VSS": "VSS"}).
    """
    import klayout.db as kdb
    _netlist, circuit = _read_subckt(netlist_text, cell_name)
    ports = [p.name() for p in circuit.each_pin()]
    devices = []
    for d in circuit.each_device():
        cls = d.device_class()
        if not isinstance(cls, kdb.DeviceClassMOS4Transistor):
            raise LclayoutError(f"{d.expanded_name()}: not a 4-terminal MOS device")
        model = KIT_MODELS.get(cls.name.upper())
        if model is None:
            raise LclayoutError(f"{d.expanded_name()}: model {cls.name} is not a kit sg13_lv device")
        w_um, l_um = d.parameter("W"), d.parameter("L")
        if abs(l_um - MIN_L_UM) > 1e-6:
            raise LclayoutError(f"{d.expanded_name()}: L={l_um:g}u; lclayout draws L={MIN_L_UM}u only")
        nets = {t: d.net_for_terminal(t).name for t in ("D", "G", "S", "B")}
        devices.append((d.expanded_name(), model, nets, w_um, l_um, int(d.parameter("NG"))))
    if not devices:
        raise LclayoutError(f"{cell_name}: no devices")
    if len(devices) > MAX_DEVICES:
        raise LclayoutError(f"{cell_name}: {len(devices)} devices; lclayout limit here is {MAX_DEVICES}")

    supplies = sorted({n["B"] for _, m, n, *_ in devices if m == "pmos"})
    grounds = sorted({n["B"] for _, m, n, *_ in devices if m == "nmos"})
    if len(supplies) > 1 or len(grounds) > 1:
        raise LclayoutError(f"{cell_name}: one supply pair only (PMOS bulks {supplies}, NMOS bulks {grounds})")
    if not supplies or not grounds:
        raise LclayoutError(f"{cell_name}: needs both PMOS and NMOS devices")
    supply, ground = supplies[0], grounds[0]
    for net in (supply, ground):
        if net not in ports:
            raise LclayoutError(f"{cell_name}: bulk net {net} is not a port")
    to_lc = {supply: LCLAYOUT_SUPPLY, ground: LCLAYOUT_GROUND}
    for p in ports:
        if p not in to_lc and p.upper() in ("VDD", "VSS", "VCC", "GND", "VPWR", "VGND", "0"):
            raise LclayoutError(f"{cell_name}: signal port {p} has a supply name lclayout reserves")

    def name(net):
        return to_lc.get(net, net)

    lines = [f".SUBCKT {cell_name} " + " ".join(name(p) for p in ports)]
    for dev, model, nets, w_um, l_um, ng in devices:
        w_nm = int(round(w_um * 1000))
        if ng > 1:
            fingers = split_fingers(w_nm, ng, max_width_nm[model] if max_width_nm else w_nm)
        else:
            fingers = fold(w_nm, max_width_nm[model]) if max_width_nm else [w_nm]
        for i, w_f in enumerate(fingers, 1):
            label = f"M{dev}" if len(fingers) == 1 else f"M{dev}_F{i}"
            lines.append(f"{label} {name(nets['D'])} {name(nets['G'])} {name(nets['S'])} {name(nets['B'])} "
                         f"{model} W={w_f / 1000:.3f}u L={l_um:.4f}u")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n", {v: k for k, v in to_lc.items()}


def draw(netlist_text, cell_name, out_gds, lclayout_python, log_path=None, timeout_s=None):
    """Draw `cell_name` from `netlist_text` with lclayout; write `out_gds`.

    Returns the GDS path.  Raises LclayoutError if lclayout fails, its own LVS
    fails, or the result breaks the row conventions (checked by `check_gds`).
    """
    env = dict(os.environ, PYTHONHASHSEED=PYTHONHASHSEED, OMP_NUM_THREADS="1")
    limits = subprocess.run([lclayout_python, os.path.abspath(__file__), "--limits", TECH_FILE],
                            env=env, capture_output=True, text=True, timeout=timeout_s)
    if limits.returncode != 0:
        raise LclayoutError(f"cannot read the row limits from the tech file:\n{limits.stderr[-2000:]}")
    text, rename = lclayout_netlist(netlist_text, cell_name, json.loads(limits.stdout))
    out_gds = os.path.abspath(out_gds)
    os.makedirs(os.path.dirname(out_gds), exist_ok=True)
    with tempfile.TemporaryDirectory() as tmp:
        netlist_path = os.path.join(tmp, f"{cell_name}.sp")
        with open(netlist_path, "w") as f:
            f.write(text)
        cmd = ["setarch", "-R", lclayout_python, os.path.abspath(__file__), "--driver",
               netlist_path, cell_name, TECH_FILE, out_gds, json.dumps(rename, sort_keys=True)]
        # Relative cwd: nothing of lclayout's lands in the caller's directory.
        proc = subprocess.run(cmd, cwd=tmp, env=env, capture_output=True, text=True, timeout=timeout_s)
    if log_path:
        with open(log_path, "w") as f:
            f.write(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        tail = "\n".join((proc.stdout + proc.stderr).splitlines()[-15:])
        raise LclayoutError(f"lclayout failed on {cell_name} (exit {proc.returncode}):\n{tail}")
    check_gds(out_gds, cell_name, rename[LCLAYOUT_SUPPLY], rename[LCLAYOUT_GROUND])
    return out_gds


def check_gds(gds_path, cell_name, supply_net, ground_net):
    """Check the row conventions the lead relies on; raise LclayoutError if broken.

    One top cell; prBoundary (0,0)-(w, KIT_ROW_HEIGHT) with w a site multiple;
    Metal1 rails exactly RAIL_WIDTH wide centred on y=0 and y=KIT_ROW_HEIGHT;
    texts only on Metal1.text, the ground label on the bottom rail and the
    supply label on the top rail; no Activ under the rails (no ties).
    """
    import klayout.db as kdb
    from axle import template as t
    layout = kdb.Layout()
    layout.read(gds_path)
    top = layout.cell(cell_name)
    if top is None or len(list(layout.top_cells())) != 1:
        raise LclayoutError(f"{gds_path}: expected one top cell {cell_name}")
    dbu = layout.dbu

    def region(name):
        li = layout.find_layer(*t.LAYERS[name])
        return kdb.Region() if li is None else kdb.Region(top.begin_shapes_rec(li)).merged()

    boundary = region("prBoundary")
    if boundary.count() != 1:
        raise LclayoutError("prBoundary: expected one box")
    box = boundary.bbox()
    width, height = box.width(), box.height()
    if box.left != 0 or box.bottom != 0 or height != t.dbu(t.KIT_ROW_HEIGHT):
        raise LclayoutError(f"prBoundary {box} is not (0,0) x {t.KIT_ROW_HEIGHT} um")
    if width % t.dbu(t.SITE_WIDTH):
        raise LclayoutError(f"width {width * dbu:.3f} um is not a multiple of {t.SITE_WIDTH}")
    half = t.dbu(t.RAIL_WIDTH) // 2
    metal1 = region("Metal1")
    for y in (0, height):
        rail = kdb.Region(kdb.Box(0, y - half, width, y + half))
        if not (rail - metal1).is_empty():
            raise LclayoutError(f"no {t.RAIL_WIDTH} um Metal1 rail at y={y * dbu:.3f}")
        # The rail must be exactly RAIL_WIDTH: nothing of the rail's polygon
        # continues along the edge just outside it.
        for y_out in (y - half - 1, y + half):
            strip = kdb.Region(kdb.Box(0, y_out, width, y_out + 1))
            if (strip & metal1).area() >= width:
                raise LclayoutError(f"rail at y={y * dbu:.3f} wider than {t.RAIL_WIDTH} um")
    texts = {}
    text_layer = t.LAYERS["Metal1.text"]
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        for s in top.shapes(li).each():
            if not s.is_text():
                continue
            if (info.layer, info.datatype) != text_layer:
                raise LclayoutError(f"text {s.text_string!r} on {info}, expected Metal1.text {text_layer}")
            texts.setdefault(s.text_string, []).append((s.text_pos.x, s.text_pos.y))
    for net, y in ((ground_net, 0), (supply_net, height)):
        if not any(py == y for _px, py in texts.get(net, [])):
            raise LclayoutError(f"no Metal1.text label {net} on the rail at y={y * dbu:.3f}")
    # No ties: no Activ under the rails (the lead adds them).
    activ = region("Activ")
    for y in (0, height):
        if not (activ & kdb.Region(kdb.Box(0, y - half, width, y + half))).is_empty():
            raise LclayoutError(f"Activ under the rail at y={y * dbu:.3f}: ties are the lead's")
    return {"width_um": width * dbu, "labels": sorted(texts)}


# --------------------------------------------------------------------------
# driver side (lclayout's Python)
# --------------------------------------------------------------------------

def load_tech(path):
    """Load the tech module with __file__ set (lclayout's loader leaves it unset)."""
    import importlib.machinery
    import types
    loader = importlib.machinery.SourceFileLoader("axle_lclayout_tech", path)
    module = types.ModuleType(loader.name)
    module.__file__ = path
    loader.exec_module(module)
    return module


def _driver(netlist_path, cell_name, tech_path, out_gds, rename_json):
    import logging
    import klayout.db as db
    from lclayout.standalone import LcLayout
    from lclayout.place import meta_placer
    from lclayout.graphrouter.hv_router import HVGraphRouter
    from lclayout.graphrouter.pathfinder import PathFinderGraphRouter
    from lclayout.graphrouter.signal_router import DijkstraRouter
    from lclayout.layout import layers as L
    from lclayout.lvs import lvs
    from lclayout.writer.writer import remap_layers

    logging.basicConfig(level=logging.WARNING, format="%(module)s %(levelname)s: %(message)s")
    tech = load_tech(tech_path)
    rename = json.loads(rename_json)

    layout = db.Layout()
    router = HVGraphRouter(PathFinderGraphRouter(DijkstraRouter(), max_iterations=ROUTER_MAX_ITERATIONS),
                           orientation_change_penalty=tech.orientation_change_penalty)
    layouter = LcLayout(tech=tech, layout=layout, placer=meta_placer.MetaTransistorPlacer(), router=router)
    # Ties are the lead's: lclayout's tap search and tap implants are skipped.
    layouter._08_2_insert_well_taps = lambda vdd_net, gnd_net: None
    layouter._08_03_connect_well_taps = lambda gnd_net, vdd_net: None

    problems = layouter_transistor_check(netlist_path, cell_name, tech)
    if problems:
        print("\n".join(problems), file=sys.stderr)
        return 3

    cell, _pins, _debug = layouter.create_cell_layout(cell_name, netlist_path, None)
    shapes = layouter.shapes
    width = layouter._cell_width


    # NWell: the template's band instead of lclayout's half-cell and boxes.
    shapes[L.l_nwell].clear()
    shapes[L.l_nwell].insert(db.Box(-tech.nwell_ext_x, tech.nwell_y0, width + tech.nwell_ext_x, tech.nwell_y1))
    # pSD over the PMOS row.
    pdiff = db.Region(shapes[L.l_pdiffusion]).merged()
    shapes[L.l_pplus].clear()
    if not pdiff.is_empty():
        y0 = pdiff.bbox().bottom - tech.psd_gate_enclosure
        shapes[L.l_pplus].insert(db.Box(-tech.psd_ext_x, y0, width + tech.psd_ext_x, tech.psd_y1))

    # Minimum areas on the merged shapes (see area_rules in the tech file).
    for layer_name, min_area in sorted(tech.area_rules.items()):
        for poly in db.Region(shapes[layer_name]).merged().each():
            if poly.area() < min_area:
                print(f"{layer_name} polygon {poly} below minimum area {min_area} nm^2", file=sys.stderr)
                return 4

    # lclayout's own LVS (3-terminal devices) before anything is written.
    reference = lvs.read_netlist_mos4_to_mos3(netlist_path)
    # The SPICE reader upper-cases names.
    for c in [c for c in reference.each_circuit() if c.name.upper() != cell_name.upper()]:
        reference.remove(c)
    extracted = lvs.extract_netlist(layout, cell)
    if not lvs.compare_netlist(extracted, reference):
        print(f"lclayout LVS mismatch for {cell_name}", file=sys.stderr)
        return 2

    out = remap_layers(layout, tech.output_map)
    out.dbu = tech.db_unit * 1e6
    top = out.cell(cell_name)
    for other in [c.cell_index() for c in out.each_cell() if c.cell_index() != top.cell_index()]:
        out.delete_cell(other)
    label_info = db.LayerInfo(*tech.output_map[L.l_metal1_label])
    for li in out.layer_indexes():
        info = out.get_info(li)
        s = top.shapes(li)
        texts = [x.text for x in s.each() if x.is_text()]
        region = db.Region(s).merged()   # polygons only, properties dropped
        s.clear()
        s.insert(region)
        if info.layer == label_info.layer and info.datatype == label_info.datatype:
            for text in sorted(texts, key=lambda x: (x.string, x.x, x.y)):
                s.insert(db.Text(rename.get(text.string, text.string), text.trans))
    opts = db.SaveLayoutOptions()
    opts.gds2_write_timestamps = False
    out.write(out_gds, opts)
    return 0


def layouter_transistor_check(netlist_path, cell_name, tech):
    """Device widths that cannot fit the row (NWell band of the template)."""
    from lccommon.net_util import load_transistor_netlist
    from lclayout.place.place import ChannelType
    problems = []
    transistors, _pins = load_transistor_netlist(netlist_path, cell_name)
    for t in transistors:
        w = int(round(t.channel_width / tech.db_unit))
        limit = tech.max_nmos_width if t.channel_type == ChannelType.NMOS else tech.max_pmos_width
        if w > limit:
            problems.append(f"M{t.name}: W={w} nm exceeds the row's {limit} nm")
    return problems


def _limits(tech_path):
    tech = load_tech(tech_path)
    print(json.dumps({"nmos": tech.max_nmos_width, "pmos": tech.max_pmos_width}, sort_keys=True))
    return 0


def _rules(tech_path):
    print(json.dumps(load_tech(tech_path).RULES_UM, sort_keys=True))
    return 0


if __name__ == "__main__":
    if len(sys.argv) == 7 and sys.argv[1] == "--driver":
        sys.exit(_driver(*sys.argv[2:]))
    if len(sys.argv) == 3 and sys.argv[1] == "--limits":
        sys.exit(_limits(sys.argv[2]))
    if len(sys.argv) == 3 and sys.argv[1] == "--rules":
        sys.exit(_rules(sys.argv[2]))
    print("usage: lclayout_run.py --driver NETLIST CELL TECH OUT_GDS RENAME_JSON | --limits TECH | --rules TECH",
          file=sys.stderr)
    sys.exit(64)
