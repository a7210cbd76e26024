"""klayout.db drawing primitives for hand-placed cells (micrometre units).

The cell generators (one module per cell family) place device strips and
route them with these helpers; every size comes from axle.rules or
axle.template.  Coordinates are snapped to the 5 nm grid of the kit.
"""

import klayout.db as db

from axle import rules as R
from axle import template as T

GRID = 0.005


def snap(v):
    return round(round(v / GRID) * GRID, 4)


class Canvas:
    """One top cell in a fresh layout with the kit's layer numbers."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = T.DBU_UM
        self.cell = self.layout.create_cell(name)
        self.li = {k: self.layout.layer(*v) for k, v in T.LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty box on {layer}: {x0} {y0} {x1} {y1}")
        self.cell.shapes(self.li[layer]).insert(
            db.Box(T.dbu(x0), T.dbu(y0), T.dbu(x1), T.dbu(y1)))

    def hwire(self, layer, y, x0, x1, w):
        """Horizontal wire of width w whose ends are x0 and x1 (no extension)."""
        self.box(layer, x0, y - w / 2, x1, y + w / 2)

    def vwire(self, layer, x, y0, y1, w):
        self.box(layer, x - w / 2, y0, x + w / 2, y1)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.li[layer]).insert(
            db.Text(text, db.Trans(T.dbu(x), T.dbu(y))))

    # --- contacts and vias -------------------------------------------------
    def cont(self, x, y):
        h = R.CNT / 2
        self.box("Cont", x - h, y - h, x + h, y + h)

    def poly_contact(self, x, y, m1="h"):
        """Cont on a GatPoly pad (Cnt.d enclosure) with Metal1 over it.

        m1 'h': the Metal1 endcaps (M1.c1) lie along x, so the contact sits
        flush in a horizontal M1.a track; 'v' along y; None: no Metal1.
        """
        p = R.CNT / 2 + R.CNT_GAT_ENC
        self.box("GatPoly", x - p, y - p, x + p, y + p)
        self.cont(x, y)
        c, e = R.CNT / 2, R.M1_ENDCAP_CNT
        if m1 == "h":
            self.box("Metal1", x - c - e, y - c, x + c + e, y + c)
        elif m1 == "v":
            self.box("Metal1", x - c, y - c - e, x + c, y + c + e)

    def via1(self, x, y, m1_dir="v", m2_dir="v"):
        """Via1 with Metal1 and Metal2 landing pads.

        dir 'v': the endcap enclosure (V1.c1 / Mn.c1) is in y, the side
        enclosure (V1.c / Mn.c) in x; 'h' the other way round; 'sq' endcap
        on all four sides.
        """
        h = R.V1 / 2
        self.box("Via1", x - h, y - h, x + h, y + h)
        for layer, d, side, end in (("Metal1", m1_dir, R.V1_M1_SIDE, R.V1_M1_ENDCAP),
                                    ("Metal2", m2_dir, R.V1_M2_SIDE, R.M2_ENDCAP_V1)):
            if d == "v":
                ex, ey = side, end
            elif d == "h":
                ex, ey = end, side
            else:
                ex, ey = end, end
            self.box(layer, x - h - ex, y - h - ey, x + h + ex, y + h + ey)

    def write(self, path):
        self.layout.write(str(path))


class Strip:
    """A row of series devices on one Activ: terminals and gates alternate.

    items: ("t", net) or ("t", net, {"cont": bool, "len": float})
           ("g", name, gate_net, W, L)
    grow:  "up" (Activ from base upwards, NMOS near a bottom rail / PMOS
           near a bottom VDD rail) or "down".
    The terminal next to two gates of different W steps its Activ down to
    the smaller W at Gat.d from the smaller gate, so that gate's end cap
    keeps its spacing to Activ.
    """

    def __init__(self, x0, base, grow, items):
        self.x0, self.base, self.grow = x0, base, grow
        self.items = items
        self.terms = []   # dicts: net, x0, x1, xc (contact centre), cont, wl, wr
        self.gates = {}   # name -> dict: net, x0, x1, xc, W, L, y0, y1
        self._layout()

    def _ys(self, w):
        if self.grow == "up":
            return self.base, self.base + w
        return self.base - w, self.base

    def _layout(self):
        x = self.x0
        n = len(self.items)
        for i, it in enumerate(self.items):
            if it[0] == "g":
                _, name, net, w, l = it
                y0, y1 = self._ys(w)
                self.gates[name] = dict(net=net, x0=x, x1=x + l, xc=x + l / 2,
                                        W=w, L=l, y0=y0, y1=y1)
                x += l
                continue
            net = it[1]
            opt = it[2] if len(it) > 2 else {}
            cont = opt.get("cont", True)
            left = self.items[i - 1] if i > 0 else None
            right = self.items[i + 1] if i + 1 < n else None
            wl = left[3] if left else None
            wr = right[3] if right else None
            end = left is None or right is None
            stepped = (not end) and wl != wr
            if "len" in opt:
                ln = opt["len"]
            elif not cont:
                ln = R.ACT_SD_EXT if end else R.GAT_SPACE
            elif end:
                ln = R.CNT_ACT_ENC + R.CNT + R.CNT_ACT_TO_GAT
            elif stepped:
                ln = 2 * R.CNT_ACT_TO_GAT + R.CNT + R.GAT_TO_ACT
            else:
                ln = 2 * R.CNT_ACT_TO_GAT + R.CNT
            # contact x: Cnt.f from the neighbouring gate(s), Cnt.c from an end
            if left is None:
                xc = x + R.CNT_ACT_ENC + R.CNT / 2
            elif right is None:
                xc = x + ln - R.CNT_ACT_ENC - R.CNT / 2
            elif stepped and wl > wr:
                xc = x + R.CNT_ACT_TO_GAT + R.CNT / 2
            else:
                xc = x + ln - R.CNT_ACT_TO_GAT - R.CNT / 2
            self.terms.append(dict(net=net, x0=x, x1=x + ln, xc=xc, cont=cont,
                                   wl=wl, wr=wr))
            x += ln
        self.x1 = x

    def term(self, net, nth=0):
        found = [t for t in self.terms if t["net"] == net]
        return found[nth]

    def draw(self, cv):
        """Activ, GatPoly over the channel with end caps, contacts and M1 bars."""
        for g in self.gates.values():
            cv.box("Activ", g["x0"], g["y0"], g["x1"], g["y1"])
            cv.box("GatPoly", g["x0"], g["y0"] - R.GAT_ENDCAP,
                   g["x1"], g["y1"] + R.GAT_ENDCAP)
        for t in self.terms:
            ws = [w for w in (t["wl"], t["wr"]) if w is not None]
            wmin, wmax = min(ws), max(ws)
            y0, y1 = self._ys(wmin)
            cv.box("Activ", t["x0"], y0, t["x1"], y1)
            if wmax > wmin:
                ty0, ty1 = self._ys(wmax)
                if t["wl"] == wmax:
                    cv.box("Activ", t["x0"], ty0, t["x1"] - R.GAT_TO_ACT, ty1)
                else:
                    cv.box("Activ", t["x0"] + R.GAT_TO_ACT, ty0, t["x1"], ty1)
            t["y0"], t["y1"] = self._ys(wmax if t["cont"] else wmin)
            if t["cont"]:
                ys = contact_column(t["y0"], t["y1"])
                t["cy"] = ys
                for y in ys:
                    cv.cont(t["xc"], y)
                cv.box("Metal1", t["xc"] - R.CNT / 2, ys[0] - R.CNT / 2 - R.M1_ENDCAP_CNT,
                       t["xc"] + R.CNT / 2, ys[-1] + R.CNT / 2 + R.M1_ENDCAP_CNT)
        return self


def contact_column(y0, y1):
    """Centres of a column of contacts inside Activ [y0, y1] (Cnt.b, Cnt.c)."""
    h = y1 - y0 - 2 * R.CNT_ACT_ENC
    n = max(1, int((h + R.CNT_SPACE + 1e-9) // (R.CNT + R.CNT_SPACE)))
    span = n * R.CNT + (n - 1) * R.CNT_SPACE
    first = y0 + (y1 - y0 - span) / 2 + R.CNT / 2
    return [snap(first + i * (R.CNT + R.CNT_SPACE)) for i in range(n)]
