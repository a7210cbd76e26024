# DELIBERATE TEST BUG: damages a COPY of a cell's GDS so that DRC or LVS must fail
# (or, with --at-rule, moves a Metal1 edge exactly onto the rule, which must pass).
# Never applied to the project's own files; tests write the output to a tmp dir.
"""GDS damage for the sign-off gates' fault tests.

    python tests/faults/gds_damage.py KIND IN OUT --cell C [options]

metal1_space         moves part of one Metal1 edge toward a facing Metal1 shape so
                     that their space is M1.b - 0.005 um (--at-rule: exactly M1.b)
remove_only_contact  deletes the one Cont of a node that has only that contact
                     (a source/drain piece of Activ, else a gate's GatPoly)
cut_inner_node       cuts the Metal1 of an unlabelled node so that it falls apart
                     into two pieces that each keep a contact or via
drop_label           deletes every pin text named --label NAME and the pin-purpose
                     shapes (8/2, 10/2) under them, so the pin has no shape left
open_pin_via         deletes every Via1 that joins a Metal2 pin shape (a Metal2
                     polygon under a Metal2.text label, e.g. the VDDL track) to Metal1;
                     --name-metal1 also puts the pin's Metal1 text on the cut-off Metal1
floating_pin_piece   adds a Metal1 box with a text of pin --label NAME beside the cell,
                     joined to nothing: a second piece of that pin that the cell
                     does not connect
truncate             keeps the first half of the file's bytes
empty                writes an empty file
The spot is chosen from the geometry; what was done is printed.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from axle import template  # noqa: E402

# SG13G2 Layout Rules, Section 5.16: M1.b min. Metal1 space or notch; M1.a min. width
M1_B = 0.18
M1_A = 0.16
BELOW_RULE = 0.005
# M1.e (wider spacing) needs a parallel run over 1.0 um: keep the moved part shorter
MAX_RUN = 0.9
MIN_RUN = 0.2


def li(layout, name):
    return layout.layer(*template.LAYERS[name])


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(li(layout, name)))


# --- metal1_space ----------------------------------------------------------

def _spacing_candidates(m1, search):
    """(distance, protrusion box builder) for facing, axis-parallel edge pairs
    between different Metal1 polygons with nothing between them."""
    pairs = m1.isolated_check(search, False, db.Metrics.Projection)
    out = []
    for ep in pairs.each():
        e1, e2 = ep.first, ep.second
        if e1.dx() == 0 and e2.dx() == 0:
            horizontal = False
        elif e1.dy() == 0 and e2.dy() == 0:
            horizontal = True
        else:
            continue
        if horizontal:
            lo, hi = max(min(e1.x1, e1.x2), min(e2.x1, e2.x2)), min(max(e1.x1, e1.x2), max(e2.x1, e2.x2))
            dist = abs(e1.y1 - e2.y1)
        else:
            lo, hi = max(min(e1.y1, e1.y2), min(e2.y1, e2.y2)), min(max(e1.y1, e1.y2), max(e2.y1, e2.y2))
            dist = abs(e1.x1 - e2.x1)
        out.append((dist, horizontal, lo, hi, e1, e2))
    out.sort(key=lambda c: (c[0], c[2], c[4].x1, c[4].y1))
    return out


def _protrusion(cand, gap, max_run):
    dist, horizontal, lo, hi, e1, e2 = cand
    run = min(hi - lo, max_run)
    mid = (lo + hi) // 2
    a, b = mid - run // 2, mid - run // 2 + run
    if horizontal:
        y1, y2 = e1.y1, e2.y1
        step = 1 if y2 > y1 else -1
        ynew = y2 - step * gap
        return db.Box(a, min(y1, ynew), b, max(y1, ynew))
    x1, x2 = e1.x1, e2.x1
    step = 1 if x2 > x1 else -1
    xnew = x2 - step * gap
    return db.Box(min(x1, xnew), a, max(x1, xnew), b)


def metal1_space(layout, top, at_rule):
    m1 = region(layout, top, "Metal1").merged()
    rule, below = template.dbu(M1_B), template.dbu(M1_B - BELOW_RULE)
    width_before = m1.width_check(template.dbu(M1_A)).count()
    space_before = m1.space_check(rule).count()
    for cand in _spacing_candidates(m1, template.dbu(0.6)):
        dist, _, lo, hi = cand[:4]
        if dist <= rule or hi - lo < template.dbu(MIN_RUN):
            continue
        # the spot must be clean with the edge at the rule, and violate just below it
        at = _protrusion(cand, rule, template.dbu(MAX_RUN))
        m1_at = (m1 + db.Region(at)).merged()
        if m1_at.space_check(rule).count() != space_before \
                or m1_at.width_check(template.dbu(M1_A)).count() != width_before:
            continue
        box = at if at_rule else _protrusion(cand, below, template.dbu(MAX_RUN))
        top.shapes(li(layout, "Metal1")).insert(box)
        gap = M1_B if at_rule else M1_B - BELOW_RULE
        return f"Metal1 edge moved from space {dist * layout.dbu:.3f} to {gap:.3f} um, " \
               f"added box {box.to_dtype(layout.dbu)}"
    raise SystemExit("no Metal1 edge pair found that can be moved cleanly")


# --- remove_only_contact -----------------------------------------------------

def _single_contact_pieces(pieces, cont):
    for poly in sorted(pieces.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        hits = cont.interacting(db.Region(poly))
        if hits.count() == 1:
            yield poly, next(hits.each())


def remove_only_contact(layout, top):
    top.flatten(-1, True)
    activ = region(layout, top, "Activ").merged()
    poly = region(layout, top, "GatPoly").merged()
    cont = region(layout, top, "Cont")
    gates = activ & poly
    source_drain = (activ - poly).interacting(gates.sized(1))
    gate_poly = poly.interacting(gates)
    for kind, pieces in (("source/drain Activ", source_drain), ("gate GatPoly", gate_poly)):
        for piece, contact in _single_contact_pieces(pieces, cont):
            shapes = top.shapes(li(layout, "Cont"))
            for s in shapes.each():
                if s.polygon == contact:
                    shapes.erase(s)
                    return f"removed the one Cont {contact.bbox().to_dtype(layout.dbu)} " \
                           f"of the {kind} piece {piece.bbox().to_dtype(layout.dbu)}"
    raise SystemExit("no node with exactly one contact found")


# --- cut_inner_node ------------------------------------------------------------

def _connectivity(layout, top):
    """klayout LayoutToNetlist over the conductors; returns (l2n, layers)."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {n: l2n.make_layer(li(layout, n), n)
              for n in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")}
    texts = {n: l2n.make_text_layer(li(layout, n), n) for n in ("Metal1.text", "Metal2.text")}
    sd = layers["Activ"] - layers["GatPoly"]
    l2n.register(sd, "sd")
    chain = [sd, layers["GatPoly"], layers["Cont"], layers["Metal1"], layers["Via1"], layers["Metal2"]]
    for r in chain:
        l2n.connect(r)
    l2n.connect(sd, layers["Cont"])
    l2n.connect(layers["GatPoly"], layers["Cont"])
    l2n.connect(layers["Cont"], layers["Metal1"])
    l2n.connect(layers["Metal1"], layers["Via1"])
    l2n.connect(layers["Via1"], layers["Metal2"])
    l2n.connect(layers["Metal1"], texts["Metal1.text"])
    l2n.connect(layers["Metal2"], texts["Metal2.text"])
    l2n.extract_netlist()
    return l2n, layers


