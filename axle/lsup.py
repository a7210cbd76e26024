"""Level-up shifter family (axle_lsup_*): the double-height floorplan round the VDDL island.

The row builder (axle/rows.py) places and routes every device of the cell's
hand schematic from the recipe in its description (layout.halves, pins,
joins).  This module adds what is particular to the family:

  bottom half:  NMOS row along VSS, PMOS row along VDD (every VDD-domain PMOS)
  top half:     the VDDL island where the recipe's island strip puts it (MPI
                drawn across it, its ntap1 tie above it), NMOS row along the
                top VSS rail beside it; PMOS only at NW.b1 from it (the kit's
                NWell band there), so up to six channel tracks are free

The island (net VDDL) keeps NW.b1 from every VDD NWell: from a left
neighbour's (template.VDDL_ISLAND_MIN_EDGE), from the bottom row's PMOS NWell
below it (which therefore ends NW.c above the PMOS Activ, with no tie under
the VDD rail near the island) and from the NWell round the VDD ties, which
start where that distance allows.  VDDL reaches the island on its Metal2
track (template.VDDL_TRACK_Y), the island's tie and MPI's source joined to it
by one Metal1 bar and a Via1.  The cell's net names are on its pin shapes
only: A and X on their Metal1 tracks, VDDL on the Metal2 track, VDD and VSS
on the rails.
"""

import itertools
import math

import klayout.db as db

from axle import rows
from axle import rules as R
from axle import template as T
from axle.draw import Canvas, snap

ISLAND_DEVICE = "MPI"          # the family's one VDDL-domain PMOS
PTAP_ACTIV_EDGE = T.TAP_ACTIV_HALF      # the substrate tie under a VSS rail reaches this far in
P_NWELL_TOP = T.ROW_P_EDGE + R.NW_ENC_PACT      # bottom half: the PMOS row's NWell ends here
NTAP_NWELL_TOP = T.KIT_ROW_HEIGHT + T.TAP_ACTIV_HALF + R.NW_ENC_NTAP


class Island:
    """The VDDL island's geometry, from the template, the rules and MPI's size."""

    def __init__(self, b):
        dev = b.devices.get(ISLAND_DEVICE)
        if dev is None or dev.kind != "p" or dev.b != "VDDL" or dev.ng != 1:
            raise rows.RecipeError(f"{b.cell.name}: the family needs one one-finger PMOS {ISLAND_DEVICE} "
                                   f"with its bulk on VDDL")
        self.x0 = T.VDDL_ISLAND_MIN_EDGE
        self.y0 = P_NWELL_TOP + T.NW_B1
        self.act_x0 = snap(self.x0 + R.NW_ENC_PACT)     # the island row's strip starts no further left
        self.act_y0 = snap(self.y0 + R.NW_ENC_PACT)
        self.act_y1 = snap(self.act_y0 + dev.w)
        # pSD round MPI (pSD.i above its gate), then the tie at pSD.d1 above it
        self.psd_y1 = snap(self.act_y1 + R.PSD_ENC_PGATE)
        self.tap_y0 = snap(self.psd_y1 + R.RULES_UM["pSD_d1"])
        # one contact high (Cnt.c round it), wide enough for Act.d
        self.tap_h = R.CNT + 2 * R.CNT_ACT_ENC
        self.tap_w = max(self.tap_h, math.ceil(R.ACT_AREA / self.tap_h / 0.01 - 1e-6) * 0.01)
        self.tap_y1 = snap(self.tap_y0 + self.tap_h)
        self.y1 = snap(self.tap_y1 + R.NW_ENC_NTAP)
        limit = T.CELL_HEIGHT - PTAP_ACTIV_EDGE - R.NW_TO_PTAP
        if self.y1 > limit + 1e-9:
            raise rows.RecipeError(f"{ISLAND_DEVICE} W={dev.w} um: the island reaches y={self.y1:.3f}, "
                                   f"past {limit:.3f} (NW.f from the tie under the top rail)")

    def row(self, b):
        b.add_row("top", "island", "p", base=self.act_y1, grow=-1, rail=None, x0=self.act_x0)


def island_strip(b):
    """The island row's one strip, [AN term, MPI, VDDL term]."""
    strips = b.halves["top"].rows["island"].strips
    if len(strips) != 1:
        raise rows.RecipeError(f"{b.cell.name}: the island row holds {len(strips)} strips, the family draws one")
    return strips[0][1]


def island_box(strip, isl):
    """The island's NWell: round MPI (NW.c) and its tie (NW.e)."""
    xt = strip[-1].xc
    x1 = max(strip[-1].x1 + R.NW_ENC_PACT, xt + isl.tap_w / 2 + R.NW_ENC_NTAP)
    return (snap(strip[0].x0 - R.NW_ENC_PACT), isl.y0, snap(x1), isl.y1)


