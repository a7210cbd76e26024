"""Level-up shifter family (axle_lsup_*): layout of the double-height cell.

Every cell of the family shares this floorplan; its description
(cells/<cell>/cell.yaml, layout: sites, output_stage_site) places the output
stage and sets the width, and every device's W and L is read from its hand
schematic (cells/<cell>/<cell>.cdl).  The output stage is the group of
schematic devices the description names (layout.output_stage) between the
core's node OUT and the pin X: one inverter for drive 1, an inverter chain
for higher drives.  Floorplan (x grows to the right, y up;
the template gives the rails: VSS at y=0 and y=CELL_HEIGHT, VDD in the middle):

  left zone (no VDDH NWell)       | VDDH zone (NWell band round the VDD rail)
  top half:  MNI, the VDDL island |  MP3/MN3 column, auxiliary stage MP5-7/MN5-7
             (MPI + ntap1 tie)    |
  bottom:    empty                |  MP1 (long), MP2, MP4 / MN4, MN1, MN2,
                                  |  output stage OUT -> X (lclayout)

The island keeps NW.b1 from the VDDH NWell and from a neighbour's NWell
(template.VDDL_ISLAND_MIN_EDGE).  Routing: Metal1 horizontal tracks in the
two channels between the NMOS and PMOS rows, Metal2 verticals between the
halves; in the top half the N-row drains reach Metal2 only below the VDDL
Metal2 track.  LibreCell's lclayout draws the output stage from the hand
schematic's lines (axle.lclayout_run; ng fingers drawn as ng parallel
devices); klayout.db draws the rest, one finger per device, and stitches the
output stage in.  The README says why lclayout draws no more.
The cell's only net names are on its pin shapes: A and X on Metal1, VDDL on
the Metal2 track, VDD and VSS on the rails.
"""

import pathlib
import tempfile

import klayout.db as db

from axle import cells
from axle import lclayout_run
from axle import rules as R
from axle import template as T
from axle.draw import Canvas, Strip, snap

# row geometry (um): device Activ edges in each half, from the rails inward
Y_BN = 0.50                      # bottom NMOS Activ bottom (pSD.j from the ptap pSD)
Y_BP = 3.28                      # bottom PMOS Activ top (pSD.d1/pSD.i below the ntap)
Y_TP = T.CELL_HEIGHT - Y_BP      # top PMOS Activ bottom (mirror)
Y_TN = T.CELL_HEIGHT - Y_BN      # top NMOS Activ top (mirror)

XL = 4.76                        # VDDH NWell left edge: island right + NW.b1
X_V = XL + R.NW_ENC_PACT         # first VDDH PMOS Activ


class Sizes:
    """W and L (um) of the hand schematic's devices; klayout.db draws each as one finger."""

    def __init__(self, cell):
        self.cell = cell
        self.dev = cells.device_sizes(cell)
        self.output_stage = output_stage(cell)

    def __call__(self, name):
        if name not in self.dev:
            raise ValueError(f"{self.cell.cdl}: no device {name}")
        w, l, ng = self.dev[name]
        if ng != 1 and name not in self.output_stage:
            raise ValueError(f"{self.cell.cdl}: {name} has ng={ng}; this floorplan draws it as one finger")
        return w, l

    def w(self, name):
        return self(name)[0]

    def l(self, name):
        return self(name)[1]


def tap_rows(cv, width):
    """Rails with the substrate and NWell ties under them, as the kit ties them."""
    for net, yc in T.RAILS:
        cv.box("Metal1", 0, yc - T.RAIL_WIDTH / 2, width, yc + T.RAIL_WIDTH / 2)
        cv.box("Metal1.pin", 0, yc - T.RAIL_WIDTH / 2, width, yc + T.RAIL_WIDTH / 2)
        cv.label("Metal1.text", net, width / 2, yc)
        if net == "VSS":
            x0, x1 = 0.0, width
            cv.box("pSD", x0 - T.TAP_PSD_EXT_X, yc - T.PTAP_PSD_HALF,
                   x1 + T.TAP_PSD_EXT_X, yc + T.PTAP_PSD_HALF)
        else:
            x0, x1 = XL + R.NW_ENC_NTAP, width
        cv.box("Activ", x0, yc - T.TAP_ACTIV_HALF, x1, yc + T.TAP_ACTIV_HALF)
        x = T.TAP_CONT_X0
        while x + R.CNT <= width:
            if x >= x0 + R.CNT_ACT_ENC - 1e-9 and x + R.CNT <= x1 - R.CNT_ACT_ENC + 1e-9:
                cv.cont(x + R.CNT / 2, yc)
            x += T.TAP_CONT_PITCH


