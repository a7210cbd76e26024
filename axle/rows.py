"""Row builder: places a double-height cell's devices from a recipe and routes them.

A cell is two halves, each a kit row: the bottom half has VSS at y=0 and VDD
at the middle rail, the top half is the same row turned over (template).  A
half holds an NMOS row along its VSS rail, a PMOS row along its VDD rail and
any extra rows its family adds (the VDDL island of the shifters); between the
rows run the template's named Metal1 tracks.

The recipe (cell.yaml, layout.halves) gives, per half:
  n, p, <extra row>: strips, left to right.  A strip is a list of device names
      (or {x: um, devices: [...]} to start it no further left than x); its
      devices share diffusion in that order, each turned so that it shares a
      net with its neighbour ("~NAME" tries drain-left first).  A device with
      ng fingers is drawn as ng gates on one strip.
  tracks: {net: track name} for the nets the half connects other than VDD
      and VSS (the terminals of those run to their rails); the nets it leaves
      out get theirs from track_candidates (the family module tries them).
  unpaired: devices whose gates keep their own columns.
and for the cell: pins {net: half} (the pin is the net's track in that half)
and joins {net: x} (where a net in both halves crosses on Metal2: the nearest
clear x to the one given, else to the middle of its two spans' overlap or gap).

What the builder decides: device orientation; x positions, with the P and N
gates of one gate net paired on one GatPoly column (longest common sequence of
the two rows' gate nets) and strips moved right where a pair needs it; shared
diffusion contacted unless the net is a two-device series node; gate contacts
on the net's track; each diffusion terminal to its track on a Metal1 stub, or
through Via1 and a Metal2 jumper where a stub would touch another net (the
jumper's Via1 moved off the bar toward the track where the family's Metal2 is
too near, and shared over a Metal2 bar with a Via1 of its net already on the
track); where a net of both halves crosses (the nets with the least room
first, with a bounded return to earlier choices).  It checks before it returns: every schematic
device drawn exactly once; no two nets on one stretch of track and every
track clear of other nets' Metal1 and of the rails; spacing on GatPoly,
Metal1, Metal2 and Via1 (between nets and within one), routing inside the
side edges by half a spacing, gate contacts Cnt.e from Activ (the rule values
the drawing uses).  A recipe that breaks one is an error naming the nets; the
kit's DRC and LVS judge the result.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as db

from axle import cells
from axle import rules as R
from axle import template as T
from axle.draw import snap

SUPPLIES = ("VDD", "VSS")
POLY_PAD = R.CNT + 2 * R.CNT_GAT_ENC            # GatPoly pad round a gate contact
PAD_M1_HALF = R.CNT / 2 + R.M1_ENDCAP_CNT       # Metal1 over a gate contact, along the track
VIA_M1_HALF = R.V1 / 2 + R.V1_M1_ENDCAP         # Metal1 round a Via1, along the track
M2_HALF = R.V1 / 2 + R.V1_M2_SIDE               # Metal2 round a Via1, across the wire
M2_END = R.V1 / 2 + R.M2_ENDCAP_V1              # Metal2 round a Via1, along the pad
END_LEN = R.CNT_ACT_ENC + R.CNT + R.CNT_ACT_TO_GAT
MID_LEN = 2 * R.CNT_ACT_TO_GAT + R.CNT
STEP_LEN = MID_LEN + R.GAT_TO_ACT
ROW_MARGIN = snap(R.ACT_SPACE / 2)              # Activ to the cell edge: Act.b with a neighbour
RAIL_CLEAR = T.RAIL_WIDTH / 2 + R.M1_WIDE_SPACE + T.TRACK_WIDTH / 2
JUMP_COST = 2.0         # a Metal2 jumper, in um of stub, when tracks are chosen (rows.track_candidates)
PIN_ACCESS = 0.3        # how far along a pin a router's Via1 finds room (the routed block judges it)
JOIN_APART = 0.6        # preferred gap between a crossing and other nets' Metal2 (coupling)
JOIN_OPTIONS = 6        # places tried per crossing ...
JOIN_STEP = 0.2         # ... at least this far apart
JOIN_TRIES = 100        # crossings placed in all, at most, before the recipe is refused
JOIN_GRID = 0.005       # the places looked at, along x ...
JOIN_REACH = 1.5        # ... at most this far from the middle of the two spans' overlap or gap
EDGE_M1 = R.M1_SPACE / 2    # routing keeps half the spacing rule inside the cell's side edges
EDGE_M2 = R.M2_SPACE / 2


class RecipeError(ValueError):
    """A recipe the builder cannot draw; the message names the devices or nets."""


# --------------------------------------------------------------------------
# placement
# --------------------------------------------------------------------------

@dataclass
class Gate:
    dev: str
    finger: int
    net: str
    w: float
    l: float
    row: "Row" = None
    x0: float = 0.0
    partner: "Gate" = None
    neck: float = None          # x of the GatPoly column into the channel

    @property
    def x1(self):
        return self.x0 + self.l

    @property
    def xc(self):
        return self.x0 + self.l / 2


@dataclass
class Term:
    net: str
    contacted: bool
    end: bool
    left: Gate = None
    right: Gate = None
    row: "Row" = None
    x0: float = 0.0
    length: float = 0.0
    xc: float = None
    cy: list = field(default_factory=list)
    pads_near: bool = False      # the neighbouring gates' contacts are less than a pad apart in y

    @property
    def x1(self):
        return self.x0 + self.length

    def min_length(self):
        if self.end:
            return END_LEN
        if self.contacted:
            return STEP_LEN if self.left.w != self.right.w else MID_LEN
        short = min(self.left.l, self.right.l, POLY_PAD)
        need = max(R.GAT_SPACE, POLY_PAD / 2 + R.GAT_SPACE - short / 2)
        if self.left.w != self.right.w:
            # the wider gate's diffusion keeps Act.c before it steps down, Gat.d short of the other gate
            need = max(need, R.ACT_SD_EXT + R.GAT_TO_ACT)
        if self.pads_near:
            # the two gates' contacts sit on neighbouring tracks: pads side by side
            need = max(need, POLY_PAD + R.GAT_SPACE - (self.left.l + self.right.l) / 2)
        return snap(need)


@dataclass
class Row:
    """One device row: Activ from `base` growing by W in direction `grow`
    (+1 up, -1 down); the channel lies on the grow side; `rail` is the y its
    supply terminals run to (None: the family connects them)."""
    name: str
    kind: str
    base: float
    grow: int
    rail: float | None
    x0: float = ROW_MARGIN                          # no strip starts further left
    strips: list = field(default_factory=list)     # [(min x, [Term, Gate, Term, ...])]

    def activ_y(self, w):
        return tuple(sorted((self.base, self.base + self.grow * w)))

    def inner(self, w):
        return self.base + self.grow * w

    def gates(self):
        return [e for _x, s in self.strips for e in s if isinstance(e, Gate)]

    def terms(self):
        return [e for _x, s in self.strips for e in s if isinstance(e, Term)]


def _finger_nets(dev, drain_left):
    a, b = (dev.d, dev.s) if drain_left else (dev.s, dev.d)
    return [a if i % 2 == 0 else b for i in range(dev.ng + 1)]


def orient(devs, prefer):
    """Terminal nets of each device, left to right, so that neighbours share a net."""
    def search(i, prev):
        if i == len(devs):
            return []
        for drain_left in ((True, False) if prefer[i] else (False, True)):
            nets = _finger_nets(devs[i], drain_left)
            if prev is None or nets[0] == prev:
                rest = search(i + 1, nets[-1])
                if rest is not None:
                    return [nets] + rest
        return None
    found = search(0, None)
    if found is None:
        raise RecipeError("strip " + " ".join(d.name for d in devs) + ": neighbours share no diffusion net")
    return found


def series_nodes(devices, ports):
    """Nets that only join two one-finger diffusion terminals: drawn uncontacted."""
    count, gates = {}, {d.g for d in devices.values()}
    for d in devices.values():
        for net in (d.s, d.d):
            count[net] = count.get(net, 0) + (1 if d.ng == 1 else 2)
    return {n for n, c in count.items() if c == 2 and n not in gates and n not in ports and n not in SUPPLIES}


def make_strip(names, devices, row, series):
    devs, prefer = [], []
    for name in names:
        drain_left = name.startswith("~")
        name = name.lstrip("~").upper()
        if name not in devices:
            raise RecipeError(f"row {row.name}: no device {name} in the schematic")
        dev = devices[name]
        if (dev.kind == "p") != (row.kind == "p"):
            raise RecipeError(f"{name} is {'P' if dev.kind == 'p' else 'N'}MOS, row {row.name} is not")
        devs.append(dev)
        prefer.append(drain_left)
    nets = orient(devs, prefer)
    elems = [Term(nets[0][0], True, True, row=row)]
    for dev, seq in zip(devs, nets):
        for i in range(dev.ng):
            g = Gate(dev.name, i, dev.g, snap(dev.w / dev.ng), dev.l, row=row)
            elems[-1].right = g
            elems.append(g)
            elems.append(Term(seq[i + 1], True, False, left=g, row=row))
    elems[-1].end = True
    for t in elems[1:-1]:
        if isinstance(t, Term):
            t.contacted = t.net not in series
    return elems


def pairs(p_gates, n_gates):
    """Non-crossing P/N gate pairs of one net: the longest common sequence of gate nets."""
    a, b = [g.net for g in p_gates], [g.net for g in n_gates]
    m, n = len(a), len(b)
    L = [[0] * (n + 1) for _ in range(m + 1)]
    for i in range(m - 1, -1, -1):
        for j in range(n - 1, -1, -1):
            L[i][j] = L[i + 1][j + 1] + 1 if a[i] == b[j] else max(L[i + 1][j], L[i][j + 1])
    out, i, j = [], 0, 0
    while i < m and j < n:
        if a[i] == b[j]:
            out.append((p_gates[i], n_gates[j]))
            i, j = i + 1, j + 1
        elif L[i + 1][j] != L[i][j + 1]:
            i, j = (i + 1, j) if L[i + 1][j] > L[i][j + 1] else (i, j + 1)
        else:
            # equal either way: pass over the gate whose net comes later in the other row
            ahead_a = b.index(a[i], j) - j if a[i] in b[j:] else n
            ahead_b = a.index(b[j], i) - i if b[j] in a[i:] else m
            i, j = (i + 1, j) if ahead_a >= ahead_b else (i, j + 1)
    return out


class Cursor:
    """Places one row's elements left to right at their least lengths."""

    def __init__(self, row):
        self.items = []
        for xmin, strip in row.strips:
            self.items.append(("start", xmin))
            self.items.extend(("elem", e) for e in strip)
        self.i = 0
        self.x = 0.0
        self.prev = None     # last placed element

    def place_until(self, stop=None):
        while self.i < len(self.items):
            kind, e = self.items[self.i]
            if kind == "elem" and e is stop:
                return
            if kind == "start":
                gap = R.ACT_SPACE if self.prev is not None else 0.0
                self.x = snap(max(self.x + gap, e))
            else:
                e.x0 = self.x
                if isinstance(e, Term):
                    e.length = e.min_length()
                    self.x = snap(self.x + e.length)
                else:
                    self.x = snap(self.x + e.l)
                self.prev = e
            self.i += 1

    def push(self, delta):
        """Move the next gate right by delta: grow the terminal before it, or
        move a strip's first terminal (the gap before the strip grows)."""
        t = self.prev            # a strip's terminals and gates alternate: a Term
        if t.end:
            t.x0 = snap(t.x0 + delta)
        else:
            t.length = snap(t.length + delta)
        self.x = snap(self.x + delta)