def _nets_with_contacts(layout, top):
    l2n, layers = _connectivity(layout, top)
    circuit = l2n.netlist().circuit_by_name(top.name)
    return sum(1 for net in circuit.each_net()
               if not l2n.shapes_of_net(net, layers["Cont"], True).is_empty())


def cut_inner_node(layout, top):
    top.flatten(-1, True)
    l2n, layers = _connectivity(layout, top)
    circuit = l2n.netlist().circuit_by_name(top.name)
    before = _nets_with_contacts(layout, top)
    m1_li = li(layout, "Metal1")
    m1_all = region(layout, top, "Metal1").merged()
    half = template.dbu(M1_A) // 2
    for net in sorted(circuit.each_net(), key=lambda n: n.cluster_id):
        if net.name:            # a labelled net is a pin, not an inner node
            continue
        m1 = l2n.shapes_of_net(net, layers["Metal1"], True).merged()
        cuts = l2n.shapes_of_net(net, layers["Cont"], True) + l2n.shapes_of_net(net, layers["Via1"], True)
        for poly in m1.each():
            inside = cuts.interacting(db.Region(poly))
            boxes = [c.bbox() for c in inside.each()]
            if len(boxes) < 2:
                continue
            pb = poly.bbox()
            for vertical in (True, False):
                lows = sorted({(b.left, b.right) if vertical else (b.bottom, b.top) for b in boxes})
                for (_, hi1), (lo2, _) in zip(lows, lows[1:]):
                    if lo2 - hi1 < 2 * half:
                        continue
                    mid = (hi1 + lo2) // 2
                    band = db.Box(mid - half, pb.bottom, mid + half, pb.top) if vertical \
                        else db.Box(pb.left, mid - half, pb.right, mid + half)
                    cut = db.Region(poly) & db.Region(band)
                    trial = db.Layout()
                    trial.assign(layout)
                    ttop = trial.cell(top.name)
                    ttop.shapes(m1_li).clear()
                    ttop.shapes(m1_li).insert(m1_all - cut)
                    if _nets_with_contacts(trial, ttop) > before:
                        top.shapes(m1_li).clear()
                        top.shapes(m1_li).insert(m1_all - cut)
                        return f"cut Metal1 of an unlabelled node at {band.to_dtype(layout.dbu)}"
    raise SystemExit("no inner node found whose Metal1 cut splits it")