def bar_to(cv, t, y):
    """Extend a terminal's Metal1 bar (over its contacts) to reach y."""
    lo = t["cy"][0] - R.CNT / 2 - R.M1_ENDCAP_CNT
    hi = t["cy"][-1] + R.CNT / 2 + R.M1_ENDCAP_CNT
    cv.box("Metal1", t["xc"] - R.CNT / 2, min(lo, y), t["xc"] + R.CNT / 2, max(hi, y))


def to_rail(cv, strips, net, y):
    """Run every terminal of `net` in these strips up or down to its rail."""
    for s in strips:
        for t in s.terms:
            if t["net"] == net:
                bar_to(cv, t, y)


def gate_poly_to(cv, g, y):
    """Extend a gate's GatPoly column from its Activ edge to y."""
    cv.box("GatPoly", g["x0"], min(g["y0"], y), g["x1"], max(g["y1"], y))


def m1(cv, x0, y0, x1, y1):
    cv.box("Metal1", x0, y0, x1, y1)


def hm1(cv, y, x0, x1):
    """Horizontal Metal1 track of width M1.a between x0 and x1."""
    cv.hwire("Metal1", y, min(x0, x1), max(x0, x1), R.M1_W)


def join(cv, x0, x1, y, h=0.21):
    """Metal1 between two landings on one row, as tall as the smaller landing."""
    cv.box("Metal1", min(x0, x1), y - h / 2, max(x0, x1), y + h / 2)


def pad_m1(cv, x, y):
    """Metal1 round a stacked Via1 on a lone drain, big enough for M1.d."""
    cv.box("Metal1", x - 0.105, y - 0.23, x + 0.105, y + 0.23)


def output_stage(cell):
    """The schematic devices lclayout draws, from the description (layout.output_stage)."""
    names = cell.layout.get("output_stage")
    if not names or not all(isinstance(n, str) for n in names):
        raise ValueError(f"{cell.name}: layout.output_stage must list the output stage's devices")
    return tuple(n.upper() for n in names)


def output_stage_netlist(cell, sub):
    """The output stage's sub-circuit `sub` (ports X OUT VDD VSS), its lines
    taken from the hand schematic."""
    names = output_stage(cell)
    lines = cell.cdl.read_text().splitlines()
    devs = [l for l in lines if l.split() and l.split()[0].upper() in names]
    if len(devs) != len(names):
        raise ValueError(f"{cell.cdl}: expected devices {names}")
    return "\n".join([f".SUBCKT {sub} X OUT VDD VSS", *devs, ".ENDS", ""])


def stitch_lclayout(cv, gds, sub_name, x0):
    """Copy lclayout's drawn shapes into the cell at x0, flat.

    Its texts and pin shapes are left out: the cell labels its own pins, and
    an internal OUT text would become a pin of the cell.  Returns the merged
    Metal1 region of the sub-cell, moved, to find its pins.
    """
    ly = db.Layout()
    ly.read(str(gds))
    sub = ly.cell(sub_name)
    if sub is None:
        raise ValueError(f"{gds}: no cell {sub_name}")
    shift = db.Trans(T.dbu(x0), 0)
    skip = {T.LAYERS["Metal1.text"], T.LAYERS["Metal1.pin"], T.LAYERS["prBoundary"]}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        key = (info.layer, info.datatype)
        if key in skip:
            continue
        name = next((k for k, v in T.LAYERS.items() if v == key), None)
        if name is None:
            raise ValueError(f"lclayout drew on an unexpected layer {key}")
        for sh in sub.shapes(li).each():
            if sh.is_text():
                continue
            cv.cell.shapes(cv.li[name]).insert(sh.polygon.transformed(shift))
    texts = {}
    for sh in sub.shapes(ly.layer(*T.LAYERS["Metal1.text"])).each():
        if sh.is_text():
            d = sh.text.trans.disp
            texts[sh.text.string] = db.Point(d.x + T.dbu(x0), d.y)
    m1 = db.Region(sub.shapes(ly.layer(*T.LAYERS["Metal1"]))).merged().transformed(shift)
    return m1, texts