def place_rows(p, n, unpaired=()):
    """x positions of a half's P and N rows, paired gates on one column
    (devices named in `unpaired` keep their own columns)."""
    cp, cn = Cursor(p), Cursor(n)
    free = [[g for g in r.gates() if g.dev not in unpaired] for r in (p, n)]
    for gp, gn in pairs(*free):
        cp.place_until(gp)
        cn.place_until(gn)
        want = max(cp.x + gp.l / 2, cn.x + gn.l / 2)
        for c, g in ((cp, gp), (cn, gn)):
            d = snap(want - (c.x + g.l / 2))
            if d > 0:
                c.push(d)
        gp.partner, gn.partner = gn, gp
    cp.place_until()
    cn.place_until()


# --------------------------------------------------------------------------
# the builder
# --------------------------------------------------------------------------

class Half:
    def __init__(self, name, top):
        self.name, self.top = name, top
        self.rows = {}
        self.tracks = {}        # net -> track name

    def y(self, d):
        return snap(T.CELL_HEIGHT - d) if self.top else snap(d)

    def track_y(self, net):
        name = self.tracks[net]
        if name not in T.TRACKS:
            raise RecipeError(f"{self.name}: track {name} of {net} is not a template track")
        return self.y(T.TRACKS[name])

    def track_y_of(self, name):
        return self.y(T.TRACKS[name])