def tap_rows(b, width, vdd_tap_x0):
    """Rails with the substrate and NWell ties under them, as the kit ties them."""
    cv = b.cv
    for net, yc in T.RAILS:
        y0, y1 = yc - T.RAIL_WIDTH / 2, yc + T.RAIL_WIDTH / 2
        b.put("Metal1", net, 0, y0, width, y1)
        cv.box("Metal1.pin", 0, y0, width, y1)
        cv.label("Metal1.text", net, width / 2, yc)
        if net == "VSS":
            x0, x1 = 0.0, width
            cv.box("pSD", x0 - T.TAP_PSD_EXT_X, yc - T.PTAP_PSD_HALF, x1 + T.TAP_PSD_EXT_X, yc + T.PTAP_PSD_HALF)
        else:
            x0, x1 = vdd_tap_x0, width
        cv.box("Activ", x0, yc - T.TAP_ACTIV_HALF, x1, yc + T.TAP_ACTIV_HALF)
        x = T.TAP_CONT_X0
        while x + R.CNT <= width:
            if x >= x0 + R.CNT_ACT_ENC - 1e-9 and x + R.CNT <= x1 - R.CNT_ACT_ENC + 1e-9:
                cv.cont(x + R.CNT / 2, yc)
            x += T.TAP_CONT_PITCH


def box_distance(a, b):
    """Euclidean distance between two boxes (x0, y0, x1, y1), 0 if they touch."""
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return math.hypot(dx, dy)


def vdd_tap_start(island):
    """Leftmost x of the VDD rail's ntap1 whose NWell keeps NW.b1 from the island."""
    dy = max(island[1] - NTAP_NWELL_TOP, 0.0)
    dx = math.sqrt(max(T.NW_B1 ** 2 - dy ** 2, 0.0))
    return math.ceil((island[2] + dx + R.NW_ENC_NTAP) / 0.005 - 1e-6) * 0.005


def wells(b, width, isl, tap_x0):
    """NWell and pSD of the PMOS rows, the island's NWell, pSD and tie; checks
    NW.b1 between the island and every VDD NWell and NW.d to every NMOS."""
    cv = b.cv
    vdd_nwell = []
    for hname, h in b.halves.items():
        p = h.rows["p"]
        acts = [(s[0].x0, s[-1].x1) for _x, s in p.strips]
        if not acts:
            continue
        ax0 = min(a for a, _ in acts)
        band_edge = T.NWELL_Y1 if h.top else T.NWELL_Y0
        for g in p.gates():
            if (p.inner(g.w) - band_edge) * p.grow > -R.NW_ENC_PACT + 1e-9:    # NW.c inside the band
                raise rows.RecipeError(f"{g.dev}: W={g.w} um reaches past the NWell band")
        x0 = ax0 - R.NW_ENC_PACT
        if h.top:
            # the kit's band, from the left edge of the top row's PMOS on
            vdd_nwell.append((x0, T.NWELL_Y0, width + T.NWELL_EXT_X, T.NWELL_Y1))
        else:
            # ends NW.c above the PMOS, clear of the island; near the left edge it
            # runs past it as the kit cells' does
            x0 = -T.NWELL_EXT_X if x0 < R.RULES_UM["NW_b"] else x0
            vdd_nwell.append((x0, T.NWELL_Y0, width + T.NWELL_EXT_X, P_NWELL_TOP))
        wmax = max(g.w for g in p.gates())
        px0 = ax0 - R.PSD_ENC_ACT_NW
        # near the left edge pSD runs past it, as the kit cells' does, to merge with a neighbour's
        px0 = min(px0, -T.TAP_PSD_EXT_X) if px0 < R.RULES_UM["pSD_b"] else px0
        ys = (p.base - p.grow * R.PSD_ENC_PGATE, p.inner(wmax) + p.grow * R.PSD_ENC_PGATE)
        cv.box("pSD", px0, min(ys), width + T.TAP_PSD_EXT_X, max(ys))
    vdd_nwell.append((tap_x0 - R.NW_ENC_NTAP, T.NWELL_Y0, width + T.NWELL_EXT_X, NTAP_NWELL_TOP))
    for box in vdd_nwell:
        cv.box("NWell", *box)

    # island: MPI's pSD, the tie above it, the NWell round both
    strip = island_strip(b)
    t_vddl = strip[-1]
    if t_vddl.net != "VDDL":
        raise rows.RecipeError(f"{ISLAND_DEVICE}: draw it with VDDL on the right ('~{ISLAND_DEVICE}' flips it)")
    cv.box("pSD", strip[0].x0 - R.PSD_ENC_ACT_NW, isl.act_y0 - R.PSD_ENC_PGATE,
           strip[-1].x1 + R.PSD_ENC_ACT_NW, isl.psd_y1)
    xt = t_vddl.xc
    cv.box("Activ", xt - isl.tap_w / 2, isl.tap_y0, xt + isl.tap_w / 2, isl.tap_y1)
    cv.cont(xt, (isl.tap_y0 + isl.tap_y1) / 2)
    island = island_box(strip, isl)
    cv.box("NWell", *island)
    for box in vdd_nwell:
        d = box_distance(island, box)
        if d < T.NW_B1 - 1e-9:
            raise rows.RecipeError(f"the VDDL island is {d:.3f} um from the VDD NWell {box}, under NW.b1")
    # N+ Activ of the NMOS rows keeps NW.d from every NWell
    for h, r in b.rows():
        if r.kind != "n":
            continue
        for _x, s in r.strips:
            w = max(e.w for e in s if isinstance(e, rows.Gate))
            y0, y1 = r.activ_y(w)
            for box in vdd_nwell + [island]:
                if box_distance((s[0].x0, y0, s[-1].x1, y1), box) < R.RULES_UM["NW_d"] - 1e-9:
                    raise rows.RecipeError(f"{h.name}.{r.name} strip at x={s[0].x0:.3f}: NMOS Activ within "
                                           f"NW.d of the NWell {box}")