def pin_shape(m1, point):
    """The Metal1 polygon of the stitched sub-cell that holds a pin text."""
    for p in m1.each():
        if p.inside(point):
            return p
    raise ValueError(f"no Metal1 under pin text at {point}")


def via_on_bar(bar, others, y):
    """Leftmost x on a horizontal Metal1 bar where a Via1 and its Metal1 pad
    keep M1.b from every other Metal1 shape."""
    hw = R.V1 / 2 + R.V1_M1_ENDCAP
    hh = R.V1 / 2 + R.V1_M1_SIDE
    box = bar.bbox()
    x = box.left * T.DBU_UM + hw
    while x + hw <= box.right * T.DBU_UM:
        pad = db.Region(db.Box(T.dbu(x - hw), T.dbu(y - hh), T.dbu(x + hw), T.dbu(y + hh)))
        if others.interacting(pad.sized(T.dbu(R.M1_SPACE) - 1)).is_empty():
            return snap(x)
        x += 0.005
    raise ValueError("no room for a Via1 on the output stage's OUT bar")


def m2(cv, x, y0, y1):
    cv.vwire("Metal2", x, min(y0, y1), max(y0, y1), R.M2_W)


def recipe(cell):
    """(sites, output stage x in um) from the cell's description; cells.load
    has checked the sites."""
    site = cell.layout.get("output_stage_site")
    if not isinstance(site, int) or isinstance(site, bool) or not 0 < site < cell.layout["sites"]:
        raise ValueError(f"{cell.name}: layout.output_stage_site must be a site inside the cell")
    return cell.layout["sites"], site * T.SITE_WIDTH