def drop_label(layout, top, label):
    """The pin loses every text of its name and the pin-purpose shapes under them."""
    top.flatten(-1, True)
    done = []
    for name in ("Metal1.text", "Metal2.text"):
        shapes = top.shapes(li(layout, name))
        pin_shapes = top.shapes(li(layout, name.replace(".text", ".pin")))
        for text in [s for s in shapes.each(db.Shapes.STexts) if s.text_string == label]:
            pos = text.text_pos
            probe = db.Box(pos.x - 1, pos.y - 1, pos.x + 1, pos.y + 1)
            for s in list(pin_shapes.each()):
                if s.polygon is not None and s.polygon.touches(probe):
                    done.append(f"{name[:-5]}.pin {s.polygon.bbox().to_dtype(layout.dbu)}")
                    pin_shapes.erase(s)
            done.append(f"{name} at {pos.to_dtype(layout.dbu)}")
            shapes.erase(text)
    if not done:
        raise SystemExit(f"no pin text {label}")
    return f"deleted from pin {label}: " + ", ".join(done)


def open_pin_via(layout, top, name_metal1=False):
    """Open every Via1 between a labelled Metal2 pin shape and Metal1.  With
    name_metal1 the Metal1 under each opened via gets a Metal1 text of the
    pin's name (as a generator that labels the Metal1 net too would draw it)."""
    top.flatten(-1, True)
    m2 = region(layout, top, "Metal2").merged()
    m1 = region(layout, top, "Metal1").merged()
    pins = []
    for s in top.shapes(li(layout, "Metal2.text")).each(db.Shapes.STexts):
        p = s.text_pos
        hit = m2.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
        if not hit.is_empty():
            pins.append((s.text_string, hit))
    vias = top.shapes(li(layout, "Via1"))
    removed = []
    for s in list(vias.each()):
        cut = db.Region(s.polygon)
        names = [name for name, shape in pins if not cut.interacting(shape).is_empty()]
        if names and not cut.interacting(m1).is_empty():
            box = s.polygon.bbox()
            vias.erase(s)
            removed.append(f"{names[0]} {box.to_dtype(layout.dbu)}")
            if name_metal1:
                top.shapes(li(layout, "Metal1.text")).insert(
                    db.Text(names[0], db.Trans(box.center())))
                removed[-1] += f" (Metal1 text {names[0]} put there)"
    if not removed:
        labelled = [name for name, _ in pins] or "none labelled"
        raise SystemExit(f"no Via1 joins a Metal2 pin shape ({labelled}) to Metal1")
    return f"removed {len(removed)} Via1 under Metal2 pin shapes: " + "; ".join(removed)


def floating_pin_piece(layout, top, label):
    """A lone Metal1 box, 1 um left of the cell, labelled as pin `label`."""
    box = db.Box(template.dbu(-1.3), template.dbu(1.0), template.dbu(-1.0), template.dbu(1.3))
    top.shapes(li(layout, "Metal1")).insert(box)
    top.shapes(li(layout, "Metal1.text")).insert(db.Text(label, db.Trans(box.center())))
    return f"added a lone Metal1 piece of pin {label} at {box.to_dtype(layout.dbu)}"


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("kind", choices=["metal1_space", "remove_only_contact", "cut_inner_node",
                                     "drop_label", "open_pin_via", "floating_pin_piece",
                                     "truncate", "empty"])
    ap.add_argument("src")
    ap.add_argument("dst")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--at-rule", action="store_true")
    ap.add_argument("--label", default=None)
    ap.add_argument("--name-metal1", action="store_true",
                    help="open_pin_via: also name the cut-off Metal1 with the pin's text")
    args = ap.parse_args(argv)
    if args.kind == "truncate":
        data = Path(args.src).read_bytes()
        Path(args.dst).write_bytes(data[: len(data) // 2])
        print(f"kept {len(data) // 2} of {len(data)} bytes")
        return 0
    if args.kind == "empty":
        Path(args.dst).write_bytes(b"")
        print("empty file")
        return 0
    layout = db.Layout()
    layout.read(args.src)
    top = layout.cell(args.cell)
    if top is None:
        raise SystemExit(f"cell {args.cell} not in {args.src}")
    if args.kind == "metal1_space":
        msg = metal1_space(layout, top, args.at_rule)
    elif args.kind == "remove_only_contact":
        msg = remove_only_contact(layout, top)
    elif args.kind == "cut_inner_node":
        msg = cut_inner_node(layout, top)
    elif args.kind == "open_pin_via":
        msg = open_pin_via(layout, top, args.name_metal1)
    else:
        if not args.label:
            raise SystemExit(f"{args.kind} needs --label NAME")
        if args.kind == "floating_pin_piece":
            msg = floating_pin_piece(layout, top, args.label)
        else:
            msg = drop_label(layout, top, args.label)
    # keep only the damaged cell and what it instances
    keep = set(top.called_cells()) | {top.cell_index()}
    for c in [c for c in layout.each_cell() if c.cell_index() not in keep]:
        layout.delete_cell(c.cell_index())
    layout.write(args.dst)
    print(msg)
    return 0


if __name__ == "__main__":
    sys.exit(main())