class Builder:
    """Draws one cell's device rows and their routing onto a Canvas.

    The family module makes one, adds its extra rows (add_row), calls place()
    and draw_devices(), draws what is its own (wells, ties, supply straps)
    with put() so the spacing checks see it, then calls route() and check().
    An extra row's terminals on a net with no track (its own supply) are left
    to the family."""

    def __init__(self, cell, canvas, width, tracks=None):
        """tracks: {half: {net: track}} in place of the recipe's (found by track_candidates)."""
        self.cell, self.cv, self.width = cell, canvas, width
        self.given_tracks = tracks or {}
        self.devices = cells.devices(cell)
        self.ports = [p.name for p in cell.pins]
        self.recipe = cell.layout.get("halves")
        if not isinstance(self.recipe, dict) or set(self.recipe) - {"bottom", "top"}:
            raise RecipeError(f"{cell.name}: layout.halves must hold 'bottom' and/or 'top'")
        self.halves = {"bottom": Half("bottom", False), "top": Half("top", True)}
        for h in self.halves.values():
            self._std_rows(h)
        self.shapes = {}         # layer -> net -> Region (what the spacing check compares)
        self.gate_contacts = []  # (net, x, y): kept Cnt.e from Activ

    # ----- rows ------------------------------------------------------------
    def _std_rows(self, h):
        n_edge, p_edge = h.y(T.ROW_N_EDGE), h.y(T.ROW_P_EDGE)
        vss, vdd = h.y(0.0), h.y(T.KIT_ROW_HEIGHT)
        up, down = (-1, 1) if h.top else (1, -1)
        h.rows["n"] = Row("n", "n", n_edge, up, vss)
        h.rows["p"] = Row("p", "p", p_edge, down, vdd)

    def add_row(self, half, name, kind, base, grow, rail=None, x0=ROW_MARGIN):
        """An extra row of the family's; its strips start no further left than x0."""
        self.halves[half].rows[name] = Row(name, kind, base, grow, rail, x0=x0)

    def place(self):
        series = series_nodes(self.devices, self.ports)
        for hname, h in self.halves.items():
            spec = self.recipe.get(hname) or {}
            unknown = set(spec) - set(h.rows) - {"tracks", "unpaired"}
            if unknown:
                raise RecipeError(f"{hname}: no row {sorted(unknown)}")
            for rname, row in h.rows.items():
                for strip in spec.get(rname) or []:
                    if isinstance(strip, dict):
                        xmin, names = float(strip.get("x", 0.0)), strip.get("devices")
                    else:
                        xmin, names = 0.0, strip
                    if not names:
                        raise RecipeError(f"{hname}.{rname}: empty strip")
                    row.strips.append((max(xmin, row.x0), make_strip(names, self.devices, row, series)))
            h.tracks = dict(self.given_tracks.get(hname) or
                            {str(k).upper(): str(v) for k, v in (spec.get("tracks") or {}).items()})
            for row in h.rows.values():
                for t in row.terms():
                    if not t.contacted and t.left and t.right and t.left.net != t.right.net:
                        ya, yb = (T.TRACKS.get(h.tracks.get(g.net)) for g in (t.left, t.right))
                        t.pads_near = ya is not None and yb is not None and \
                            abs(ya - yb) < POLY_PAD + R.GAT_SPACE - 1e-9
            unpaired = {str(d).upper() for d in spec.get("unpaired") or []}
            if unpaired - set(self.devices):
                raise RecipeError(f"{hname}: unpaired names no device {sorted(unpaired - set(self.devices))}")
            place_rows(h.rows["p"], h.rows["n"], unpaired)
            for rname, row in h.rows.items():
                if rname not in ("p", "n"):
                    Cursor(row).place_until()
        for h, row in self.rows():
            for _x, s in row.strips:
                if s[-1].x1 > self.width - ROW_MARGIN + 1e-9:
                    raise RecipeError(f"{h.name}.{row.name}: strip ends at {s[-1].x1:.3f} um, past the "
                                      f"cell's {self.width:.2f} um less {ROW_MARGIN}; placement:\n"
                                      + self.describe())
        self._check_placed()

    def _check_placed(self):
        placed = self.fingers()
        for name, dev in self.devices.items():
            got = placed.get(name, [])
            if len(got) != dev.ng:
                raise RecipeError(f"{self.cell.name}: {name} has {dev.ng} finger(s) in the schematic, "
                                  f"{len(got)} placed")
        extra = set(placed) - set(self.devices)
        if extra:
            raise RecipeError(f"placed devices not in the schematic: {sorted(extra)}")

    def describe(self):
        """The placement, one strip a line (for recipe work)."""
        out = []
        for h, r in self.rows():
            for _x, s in r.strips:
                out.append(f"{h.name}.{r.name}: " + " ".join(
                    f"{e.net}[{e.x0:.3f}-{e.x1:.3f}]" if isinstance(e, Term) else f"{e.dev}({e.net})@{e.x0:.3f}"
                    for e in s))
        return "\n".join(out)

    def fingers(self):
        """{device: [channel box (x0, y0, x1, y1) of each drawn finger]}."""
        out = {}
        for _h, row in self.rows():
            for g in row.gates():
                y0, y1 = row.activ_y(g.w)
                out.setdefault(g.dev, []).append((snap(g.x0), snap(y0), snap(g.x1), snap(y1)))
        return out

    def rows(self):
        return [(h, r) for h in self.halves.values() for r in h.rows.values()]

    # ----- drawing helpers -------------------------------------------------
    def put(self, layer, net, x0, y0, x1, y1):
        """Draw a box and remember its net for the spacing check."""
        self.cv.box(layer, x0, y0, x1, y1)
        if net is not None and layer in ("GatPoly", "Metal1", "Metal2", "Via1"):
            x0, x1 = sorted((snap(x0), snap(x1)))
            y0, y1 = sorted((snap(y0), snap(y1)))
            box = db.Box(T.dbu(x0), T.dbu(y0), T.dbu(x1), T.dbu(y1))
            self.shapes.setdefault(layer, {}).setdefault(net, db.Region()).insert(box)

    def via1(self, net, x, y, m1="v", m2="h"):
        h = R.V1 / 2
        self.put("Via1", net, x - h, y - h, x + h, y + h)
        for layer, d, side, end in (("Metal1", m1, R.V1_M1_SIDE, R.V1_M1_ENDCAP),
                                    ("Metal2", m2, R.V1_M2_SIDE, R.M2_ENDCAP_V1)):
            ex, ey = (side, end) if d == "v" else (end, side)
            self.put(layer, net, x - h - ex, y - h - ey, x + h + ex, y + h + ey)

    def poly_contact(self, net, x, y):
        p = POLY_PAD / 2
        self.put("GatPoly", net, x - p, y - p, x + p, y + p)
        self.cv.cont(x, y)
        self.gate_contacts.append((net, x, y))
        self.put("Metal1", net, x - PAD_M1_HALF, y - R.CNT / 2, x + PAD_M1_HALF, y + R.CNT / 2)

    # ----- devices ---------------------------------------------------------
    def draw_devices(self):
        for h, row in self.rows():
            for _x, strip in row.strips:
                for e in strip:
                    if isinstance(e, Gate):
                        y0, y1 = row.activ_y(e.w)
                        self.cv.box("Activ", e.x0, y0, e.x1, y1)
                        self.put("GatPoly", e.net, e.x0, y0 - R.GAT_ENDCAP, e.x1, y1 + R.GAT_ENDCAP)
                    else:
                        self._draw_term(row, e)

    def _draw_term(self, row, t):
        ws = [g.w for g in (t.left, t.right) if g is not None]
        wmin, wmax = min(ws), max(ws)
        y0, y1 = row.activ_y(wmin)
        self.cv.box("Activ", t.x0, y0, t.x1, y1)
        if wmax > wmin:
            # the wider gate's side: its contact, or Act.c of diffusion past its gate,
            # ending Gat.d short of the narrower gate's end cap
            ty0, ty1 = row.activ_y(wmax)
            reach = t.length - R.GAT_TO_ACT if t.contacted else min(R.ACT_SD_EXT, t.length - R.GAT_TO_ACT)
            if t.left is not None and t.left.w == wmax:
                self.cv.box("Activ", t.x0, ty0, t.x0 + reach, ty1)
            else:
                self.cv.box("Activ", t.x1 - reach, ty0, t.x1, ty1)
        if not t.contacted:
            return
        if t.left is None:
            t.xc = t.x0 + R.CNT_ACT_ENC + R.CNT / 2
        elif t.right is None:
            t.xc = t.x1 - R.CNT_ACT_ENC - R.CNT / 2
        elif wmax > wmin:
            t.xc = (t.x0 + R.CNT_ACT_TO_GAT + R.CNT / 2 if t.left.w == wmax
                    else t.x1 - R.CNT_ACT_TO_GAT - R.CNT / 2)
        else:
            t.xc = (t.x0 + t.x1) / 2
        t.xc = snap(t.xc)
        cy0, cy1 = row.activ_y(wmax)
        t.cy = contact_column(cy0, cy1)
        for y in t.cy:
            self.cv.cont(t.xc, y)
        self.put("Metal1", t.net, t.xc - R.CNT / 2, t.cy[0] - R.CNT / 2 - R.M1_ENDCAP_CNT,
                 t.xc + R.CNT / 2, t.cy[-1] + R.CNT / 2 + R.M1_ENDCAP_CNT)
        if t.net in SUPPLIES:
            if row.rail is None:
                raise RecipeError(f"row {row.name}: {t.net} terminal with no rail")
            self.put("Metal1", t.net, t.xc - R.CNT / 2, t.cy[0], t.xc + R.CNT / 2, row.rail)

    @staticmethod
    def bar_end(row, t):
        """(y of the bar's channel end, y of the contact nearest the channel)."""
        c = t.cy[-1] if row.grow > 0 else t.cy[0]
        return c + row.grow * (R.CNT / 2 + R.M1_ENDCAP_CNT), c

    # ----- routing ---------------------------------------------------------
    def _gate_columns(self, h):
        """Per gate column of the half: (net, x, poly y from, width, gates)."""
        cols = []
        done = set()
        for row in h.rows.values():
            for g in row.gates():
                if id(g) in done:
                    continue
                done.add(id(g))
                if g.partner is not None:
                    done.add(id(g.partner))
                if g.l > POLY_PAD:
                    g.neck = self._neck(h, g)
                    x, wide = g.neck, POLY_PAD
                else:
                    x, wide = g.xc, g.l
                cols.append((g, x, wide))
        return cols

    def _neck(self, h, g):
        """x of a long gate's GatPoly column into the channel: nearest its centre
        with no gate of the other row within GatPoly spacing."""
        others = [o for r in h.rows.values() if r is not g.row for o in r.gates()]
        half = POLY_PAD / 2
        lo, hi = g.x0 + half, g.x1 - half
        steps = int(round((hi - lo) / 0.005))

        def extent(o):      # the other gate's column with its contact pad
            return (o.x0, o.x1) if o.l > POLY_PAD else (min(o.x0, o.xc - half), max(o.x1, o.xc + half))
        for k in sorted(range(steps + 1), key=lambda k: abs(lo + k * 0.005 - g.xc)):
            x = snap(lo + k * 0.005)
            if all(extent(o)[1] + R.GAT_SPACE <= x - half + 1e-9 or extent(o)[0] - R.GAT_SPACE >= x + half - 1e-9
                   for o in others if o.net != g.net):
                return x
        raise RecipeError(f"{g.dev}: no place for its gate contact column clear of the other row")

    def _conns(self):
        """Every connection point of each half: (half, net) -> list of dicts."""
        conns = {}

        def add(h, net, **kw):
            conns.setdefault((h.name, net), []).append(kw)

        for h in self.halves.values():
            for g, x, wide in self._gate_columns(h):
                add(h, g.net, kind="gate", x=x, wide=wide, gate=g, what=g.dev, half=PAD_M1_HALF)
            for row in h.rows.values():
                for t in row.terms():
                    if not t.contacted or t.net in SUPPLIES:
                        continue
                    if row.rail is None and not self._routed_elsewhere(h, t.net):
                        continue         # an extra row's own supply: the family connects it
                    add(h, t.net, kind="term", x=t.xc, row=row, term=t, what=f"terminal at x={t.xc:.3f}",
                        half=VIA_M1_HALF)
        return conns

    def _routed_elsewhere(self, h, net):
        """A net of an extra row's terminal that a gate or a rail row's terminal also has."""
        return any(g.net == net for r in h.rows.values() for g in r.gates()) or \
            any(t.net == net and t.contacted for r in h.rows.values() if r.rail is not None for t in r.terms())

    def route(self):
        conns = self._conns()
        for (hn, net), cs in conns.items():
            if net not in self.halves[hn].tracks:
                raise RecipeError(f"{hn}: net {net} ({cs[0]['what']}) has no track")
        both = sorted({n for (hn, n) in conns if hn == "bottom"} & {n for (hn, n) in conns if hn == "top"})
        joins = {str(k).upper(): float(v) for k, v in (self.cell.layout.get("joins") or {}).items()}
        for net in set(joins) - set(both):
            raise RecipeError(f"joins: {net} is not in both halves")
        for net, x in joins.items():
            for hn in ("bottom", "top"):
                conns[(hn, net)].append(dict(kind="join", x=x, half=VIA_M1_HALF))
        # track segments
        segs = {}
        for (hn, net), cs in conns.items():
            h = self.halves[hn]
            # tracks found by track_candidates reach where the net crosses, as it assumed
            other = conns.get(("top" if hn == "bottom" else "bottom", net))
            x0, x1 = track_span(cs, other if hn in self.given_tracks and net not in joins else None)
            # half of M1.b inside the cell edges, so that any neighbour keeps M1.b
            shift = max(EDGE_M1 - x0, 0.0) - max(x1 - (self.width - EDGE_M1), 0.0)
            segs[(hn, net)] = [snap(x0 + shift), snap(x1 + shift), h.track_y(net)]
        self._check_tracks(segs)
        self.segs = segs
        for (hn, net), (x0, x1, y) in segs.items():
            self.put("Metal1", net, x0, y - T.TRACK_WIDTH / 2, x1, y + T.TRACK_WIDTH / 2)
        # gate columns and their contacts
        for (hn, net), cs in conns.items():
            y = segs[(hn, net)][2]
            for c in cs:
                if c["kind"] == "gate":
                    self._gate_to_track(c, y)
        # diffusion terminals: a Metal1 stub where clear, else Via1 and Metal2
        for (hn, net), cs in sorted(conns.items(), key=lambda kv: kv[0]):
            y = segs[(hn, net)][2]
            for c in cs:
                if c["kind"] == "term":
                    self._term_to_track(net, c, y)
        # nets in both halves cross on Metal2, placed last where everything else is known
        if self.given_tracks:
            # tracks found by track_candidates: the nets with the least room cross
            # first (the shortest overlap of their two spans); a recipe's own
            # tracks keep the order by name its crossings were drawn with
            def room(net):
                spans = [(min(c["x"] for c in conns[(hn, net)]), max(c["x"] for c in conns[(hn, net)]))
                         for hn in ("bottom", "top")]
                return min(s[1] for s in spans) - max(s[0] for s in spans)
            both = sorted(both, key=lambda n: (n not in joins, room(n), n))
        for net, x in self._place_joins(both, conns, joins).items():
            self._draw_join(net, x)
        # pins: the net's track in the named half
        for net, hn in (self.cell.layout.get("pins") or {}).items():
            net = str(net).upper()
            if (hn, net) not in segs:
                raise RecipeError(f"pin {net}: no track in the {hn} half")
            x0, x1, y = self._pin_access(net, segs[(hn, net)])
            self.cv.box("Metal1.pin", x0, y - T.TRACK_WIDTH / 2, x1, y + T.TRACK_WIDTH / 2)
            self.cv.label("Metal1.text", net, snap((x0 + x1) / 2), y)

    def _pin_access(self, net, seg):
        """A pin's track stretch (x0, x1, y), lengthened where it must be so that
        a router's Via1 finds room on the pin: along PIN_ACCESS of its Metal1,
        in x or in y, the Via1's Metal2 pad keeps Mn.b from every Metal2 shape
        of the cell (the LEF shows them as obstructions)."""
        x0, x1, y = seg
        m2 = db.Region()
        for r in self.shapes.get("Metal2", {}).values():
            m2 += r
        m2.merge()
        rx, ry = R.V1 / 2 + R.V1_M2_SIDE + R.M2_SPACE, R.V1 / 2 + R.M2_ENDCAP_V1 + R.M2_SPACE

        def open_at(x, yy):
            return (box_region((x - rx, yy - ry, x + rx, yy + ry)) & m2).is_empty()

        own = self.shapes["Metal1"][net].merged()
        spots = []
        b = own.bbox()
        for gx in range(b.left, b.right + 1, 10):
            for gy in range(b.bottom, b.top + 1, 10):
                if not own.interacting(db.Region(db.Box(gx, gy, gx + 1, gy + 1))).is_empty() and \
                        open_at(gx * T.DBU_UM, gy * T.DBU_UM):
                    spots.append((gx * T.DBU_UM, gy * T.DBU_UM))
        if spots and (max(p[0] for p in spots) - min(p[0] for p in spots) >= PIN_ACCESS - 1e-9 or
                      max(p[1] for p in spots) - min(p[1] for p in spots) >= PIN_ACCESS - 1e-9):
            return x0, x1, y
        # else the track runs on to the nearest stretch open to a Via1, along
        # Metal1 clear of other nets
        lo, hi = EDGE_M1, self.width - EDGE_M1
        xs = [snap(lo + k * 0.005) for k in range(int((hi - lo) / 0.005) + 1)]
        windows, start, prev = [], None, None
        for x in xs + [None]:
            ok = x is not None and open_at(x, y)
            if ok and start is None:
                start = x
            elif not ok and start is not None:
                windows.append((start, prev))
                start = None
            prev = x
        windows = [w for w in windows if w[1] - w[0] >= PIN_ACCESS - 1e-9]
        for a, b_ in sorted(windows, key=lambda w: max(w[0] - x1, x0 - w[1], 0.0)):
            if a >= x0:
                n0, n1 = x0, max(x1, snap(a + PIN_ACCESS + VIA_M1_HALF))
            else:
                n0, n1 = min(x0, snap(b_ - PIN_ACCESS - VIA_M1_HALF)), x1
            n0, n1 = max(n0, EDGE_M1), min(n1, self.width - EDGE_M1)
            band = (n0, y - T.TRACK_WIDTH / 2, n1, y + T.TRACK_WIDTH / 2)
            if self._clear("Metal1", net, box_region(band), R.M1_SPACE):
                self.put("Metal1", net, *band)
                return n0, n1, y
        raise RecipeError(f"pin {net}: no stretch of its track where a router's Via1 keeps Mn.b "
                          f"from the cell's Metal2")

    def _own_via_near(self, net, x, y):
        """x of the net's Via1 on the track at y closer to x than V1.b allows another, or None."""
        own = self.shapes.get("Via1", {}).get(net)
        if own is None:
            return None
        h = R.V1 / 2
        spot = box_region((x - h, y - h, x + h, y + h)).sized(T.dbu(R.V1_SPACE) - 1)
        hit = (own & spot).merged()
        if hit.is_empty():
            return None
        return (own.merged().interacting(hit)).bbox().center().x * T.DBU_UM

    def _join_pieces(self, net, x):
        """Metal1 track stretches and the Metal2 wire of a crossing at x."""
        m1 = []
        for hn in ("bottom", "top"):
            x0, x1, y = self.segs[(hn, net)]
            a, b = min(x0, x - VIA_M1_HALF), max(x1, x + VIA_M1_HALF)
            m1.append((a, y - T.TRACK_WIDTH / 2, b, y + T.TRACK_WIDTH / 2))
        yb, yt = self.segs[("bottom", net)][2], self.segs[("top", net)][2]
        m2 = (x - M2_END, yb - M2_HALF, x + M2_END, yt + M2_HALF)
        return m1, m2

    def _place_joins(self, nets, conns, given):
        """x of each crossing: the recipe's, else one of _join_options, tried in
        order with a return to an earlier net's next option when a later net
        finds none (at most JOIN_TRIES placements tried)."""
        chosen, tries, deepest = {}, [0], [0, {}]

        def reserve(net, x):
            m1, m2 = self._join_pieces(net, x)
            for box in m1:
                self.shapes.setdefault("Metal1", {}).setdefault(net, db.Region()).insert(box_region(box))
            self.shapes.setdefault("Metal2", {}).setdefault(net, db.Region()).insert(box_region(m2))
            for y in (self.segs[("bottom", net)][2], self.segs[("top", net)][2]):
                via = (x - R.V1 / 2, y - R.V1 / 2, x + R.V1 / 2, y + R.V1 / 2)
                self.shapes.setdefault("Via1", {}).setdefault(net, db.Region()).insert(box_region(via))

        def place(i):
            if i == len(nets):
                return True
            net = nets[i]
            if i >= deepest[0]:
                deepest[:] = [i, dict(chosen)]
            options = self._join_options(net, conns, given.get(net))
            for x in options:
                tries[0] += 1
                if tries[0] > JOIN_TRIES:
                    return False
                saved = {layer: {n: r.dup() for n, r in per.items()} for layer, per in self.shapes.items()}
                reserve(net, x)
                chosen[net] = x
                if place(i + 1):
                    return True
                self.shapes = saved
                del chosen[net]
            return False

        saved = {layer: {n: r.dup() for n, r in per.items()} for layer, per in self.shapes.items()}
        ok = place(0)
        self.shapes = saved          # _draw_join draws them for real
        if not ok:
            i, placed = deepest
            raise RecipeError(f"{nets[i]}: no x for its Metal2 crossing between the halves (after "
                              f"{', '.join(f'{n} at {x}' for n, x in placed.items()) or 'none'}; "
                              f"{min(tries[0], JOIN_TRIES)} placements tried)")
        return chosen

    def _join_options(self, net, conns, want=None):
        """Where a net in both halves may cross on Metal2, best first: x nearest the
        middle of its two track spans' overlap (or of the gap between them) where
        the stretched tracks keep M1.b and the wire Mn.b (JOIN_APART where it can)
        from every other net; options JOIN_STEP apart at least."""
        found = []
        for x in self._join_xs(net, conns, want):
            if all(abs(x - f) >= JOIN_STEP for f in found):
                found.append(x)
                if len(found) == JOIN_OPTIONS:
                    break
        return found

    def _join_xs(self, net, conns, want=None):
        spans = {}
        for hn in ("bottom", "top"):
            xs = [c["x"] for c in conns[(hn, net)]]
            spans[hn] = (min(xs), max(xs))
        lo = max(s[0] for s in spans.values())
        hi = min(s[1] for s in spans.values())
        if want is None:
            want = (lo + hi) / 2
        edge = max(EDGE_M1 + VIA_M1_HALF, EDGE_M2 + M2_END)
        x_lo = max(min(s[0] for s in spans.values()) - 1.0, edge)
        x_hi = min(max(s[1] for s in spans.values()) + 1.0, self.width - edge)
        steps = int(round((x_hi - x_lo) / JOIN_GRID))
        order = sorted((k for k in range(steps + 1) if abs(x_lo + k * JOIN_GRID - want) <= JOIN_REACH),
                       key=lambda k: abs(x_lo + k * JOIN_GRID - want))
        # first keep JOIN_APART from other nets' Metal2 (a long parallel wire couples), then Mn.b
        for m2_space in (JOIN_APART, R.M2_SPACE):
            for k in order:
                x = snap(x_lo + k * JOIN_GRID)
                m1, m2 = self._join_pieces(net, x)
                vias = [box_region((x - R.V1 / 2, y - R.V1 / 2, x + R.V1 / 2, y + R.V1 / 2))
                        for y in (self.segs[("bottom", net)][2], self.segs[("top", net)][2])]
                if all(self._clear("Metal1", net, box_region(b), R.M1_SPACE) for b in m1) and \
                        self._clear("Metal2", net, box_region(m2), m2_space, own_gaps=False) and \
                        self._clear("Metal2", net, box_region(m2), R.M2_SPACE) and \
                        all(self._via_free(net, v) for v in vias):
                    yield x

    def _via_free(self, net, via):
        """A Via1 may go here: on one of its own net's (shared), or V1.b from every via."""
        own = self.shapes.get("Via1", {}).get(net)
        if own is not None and (via - own).is_empty():
            return True
        return self._clear("Via1", None, via, R.V1_SPACE)

    def _draw_join(self, net, x):
        m1, _m2 = self._join_pieces(net, x)
        for box in m1:
            self.put("Metal1", net, *box)
        yb, yt = self.segs[("bottom", net)][2], self.segs[("top", net)][2]
        self.via1(net, x, yb, m1="h")
        self.via1(net, x, yt, m1="h")
        self.put("Metal2", net, x - R.M2_W / 2, yb, x + R.M2_W / 2, yt)

    def _gate_to_track(self, c, y):
        g, x, wide = c["gate"], c["x"], c["wide"]
        net = g.net
        edge = g.row.inner(g.w)
        if g.partner is not None:
            other = g.partner.row.inner(g.partner.w)
            self.put("GatPoly", net, x - wide / 2, min(edge, other), x + wide / 2, max(edge, other))
        else:
            self.put("GatPoly", net, x - wide / 2, min(edge, y), x + wide / 2, max(edge, y))
        self.poly_contact(net, self._pad_x(net, x, wide, y), y)

    def _pad_x(self, net, x, wide, y):
        """x of a gate contact on its column: centred, or moved along the pad's
        overhang (the pad still covers the column) to keep Cnt.e from Activ."""
        activ = db.Region(self.cv.cell.shapes(self.cv.li["Activ"])).merged()
        room = max(0.0, (POLY_PAD - wide) / 2)
        c = R.CNT / 2 + R.CNT_GAT_TO_ACT
        for k in sorted(range(-int(round(room / 0.005)), int(round(room / 0.005)) + 1), key=abs):
            xp = snap(x + k * 0.005)
            near = db.Region(db.Box(T.dbu(xp - c) + 1, T.dbu(y - c) + 1, T.dbu(xp + c) - 1, T.dbu(y + c) - 1))
            if (near & activ).is_empty():
                return xp
        return x        # none clear: the check reports it

    def _term_to_track(self, net, c, y):
        row, t = c["row"], c["term"]
        end, cyn = self.bar_end(row, t)
        self._stub_or_jump(net, t.xc, end, cyn, y)

    def via_y(self, net, x, y_via, y_track):
        """y of a jumper's Via1 on a terminal's bar: the contact nearest the channel
        when its Metal2 pad keeps Mn.b from other nets' Metal2 (the VDDL strap over
        the top N row), else the nearest y toward the track where it does (the bar
        then runs on in Metal1); None if there is none."""
        step = 0.005 if y_track > y_via else -0.005
        for k in range(int(abs(y_track - y_via) / 0.005) + 1):
            y = snap(y_via + k * step)
            pad = box_region((x - M2_END, y - M2_HALF, x + M2_END, y + M2_HALF))
            if self._clear("Metal2", net, pad, R.M2_SPACE, own_gaps=False):
                return y
        return None

    def _stub_or_jump(self, net, x, y_end, y_via, y_track):
        lo, hi = sorted((y_end, y_track))
        if self._clear("Metal1", net, box_region((x - R.CNT / 2, lo, x + R.CNT / 2, hi)), R.M1_SPACE):
            self.put("Metal1", net, x - R.CNT / 2, lo, x + R.CNT / 2, hi)
            return
        y_jump = self.via_y(net, x, y_via, y_track)
        if y_jump is not None and y_jump != y_via:
            # the bar runs on to a Via1 whose Metal1 end caps lie across the bar, so
            # that it reaches no further toward the next track than it must
            lo, hi = sorted((y_end, y_jump))
            self.put("Metal1", net, x - R.CNT / 2, lo, x + R.CNT / 2, hi)
            self.via1(net, x, y_jump, m1="h")
            y_via = y_jump
        else:
            self.via1(net, x, y_via, m1="v")
            # the bar's Via1 pad widened to M1.d: a one-contact bar and pad alone are smaller
            wide = math.ceil(R.M1_AREA / (R.V1 + 2 * R.V1_M1_ENDCAP) / 2 / 0.005) * 0.005
            self.put("Metal1", net, x - wide, y_via - R.V1 / 2 - R.V1_M1_ENDCAP, x + wide,
                     y_via + R.V1 / 2 + R.V1_M1_ENDCAP)
        near = self._own_via_near(net, x, y_track)
        if near is None:
            self.via1(net, x, y_track, m1="h")
        else:
            # too near the net's Via1 on that track for another: a Metal2 bar to it
            self.put("Metal2", net, min(x, near) - M2_END, y_track - M2_HALF, max(x, near) + M2_END,
                     y_track + M2_HALF)
        a, b = sorted((y_via, y_track))
        grow = max(0.0, (R.M2_AREA / R.M2_W - (b - a)) / 2)    # Mn.d on a short jumper
        self.put("Metal2", net, x - R.M2_W / 2, a - grow, x + R.M2_W / 2, b + grow)

    def _clear(self, layer, net, region, space, own_gaps=True):
        """True if `region`, drawn for `net`, keeps `space` from every other
        net's shapes and (own_gaps) leaves no new gap under `space` to its own net's."""
        near = region.sized(T.dbu(space) - 1)
        for other, r in self.shapes.get(layer, {}).items():
            if other != net and not (r & near).is_empty():
                return False
        own = self.shapes.get(layer, {}).get(net)
        if own_gaps and own is not None and not (own & near).is_empty():
            before = own.merged().space_check(T.dbu(space)).polygons()
            after = (own + region).merged().space_check(T.dbu(space)).polygons()
            if not ((after - before) & near).is_empty():
                return False
        return True

    def _check_tracks(self, segs):
        """Tracks clear of the rails (M1.e); no two nets overlap on one track."""
        problems = []
        by_track = {}
        for (hn, net), (x0, x1, y) in segs.items():
            by_track.setdefault((hn, y), []).append((x0, x1, net))
            for _net, yc in T.RAILS:
                if abs(y - yc) < RAIL_CLEAR - 1e-9:
                    problems.append(f"{hn}: track of {net} at y={y:.3f} within {RAIL_CLEAR:.3f} of a rail")
            box = box_region((x0, y - T.TRACK_WIDTH / 2, x1, y + T.TRACK_WIDTH / 2))
            if not self._clear("Metal1", net, box, R.M1_SPACE, own_gaps=False):   # stubs close its own
                problems.append(f"{hn}: track of {net} at y={y:.3f} ({x0:.3f}-{x1:.3f}) within M1.b of "
                                f"another net's Metal1 (a bar or the family's)")
        for (hn, y), ss in by_track.items():
            ss.sort()
            for (a0, a1, na), (b0, b1, nb) in zip(ss, ss[1:]):
                if b0 < a1 + R.M1_SPACE - 1e-9:
                    problems.append(f"{hn}: {na} and {nb} overlap on the track at y={y:.3f} "
                                    f"({a0:.3f}-{a1:.3f}, {b0:.3f}-{b1:.3f})")
        if problems:
            raise RecipeError("\n".join(sorted(set(problems))))

    # ----- final check -----------------------------------------------------
    def check(self):
        """Spacing on GatPoly, Metal1, Metal2 and Via1 (within a net and between
        nets), routing half a spacing inside the side edges, Via1 shapes whole,
        gate contacts Cnt.e from Activ: the rule values the drawing uses."""
        problems = []
        for layer, space in (("GatPoly", R.GAT_SPACE), ("Metal1", R.M1_SPACE), ("Metal2", R.M2_SPACE),
                             ("Via1", R.V1_SPACE)):
            every = db.Region()
            for r in self.shapes.get(layer, {}).values():
                every += r
            for ep in every.merged().space_check(T.dbu(space)).each():
                c = ep.bbox().center()
                problems.append(f"{layer}: shapes closer than {space} um near "
                                f"({c.x * T.DBU_UM:.3f}, {c.y * T.DBU_UM:.3f})")
            nets = sorted(self.shapes.get(layer, {}).items())
            merged = {n: r.merged() for n, r in nets}
            for i, (na, _) in enumerate(nets):
                grown = merged[na].sized(T.dbu(space) - 1)
                for nb, _ in nets[i + 1:]:
                    hit = grown & merged[nb]
                    if not hit.is_empty():
                        b = hit.bbox()
                        problems.append(f"{layer}: {na} and {nb} closer than {space} um near "
                                        f"({b.center().x * T.DBU_UM:.3f}, {b.center().y * T.DBU_UM:.3f})")
        for layer, edge, keep in (("Metal1", EDGE_M1, SUPPLIES), ("Metal2", EDGE_M2, ("VDDL",))):
            inner = box_region((edge, -1.0, self.width - edge, T.CELL_HEIGHT + 1.0))
            for net, r in self.shapes.get(layer, {}).items():
                if net not in keep and not (r - inner).is_empty():
                    b = (r - inner).bbox()
                    problems.append(f"{layer}: {net} within {edge} um of the cell's side edge near "
                                    f"({b.center().x * T.DBU_UM:.3f}, {b.center().y * T.DBU_UM:.3f})")
        vias = db.Region()
        for r in self.shapes.get("Via1", {}).values():
            vias += r
        for v in vias.merged().each():
            b = v.bbox()
            if not v.is_box() or b.width() != T.dbu(R.V1) or b.height() != T.dbu(R.V1):
                problems.append(f"Via1: overlapping vias near ({b.center().x * T.DBU_UM:.3f}, "
                                f"{b.center().y * T.DBU_UM:.3f})")
        activ = db.Region(self.cv.cell.shapes(self.cv.li["Activ"])).merged()
        for net, x, y in self.gate_contacts:
            c = R.CNT / 2 + R.CNT_GAT_TO_ACT
            near = db.Region(db.Box(T.dbu(x - c) + 1, T.dbu(y - c) + 1, T.dbu(x + c) - 1, T.dbu(y + c) - 1))
            if not (near & activ).is_empty():
                problems.append(f"gate contact of {net} at ({x:.3f}, {y:.3f}) within Cnt.e of Activ")
        if problems:
            raise RecipeError("\n".join(problems))