def build(cell, lcl_python, workdir=None):
    """Draw `cell` (an axle.cells.Cell of this family); returns the Canvas."""
    sites, x_lcl = recipe(cell)
    sz = Sizes(cell)
    width = sites * T.SITE_WIDTH
    cv = Canvas(cell.name)
    H = T.CELL_HEIGHT
    tap_rows(cv, width)
    cv.box("prBoundary", 0, 0, width, H)

    # ---------------- bottom half --------------------------------------
    bp1 = Strip(X_V, Y_BP, "down", [
        ("t", "QA"), ("g", "MP1", "QA", *sz("MP1")), ("t", "VDD"),
        ("g", "MP2", "QA", *sz("MP2")), ("t", "n2", {"cont": False, "len": 0.38}),
        ("g", "MP4", "QC", *sz("MP4")), ("t", "OUT")]).draw(cv)
    bn1 = Strip(X_V, Y_BN, "up", [
        ("t", "QA"), ("g", "MN4", "QB", *sz("MN4")), ("t", "n1", {"cont": False}),
        ("g", "MN1", "AN", *sz("MN1")), ("t", "VSS")]).draw(cv)
    mp4 = bp1.gates["MP4"]
    bn2 = Strip(mp4["x0"] - (R.CNT_ACT_ENC + R.CNT + R.CNT_ACT_TO_GAT), Y_BN, "up", [
        ("t", "VSS"), ("g", "MN2", "QC", *sz("MN2")), ("t", "OUT")]).draw(cv)

    to_rail(cv, (bp1,), "VDD", T.KIT_ROW_HEIGHT)
    to_rail(cv, (bn1, bn2), "VSS", 0.0)

    # QA: drains joined by a Metal1 bar at the left end; MP1 is diode-connected
    qa_n, qa_p = bn1.term("QA"), bp1.term("QA")
    assert abs(qa_n["xc"] - qa_p["xc"]) < 1e-6
    bar_to(cv, qa_n, qa_p["cy"][-1])
    bar_to(cv, qa_p, qa_n["cy"][0])
    mp1, mp2 = bp1.gates["MP1"], bp1.gates["MP2"]
    y_qa = 2.62
    xq = qa_p["xc"] + 0.36
    cv.box("GatPoly", xq - 0.15, y_qa - 0.15, xq + 0.15, mp1["y0"])
    cv.poly_contact(xq, y_qa)
    m1(cv, qa_p["xc"], y_qa - R.CNT / 2, xq, y_qa + R.CNT / 2)
    # MP2's gate joins MP1's below the Activ, clear of the stepped VDD terminal
    vdd_t = bp1.term("VDD")
    yb1 = vdd_t["y0"] - R.GAT_TO_ACT
    yb0 = yb1 - 0.30
    cv.box("GatPoly", mp1["x1"] - 0.41, yb0, mp2["x1"], yb1)
    cv.box("GatPoly", mp1["x1"] - 0.41, yb1, mp1["x1"] - R.GAT_TO_ACT, mp1["y0"])
    gate_poly_to(cv, mp2, yb0)

    # QB arrives on Metal2 at MN4's gate
    mn4 = bn1.gates["MN4"]
    y_qb = 1.84
    xc = snap(qa_n["xc"] + R.CNT / 2 + R.M1_SPACE + R.CNT / 2)
    gate_poly_to(cv, mn4, y_qb)
    cv.box("GatPoly", mn4["x0"], y_qb - 0.15, xc + R.CNT / 2 + R.CNT_GAT_ENC, y_qb + 0.15)
    cv.poly_contact(xc, y_qb, m1=None)
    x_qb = snap(qa_n["xc"] + 0.46)
    cv.via1(x_qb, y_qb, m1_dir="h")
    cv.box("Metal1", xc - R.CNT / 2, y_qb - 0.145, x_qb + 0.145, y_qb + 0.145)

    # AN arrives on Metal2 at MN1's gate
    mn1 = bn1.gates["MN1"]
    y_an_b = 1.20
    xa = mn1["x0"] + R.CNT_GAT_ENC + R.CNT / 2 + 0.01
    gate_poly_to(cv, mn1, y_an_b)
    cv.box("GatPoly", mn1["x0"], y_an_b - 0.15, xa + R.CNT / 2 + R.CNT_GAT_ENC, y_an_b + 0.15)
    cv.poly_contact(xa, y_an_b)
    x_an = snap(x_qb + 0.60)
    cv.via1(x_an, y_an_b, m1_dir="h")
    join(cv, xa, x_an, y_an_b, 0.16)

    # QC: MP4/MN2 share a gate column; contact left of it, via further left
    mn2 = bn2.gates["MN2"]
    cv.box("GatPoly", mp4["x0"], mn2["y1"], mp4["x1"], mp4["y0"])
    y_qc = 1.88
    xqc = mp4["x1"] - R.CNT_GAT_ENC - R.CNT / 2 - 0.02
    cv.box("GatPoly", xqc - R.CNT / 2 - R.CNT_GAT_ENC, y_qc - 0.15, mp4["x1"], y_qc + 0.15)
    cv.poly_contact(xqc, y_qc, m1="v")
    x_qc = snap(vdd_t["xc"] + 0.25)
    cv.via1(x_qc, y_qc, m1_dir="h")
    join(cv, x_qc, xqc, y_qc, 0.16)

    # OUT: drains joined by a full Metal1 bar, out to lclayout's output stage
    out_n, out_p = bn2.term("OUT"), bp1.term("OUT")
    bar_to(cv, out_n, out_p["cy"][-1])
    bar_to(cv, out_p, out_n["cy"][0])
    if out_p["x1"] + R.ACT_SPACE > x_lcl + 0.33 - 1e-9:
        raise ValueError("lclayout output stage placed too close to the OUT drains")
    sub = f"{cell.name}_s_out"
    with tempfile.TemporaryDirectory(dir=workdir) as tmp:
        gds = pathlib.Path(tmp) / f"{sub}.gds"
        lclayout_run.draw(output_stage_netlist(cell, sub), sub, str(gds), lcl_python)
        lcl_m1, lcl_texts = stitch_lclayout(cv, gds, sub, x_lcl)
    if lcl_m1.bbox().right > T.dbu(width):
        raise ValueError(f"{cell.name}: the output stage ends at "
                         f"{lcl_m1.bbox().right * T.DBU_UM:.2f} um, past the cell's {width:.2f} um "
                         f"(layout.sites)")
    for name in ("OUT", "X"):
        if name not in lcl_texts:
            raise ValueError(f"lclayout output stage has no {name} pin text")
    out_poly = pin_shape(lcl_m1, lcl_texts["OUT"])
    out_pin = out_poly.bbox()
    y_out_b = snap((out_pin.center().y) * T.DBU_UM)
    x_out = snap(out_n["xc"] + 0.16)
    x_pin = out_pin.left * T.DBU_UM + 0.01
    others = lcl_m1 - db.Region(out_poly)
    straight = db.Region(db.Box(T.dbu(out_n["xc"]), T.dbu(y_out_b - 0.08), T.dbu(x_pin),
                                T.dbu(y_out_b + 0.08)))
    if others.interacting(straight.sized(T.dbu(R.M1_SPACE) - 1)).is_empty():
        # the OUT gate bar is the output stage's leftmost Metal1: join it on Metal1
        join(cv, out_n["xc"], x_pin, y_out_b, 0.16)
    else:
        # other nets of the output stage stand between: hop over them on Metal2
        join(cv, out_n["xc"], x_out, y_out_b, 0.16)
        x_hop = via_on_bar(out_poly, others, y_out_b)
        cv.via1(x_hop, y_out_b, m1_dir="h", m2_dir="h")
        cv.box("Metal2", x_out, y_out_b - R.M2_W / 2, x_hop, y_out_b + R.M2_W / 2)
    cv.via1(x_out, y_out_b, m1_dir="h")

    # X: lclayout's output shape is the pin
    xp = pin_shape(lcl_m1, lcl_texts["X"])
    cv.cell.shapes(cv.li["Metal1.pin"]).insert(xp)
    cv.label("Metal1.text", "X", lcl_texts["X"].x * T.DBU_UM, lcl_texts["X"].y * T.DBU_UM)

    # ---------------- top half -------------------------------------------
    # tracks in the top channel (see module docstring)
    y_out_t, y_a, y_an = 5.22, 5.59, 5.97
    y_nvia = 6.405            # N-row drains meet Metal2 here, below the VDDL track
    # MP3/MN3 column above the QB Metal2
    tp1_x0 = x_qb - (R.CNT_ACT_ENC + R.CNT / 2)
    tp1 = Strip(tp1_x0, Y_TP, "up", [
        ("t", "QB"), ("g", "MP3", "OUT", *sz("MP3")), ("t", "VDD")]).draw(cv)
    tn1 = Strip(tp1_x0, Y_TN, "down", [
        ("t", "QB"), ("g", "MN3", "AN", *sz("MN3")), ("t", "VSS")]).draw(cv)
    # auxiliary stage: QC column above the QC Metal2
    tp2_x0 = x_qc - (R.CNT_ACT_ENC + R.CNT / 2)
    tp2 = Strip(tp2_x0, Y_TP, "up", [
        ("t", "QC"), ("g", "MP5", "AN", *sz("MP5")), ("t", "QE", {"cont": False, "len": 0.38}),
        ("g", "MP7", "QD", *sz("MP7")), ("t", "VDD"), ("g", "MP6", "QD", *sz("MP6")),
        ("t", "QD")]).draw(cv)
    tn2 = Strip(tp2_x0, Y_TN, "down", [
        ("t", "QC"), ("g", "MN5", "AN", *sz("MN5")), ("t", "VSS"),
        ("g", "MN7", "A", *sz("MN7")), ("t", "n3", {"cont": False, "len": 0.38}),
        ("g", "MN6", "OUT", *sz("MN6")), ("t", "QD")]).draw(cv)
    to_rail(cv, (tp1, tp2), "VDD", T.KIT_ROW_HEIGHT)
    to_rail(cv, (tn1, tn2), "VSS", H)

    def p_to_n_m2(p_t, n_t, x, y_bottom):
        """P drain (stacked via) and N drain (bar down to a via) on one Metal2."""
        cv.via1(x, p_t["cy"][0])
        pad_m1(cv, x, p_t["cy"][0])
        bar_to(cv, n_t, y_nvia - 0.145)
        cv.via1(x, y_nvia)
        m2(cv, x, y_bottom, y_nvia + 0.145)

    p_to_n_m2(tp1.term("QB"), tn1.term("QB"), x_qb, y_qb)
    p_to_n_m2(tp2.term("QC"), tn2.term("QC"), x_qc, y_qc)
    qd_p, qd_n = tp2.term("QD"), tn2.term("QD")
    p_to_n_m2(qd_p, qd_n, qd_p["xc"], qd_p["cy"][0])

    # MP6/MP7 gates (QD): a thin GatPoly bar above the PMOS, contact right of QD
    mp6, mp7 = tp2.gates["MP6"], tp2.gates["MP7"]
    yq0 = Y_TP + max(sz.w("MP6"), sz.w("MP7")) + R.GAT_TO_ACT
    yq1 = yq0 + 0.20
    xqd = qd_p["x1"] + 0.20
    cv.box("GatPoly", mp7["x0"], yq0, xqd, yq1)
    gate_poly_to(cv, mp7, yq1)
    gate_poly_to(cv, mp6, yq1)
    ycq = Y_TP + max(sz.w("MP6"), sz.w("MP7")) + R.CNT_GAT_TO_ACT + R.CNT / 2 + 0.01
    cv.box("GatPoly", xqd - 0.15, yq0, xqd + 0.15, ycq + 0.15)
    cv.poly_contact(xqd, ycq)
    m1(cv, qd_p["xc"] - R.CNT / 2, ycq - R.CNT / 2, xqd, ycq + R.CNT / 2)
    cv.box("Metal1", qd_p["xc"] - 0.105, qd_p["cy"][0], qd_p["xc"] + 0.105, ycq + R.CNT / 2)

    # OUT track: MP3 (P side of column 1), MN6, Metal2 from below
    mp3, mn3 = tp1.gates["MP3"], tn1.gates["MN3"]
    mn6, mn7, mp5 = tn2.gates["MN6"], tn2.gates["MN7"], tp2.gates["MP5"]
    gate_poly_to(cv, mp3, y_out_t + 0.15)
    cv.poly_contact(mp3["xc"], y_out_t)
    gate_poly_to(cv, mn6, y_out_t - 0.15)
    cv.poly_contact(mn6["xc"], y_out_t)
    hm1(cv, y_out_t, mp3["xc"] - R.CNT / 2, mn6["xc"] + R.CNT / 2)
    cv.via1(x_out, y_out_t, m1_dir="h")
    m2(cv, x_out, y_out_b, y_out_t)

    # AN track: MN3 (N side of column 1), MP5/MN5 shared gate, Metal2 down
    gate_poly_to(cv, mn3, y_an - 0.15)
    cv.poly_contact(mn3["xc"], y_an)
    cv.box("GatPoly", mp5["x0"], mp5["y1"], mp5["x1"], tn2.gates["MN5"]["y0"])
    cv.poly_contact(mp5["xc"], y_an)
    cv.via1(x_an, y_an, m1_dir="h")
    m2(cv, x_an, y_an_b, y_an)

    # A track: MN7
    xa7 = mn7["xc"] - 0.02
    gate_poly_to(cv, mn7, y_a - 0.15)
    cv.box("GatPoly", xa7 - 0.15, y_a - 0.15, mn7["x1"], y_a + 0.15)
    cv.poly_contact(xa7, y_a)

    # ---------------- left zone: VDDL island and MNI ------------------------
    isl_x0 = T.VDDL_ISLAND_MIN_EDGE
    isl_x1 = XL - T.NW_B1
    xi = (isl_x0 + isl_x1) / 2
    act, l_mpi = sz("MPI")
    # MPI drawn vertically: VDDL terminal below, gate, AN terminal on the AN track
    yi_an = y_an
    yi_g1 = yi_an - (R.CNT / 2 + R.CNT_ACT_TO_GAT)
    yi_g0 = yi_g1 - l_mpi
    yi_v0 = yi_g0 - (R.CNT_ACT_TO_GAT + R.CNT + R.CNT_ACT_ENC)
    yi_a1 = yi_an + R.CNT / 2 + R.CNT_ACT_ENC
    cv.box("Activ", xi - act / 2, yi_v0, xi + act / 2, yi_a1)
    cv.box("GatPoly", xi - act / 2 - R.GAT_ENDCAP, yi_g0, 3.25, yi_g1)
    y_vc = yi_g0 - R.CNT_ACT_TO_GAT - R.CNT / 2
    cv.cont(xi, yi_an)
    cv.cont(xi, y_vc)
    # ntap1 tie below the device
    nt1 = yi_v0 - R.ACT_SPACE
    nt0 = nt1 - 0.36
    cv.box("Activ", xi - 0.18, nt0, xi + 0.18, nt1)
    y_tc = (nt0 + nt1) / 2
    cv.cont(xi, y_tc)
    cv.box("NWell", isl_x0, nt0 - R.NW_ENC_NTAP, isl_x1, yi_a1 + R.NW_ENC_PACT)
    cv.box("pSD", xi - act / 2 - R.PSD_ENC_PGATE, yi_v0 - R.PSD_ENC_ACT_NW,
           xi + act / 2 + R.PSD_ENC_PGATE, yi_a1 + R.PSD_ENC_ACT_NW)
    # VDDL: tie and source on one Metal1 bar, out to the left and up to the strap
    m1(cv, xi - R.CNT / 2, y_tc - 0.13, xi + R.CNT / 2, y_vc + 0.13)
    x_vl = 1.60
    m1(cv, x_vl - R.CNT / 2, y_tc - R.CNT / 2, xi, y_tc + R.CNT / 2)
    m1(cv, x_vl - R.CNT / 2, y_tc - R.CNT / 2, x_vl + R.CNT / 2, T.VDDL_TRACK_Y)
    cv.via1(x_vl, T.VDDL_TRACK_Y)
    # A: gate contact right of the island on the A track
    xa_pin0 = 3.10
    cv.box("GatPoly", xa_pin0 - 0.15, y_a - 0.15, xa_pin0 + 0.15, yi_g1)
    cv.poly_contact(xa_pin0, y_a)
    # MNI in the top NMOS row between the island and the VDDH NWell
    tni = Strip(3.45, Y_TN, "down", [
        ("t", "AN"), ("g", "MNI", "A", *sz("MNI")), ("t", "VSS")]).draw(cv)
    to_rail(cv, (tni,), "VSS", H)
    bar_to(cv, tni.term("AN"), y_an)
    mni = tni.gates["MNI"]
    gate_poly_to(cv, mni, y_a - 0.15)
    cv.poly_contact(mni["xc"], y_a)
    # tracks
    hm1(cv, y_a, xa_pin0 - R.CNT / 2, xa7 + R.CNT / 2)
    hm1(cv, y_an, xi - R.CNT / 2 - R.M1_ENDCAP_CNT, mp5["xc"] + R.CNT / 2)
    apin = (xa_pin0 - R.CNT / 2, y_a - R.CNT / 2, 4.50, y_a + R.CNT / 2)
    cv.box("Metal1.pin", *apin)
    cv.label("Metal1.text", "A", (apin[0] + apin[2]) / 2, y_a)

    # ---------------- wells, implants, VDDL strap ----------------------------
    cv.box("NWell", XL, T.NWELL_Y0, width + T.NWELL_EXT_X, T.NWELL_Y1)
    # pSD runs out past the right edge as the kit cells' does, so that it
    # merges with a neighbour's instead of leaving a pSD.b gap
    cv.box("pSD", X_V - R.PSD_ENC_ACT_NW, Y_BP - max(map(sz.w, ("MP1", "MP2", "MP4"))) - R.PSD_ENC_PGATE,
           width + T.TAP_PSD_EXT_X, Y_BP + R.PSD_ENC_PGATE)
    cv.box("pSD", tp1.x0 - R.PSD_ENC_ACT_NW, Y_TP - R.PSD_ENC_PGATE,
           width + T.TAP_PSD_EXT_X, Y_TP + max(map(sz.w, ("MP3", "MP5", "MP6", "MP7"))) + R.PSD_ENC_PGATE)
    vt = (0, T.VDDL_TRACK_Y - T.VDDL_TRACK_WIDTH / 2, width, T.VDDL_TRACK_Y + T.VDDL_TRACK_WIDTH / 2)
    cv.box("Metal2", *vt)
    cv.box("Metal2.pin", *vt)
    cv.label("Metal2.text", "VDDL", width / 2, T.VDDL_TRACK_Y)
    return cv