def vddl_strap(b, width):
    """MPI's source and the island tie on one Metal1 bar, up to the VDDL Metal2 track."""
    t = island_strip(b)[-1]
    xt = t.xc
    b.put("Metal1", "VDDL", xt - R.CNT / 2, t.cy[0] - R.CNT / 2 - R.M1_ENDCAP_CNT,
          xt + R.CNT / 2, T.VDDL_TRACK_Y)
    b.via1("VDDL", xt, T.VDDL_TRACK_Y, m1="v", m2="h")
    vt = (0, T.VDDL_TRACK_Y - T.VDDL_TRACK_WIDTH / 2, width, T.VDDL_TRACK_Y + T.VDDL_TRACK_WIDTH / 2)
    b.put("Metal2", "VDDL", *vt)
    b.cv.box("Metal2.pin", *vt)
    b.cv.label("Metal2.text", "VDDL", width / 2, T.VDDL_TRACK_Y)


def draw(cell, tracks=None):
    """Everything but the routing: a Builder placed, its devices, wells, ties and strap drawn."""
    width = T.cell_width(cell.layout["sites"])
    cv = Canvas(cell.name)
    cv.box("prBoundary", 0, 0, width, T.CELL_HEIGHT)
    b = rows.Builder(cell, cv, width, tracks)
    isl = Island(b)
    isl.row(b)
    b.place()
    b.draw_devices()
    # the VDD ties start where their NWell keeps NW.b1 from the island
    tap_x0 = vdd_tap_start(island_box(island_strip(b), isl))
    tap_rows(b, width, tap_x0)
    wells(b, width, isl, tap_x0)
    vddl_strap(b, width)
    return cv, b


# candidates tried, per half, when the recipe names no tracks for it
TRACK_TRIES = 40


def build(cell):
    """Draw `cell` (an axle.cells.Cell of this family); returns the Canvas, its builder as cv.builder.
    A half whose recipe names the tracks of some of its nets only gets the others
    from rows.track_candidates: the cheapest assignment that the builder then
    routes and checks clean."""
    cv, b0 = draw(cell)
    nets = {}
    for hn, net in b0._conns():
        nets.setdefault(hn, set()).add(net)
    auto = [hn for hn in ("bottom", "top") if nets.get(hn, set()) - set(b0.halves[hn].tracks)]
    if not auto:
        b0.route()
        b0.check()
        cv.builder = b0
        return cv
    per_half = [rows.track_candidates(b0, hn, TRACK_TRIES) for hn in auto]
    combos = sorted(itertools.product(*[range(len(c)) for c in per_half]), key=sum)
    last = None
    for combo in combos[:TRACK_TRIES]:
        tracks = {hn: per_half[i][k] for i, (hn, k) in enumerate(zip(auto, combo))}
        cv, b = draw(cell, tracks)
        try:
            b.route()
            b.check()
        except rows.RecipeError as exc:
            last = exc
            continue
        cv.builder = b
        return cv
    raise rows.RecipeError(f"{cell.name}: none of the {min(len(combos), TRACK_TRIES)} cheapest track "
                           f"assignments routes clean; the last: {last}")