def track_span(cs, other=None):
    """(x0, x1) of a net's track in one half: over its connections `cs`, at least
    M1.d long; for a net of both halves whose spans do not overlap (`other`: its
    connections in the other half), on to the middle of the gap, where it crosses
    (Builder._join_options looks there first)."""
    x0 = min(c["x"] - c["half"] for c in cs)
    x1 = max(c["x"] + c["half"] for c in cs)
    if other:
        lo = max(min(c["x"] for c in other), min(c["x"] for c in cs))
        hi = min(max(c["x"] for c in other), max(c["x"] for c in cs))
        if lo > hi:
            xj = (lo + hi) / 2
            x0, x1 = min(x0, xj - VIA_M1_HALF), max(x1, xj + VIA_M1_HALF)
    need = R.M1_AREA / T.TRACK_WIDTH          # M1.d on a lone pad
    if x1 - x0 < need:
        xm = (x0 + x1) / 2
        x0, x1 = xm - need / 2, xm + need / 2
    return x0, x1


def box_region(box):
    x0, y0, x1, y1 = box
    return db.Region(db.Box(T.dbu(x0), T.dbu(y0), T.dbu(x1), T.dbu(y1)))


def contact_column(y0, y1):
    """Centres of a column of contacts inside Activ [y0, y1] (Cnt.b, Cnt.c)."""
    h = y1 - y0 - 2 * R.CNT_ACT_ENC
    n = max(1, int((h + R.CNT_SPACE + 1e-9) // (R.CNT + R.CNT_SPACE)))
    span = n * R.CNT + (n - 1) * R.CNT_SPACE
    first = y0 + (y1 - y0 - span) / 2 + R.CNT / 2
    return [snap(first + i * (R.CNT + R.CNT_SPACE)) for i in range(n)]


# --------------------------------------------------------------------------
# channel tracks found for a recipe that names none
# --------------------------------------------------------------------------

PAD_HALF = POLY_PAD / 2
TRACK_HALF = T.TRACK_WIDTH / 2


def track_candidates(b, half, limit=200):
    """Track assignments {net: track} for `half` of a placed and drawn builder,
    keeping the tracks its recipe names, at most `limit` of them, cheapest
    first: the length of the stubs and gate columns to the tracks, JUMP_COST
    for each Metal2 jumper, and for a net of both halves the length of its
    crossing to the middle rail.

    Each keeps the rules the builder checks later, as far as they follow from
    the placement: no two nets on one stretch of track; a track clear of the
    rails, of other nets' bars and of Activ at its gate contacts; a terminal
    reaches its track by a Metal1 stub, or by a jumper whose Via1 pad (on its
    bar, or where the bar runs on to because the family's Metal2 is too near:
    Builder.via_y) crosses no other net's track; a P and an N gate of
    different nets that overlap in x contact their tracks apart; two gates
    either side of a shared, uncontacted diffusion contact different tracks
    (a redraw lengthens the diffusion when they are neighbours); no jumper of
    another net where the recipe places a crossing.  A net of both halves
    reaches where it crosses (track_span).  What only the drawing shows (where
    the other crossings go, the jumpers' Metal2) the builder judges on each
    candidate."""
    h = b.halves[half]
    conns = {net: cs for (hn, net), cs in b._conns().items() if hn == half}
    names = sorted(T.TRACKS, key=lambda t: T.TRACKS[t])
    ys = {t: h.track_y_of(t) for t in names}
    activ = db.Region(b.cv.cell.shapes(b.cv.li["Activ"])).merged()

    other = {net: cs for (hn, net), cs in b._conns().items() if hn != half}
    # a crossing the recipe places: its track reaches it, and no jumper may take its Metal2
    joins = {str(k).upper(): float(v) for k, v in (b.cell.layout.get("joins") or {}).items()}
    for net, x in joins.items():
        if net in conns:
            conns[net] = conns[net] + [dict(kind="join", x=x, half=VIA_M1_HALF)]
    span = {net: track_span(cs, None if net in joins else other.get(net)) for net, cs in conns.items()}
    join_near = 2 * M2_END + R.M2_SPACE

    def gate_ok(c, y):
        g = c["gate"]
        edges = [g.row.inner(g.w)] + ([g.partner.row.inner(g.partner.w)] if g.partner else [])
        if g.partner is not None:
            if not min(edges) + PAD_HALF < y < max(edges) - PAD_HALF:
                return False
        elif (y - edges[0]) * g.row.grow <= PAD_HALF:
            return False
        room = max(0.0, (POLY_PAD - c["wide"]) / 2)
        half_c = R.CNT / 2 + R.CNT_GAT_TO_ACT
        for k in range(-int(round(room / 0.005)), int(round(room / 0.005)) + 1):
            xp = c["x"] + k * 0.005
            near = db.Box(T.dbu(xp - half_c) + 1, T.dbu(y - half_c) + 1, T.dbu(xp + half_c) - 1,
                          T.dbu(y + half_c) - 1)
            if (db.Region(near) & activ).is_empty():
                return True
        return False

    def term_ok(c, y):
        end, _ = b.bar_end(c["row"], c["term"])
        return (y - end) * c["row"].grow > 0

    domain = {}
    for net, cs in conns.items():
        ok = []
        for t in names:
            y = ys[t]
            if any(abs(y - yc) < RAIL_CLEAR - 1e-9 for _n, yc in T.RAILS):
                continue
            x0, x1 = span[net]
            if not b._clear("Metal1", net, box_region((x0, y - TRACK_HALF, x1, y + TRACK_HALF)), R.M1_SPACE,
                            own_gaps=False):
                continue
            if all(gate_ok(c, y) if c["kind"] == "gate" else term_ok(c, y) for c in cs if c["kind"] != "join"):
                ok.append(t)
        if not ok:
            raise RecipeError(f"{half}: no channel track suits {net}")
        if net in h.tracks:
            # the recipe names this net's track: the search keeps it
            if h.tracks[net] not in ok:
                raise RecipeError(f"{half}: the recipe's track {h.tracks[net]} for {net} breaks the "
                                  f"placement's rules (it may use {','.join(ok)})")
            ok = [h.tracks[net]]
        domain[net] = ok

    # terminals, with how far toward the channel the Metal1 of a jumper from their
    # bar reaches: its Via1 pad on the bar, or the bar run on to where its Via1
    # may go (Builder.via_y); none may go: the stub runs to the track
    terms = []
    channel = (h.y(T.TRACKS["c0"]) + h.y(T.TRACKS["c5"])) / 2
    for net, cs in conns.items():
        for c in cs:
            if c["kind"] != "term":
                continue
            end, y_via = b.bar_end(c["row"], c["term"])
            y_jump = b.via_y(net, c["x"], y_via, channel)
            toward = math.copysign(1.0, channel - y_via)
            if y_jump == y_via:
                reach_m1 = y_via + toward * (R.V1 / 2 + R.V1_M1_ENDCAP)
            elif y_jump is None:
                reach_m1 = math.inf
            else:
                reach_m1 = y_jump + toward * (R.V1 / 2 + R.V1_M1_SIDE)
            terms.append((net, c["x"], end, reach_m1))

    def crosses(y_end, y_to, y_other):
        lo, hi = sorted((y_end, y_to))
        return y_other + TRACK_HALF + R.M1_SPACE > lo and y_other - TRACK_HALF - R.M1_SPACE < hi - TRACK_HALF

    reach = R.CNT / 2 + R.M1_SPACE + TRACK_HALF       # a stub and another net's track end
    # gates either side of an uncontacted series node: on different tracks the
    # builder lengthens the node for their pads (Term.pads_near) when it redraws
    stretchable = {frozenset((id(t.left), id(t.right))) for row in h.rows.values() for t in row.terms()
                   if not t.contacted and t.left and t.right}

    def stub_crosses(end, y_track, reach_m1, y_other):
        """A terminal's Metal1 toward its track comes within M1.b of another track:
        the stub to the track, or the bar run on to a jumper's Via1 (reach_m1)."""
        if reach_m1 == math.inf or abs(y_track - end) <= abs(reach_m1 - end):
            return crosses(end, y_track, y_other)
        lo, hi = sorted((end, reach_m1))
        return y_other + TRACK_HALF + R.M1_SPACE > lo and y_other - TRACK_HALF - R.M1_SPACE < hi
    gates = [(c["gate"], c["x"], c["wide"]) for cs in conns.values() for c in cs if c["kind"] == "gate"]

    def conflict(a, ta, bn, tb):
        """True if net a on track ta and net bn on track tb break a rule."""
        ya, yb = ys[ta], ys[tb]
        (a0, a1), (b0, b1) = span[a], span[bn]
        if ta == tb and not (a1 + R.M1_SPACE <= b0 or b1 + R.M1_SPACE <= a0):
            return True
        for j, yj, m, ym in ((a, ya, bn, yb), (bn, yb, a, ya)):
            if j in joins:
                if any(net == m and abs(x - joins[j]) < join_near and crosses(end, ym, yj)
                       for net, x, end, _r in terms):
                    return True
        for net, x, end, reach_m1 in terms:
            if net == a and b0 - reach < x < b1 + reach and stub_crosses(end, ya, reach_m1, yb):
                return True
            if net == bn and a0 - reach < x < a1 + reach and stub_crosses(end, yb, reach_m1, ya):
                return True
        for ga, xa, wa in gates:
            if ga.net != a:
                continue
            for gb, xb, wb in gates:
                if gb.net != bn:
                    continue
                near_x = abs(xa - xb) < max(wa, POLY_PAD) / 2 + max(wb, POLY_PAD) / 2 + R.GAT_SPACE
                if not near_x:
                    continue
                if ga.partner is None and gb.partner is None and ga.row.kind != gb.row.kind:
                    # columns from opposite rows: the one from the P row contacts nearer the P row
                    gp, yp, yn = (ga, ya, yb) if ga.row.kind == "p" else (gb, yb, ya)
                    if (yp - yn) * -gp.row.grow < POLY_PAD + R.GAT_SPACE - 1e-9:
                        return True
                elif abs(ya - yb) < POLY_PAD + R.GAT_SPACE - 1e-9 and \
                        not (ta != tb and frozenset((id(ga), id(gb))) in stretchable):
                    return True
        return False

    def jumpers(a, ta, bn, tb):
        """Terminals of a and bn whose stubs would cross the other's track: each a jumper."""
        ya, yb = ys[ta], ys[tb]
        (a0, a1), (b0, b1) = span[a], span[bn]
        return sum(1 for net, x, end, _r in terms
                   if (net == a and b0 - reach < x < b1 + reach and crosses(end, ya, yb)) or
                   (net == bn and a0 - reach < x < a1 + reach and crosses(end, yb, ya)))

    order = sorted(conns, key=lambda n: -(span[n][1] - span[n][0]))

    def cost_of(net, t):
        y = ys[t]
        total = 0.0
        for c in conns[net]:
            if c["kind"] == "gate":
                g = c["gate"]
                total += min(abs(y - g.row.inner(g.w)), abs(y - (g.partner.row.inner(g.partner.w)
                                                                   if g.partner else g.row.inner(g.w))))
            elif c["kind"] == "term":
                total += abs(y - b.bar_end(c["row"], c["term"])[0])
        if net in other:
            total += abs(y - T.KIT_ROW_HEIGHT)      # its Metal2 crossing, to the middle rail
        return total

    for net in order:
        domain[net].sort(key=lambda t: cost_of(net, t))
    found = []
    assign = {}
    deepest = [-1, None]      # the furthest net the search reached and what blocked it

    def search(i, cost):
        if len(found) >= limit:
            return
        if i == len(order):
            found.append((cost, dict(assign)))
            return
        net = order[i]
        if i > deepest[0]:
            deepest[:] = [i, {t: sorted(o for o, tt in assign.items() if conflict(net, t, o, tt))
                              for t in domain[net]}]
        options = []
        for t in domain[net]:
            if any(conflict(net, t, other, tt) for other, tt in assign.items()):
                continue
            extra = JUMP_COST * sum(jumpers(net, t, other, tt) for other, tt in assign.items())
            options.append((cost_of(net, t) + extra, t))
        for c, t in sorted(options):
            assign[net] = t
            search(i + 1, cost + c)
            del assign[net]

    search(0, 0.0)
    if not found:
        # the furthest the search got: the net it could not place and, per track, the nets in its way
        i, blocked = deepest
        raise RecipeError(f"{half}: no assignment of channel tracks keeps the rules; {order[i]} "
                          f"(after {' '.join(order[:i]) or 'none'}) finds every track it may use taken: "
                          + "; ".join(f"{t} by {','.join(o) or '?'}" for t, o in blocked.items())
                          + "; tracks each may use: "
                          + "; ".join(f"{n} {','.join(domain[n])}" for n in order[:i + 1]))
    return [a for _c, a in sorted(found, key=lambda ca: ca[0])]
