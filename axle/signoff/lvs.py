"""LVS gate: the kit's KLayout LVS deck, verdict from the .lvsdb and the deck log.

    python -m axle.signoff.lvs --gds G --cdl S --cell C --run-dir D [--ports X,A,...]

The kit's run_lvs.py exits 0 on a mismatch and its summary says PASS even
when no subcircuit matched, so neither is read.  The gate passes only when
every cross-reference pair (circuits, nets, devices, pins, subcircuits) is
Match, no pin is one-sided, the .lvsdb holds no error entry, and the deck log
says the netlists match.

The deck sees the cell as a user connects it: it runs on an LVS copy of the
GDS (written to the run folder) that holds no text of the source, and one
text per port on each piece of the shapes the LEF exposes as that pin
(axle.views.lef CellGeometry.pin_region / pin_layer, so LEF and LVS agree by
construction).  A net that carries its own name in the source but reaches
the pin only through a broken path is unnamed in the copy and mismatches.
A port without a pin shape, or with a pin piece that the cell does not join
to the rest of the pin (to a rail of its name, for VDD and VSS), fails the
gate before the deck runs.

A lone cell is compared pin by pin by name, so a swap of two ports in the
.SUBCKT line is invisible there.  The gate therefore also runs a wrapper:
a layout cell that instances the LVS copy and labels each of its pin spots
with a wrapper net name, against a schematic that instances the subcircuit
by position in the expected port order `ports`, a required argument: the
caller names it (the CLI's default is the cell's description, axle.cells,
never the .SUBCKT line under test).  Verdict = lone AND wrapper.
"""

import argparse
import re
import sys
from pathlib import Path

from axle import template
from axle.kit import kit_root
from axle.signoff import Verdict, read_layout, run_tool

TIMEOUT_S = 900
MATCH_TEXT = "Congratulations! Netlists match."
WRAP_PREFIX = "wrap_"
# a log message in the .lvsdb: M(<severity> B('<text>') ...)
_LOG_MESSAGE = re.compile(r"\bM\(\s*(E|W|I|error|warning|info)\b[^']*'((?:[^'\\]|\\.)*)'")


def kit_lvs_script():
    return kit_root() / "libs.tech/klayout/tech/lvs/run_lvs.py"


def subckt_ports(cdl, cell):
    """Port names of `cell` in the order of its .SUBCKT line, read with klayout's
    SPICE reader (names upper-cased as the reader gives them)."""
    import klayout.db as db

    cdl = Path(cdl)
    if not cdl.is_file() or cdl.stat().st_size == 0:
        raise ValueError(f"schematic missing or empty: {cdl}")
    netlist = db.Netlist()
    try:
        netlist.read(str(cdl), db.NetlistSpiceReader())
    except RuntimeError as exc:
        raise ValueError(f"schematic unreadable: {cdl}: {exc}") from exc
    circuit = netlist.circuit_by_name(cell.upper())
    if circuit is None:
        raise ValueError(f"no .SUBCKT {cell} in {cdl}")
    return [p.name() for p in circuit.each_pin()]


def _inner_point(piece):
    """A point well inside a merged polygon: the centre of its largest slab."""
    import klayout.db as db

    boxes = [t.bbox() for t in piece.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
    box = max(boxes, key=lambda b: (min(b.width(), b.height()), b.area(), -b.left, -b.bottom))
    return box.center()


def pin_spots(gds, cell, ports):
    """{port: (layer name, [points])}: one spot on each piece of the shapes the
    LEF writer exposes as that pin, on drawn metal.  A port without such a
    shape, or with a piece the cell does not join, maps to a reason string."""
    from axle.views.lef import CellGeometry

    geo = CellGeometry(gds, cell)
    out = {}
    for port in ports:
        layer = geo.pin_layer(port)
        shapes = geo.pin_region(port) & geo.region(layer)
        if shapes.is_empty():
            out[port] = f"port {port} has no pin shape on {layer} (the LEF would have none)"
            continue
        shapes = shapes.merged()
        pieces = sorted(shapes.each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
        points = [_inner_point(p) for p in pieces]
        # The deck drops a piece with no device and never joins pieces by name,
        # so a piece the cell does not join to its pin would pass as an open.
        # Every piece must be on the net of a rail of its name (the two VSS
        # rails meet only through the substrate ties and the block's grid), or,
        # for a signal pin, on the net of its first piece.
        rails = [_inner_point(p) for p in geo.rail_pieces(port, shapes).each()]
        home = {geo.net_id(layer, p) for p in (rails or points[:1])} - {None}
        loose = [p for p in points if geo.net_id(layer, p) not in home]
        if loose:
            out[port] = (f"port {port}: {len(loose)} of its {len(points)} pin shapes on {layer} "
                         f"are not joined inside the cell")
            continue
        out[port] = (layer, points)
    return out


def write_lvs_copy(gds, cell, ports, out_gds, verdict):
    """Write the LVS copy: every text removed, the port texts put back on the
    pin spots.  Returns {port: (layer, points)}, or None when a port has no pin
    shape or a pin piece the cell does not join (the verdict holds the reason)."""
    import klayout.db as db

    try:
        spots = pin_spots(gds, cell, ports)
    except (ValueError, RuntimeError) as exc:
        verdict.fail(f"relabel: pin shapes of {cell} not readable: {exc}")
        return None
    missing = [v for v in spots.values() if isinstance(v, str)]
    for reason in missing:
        key = "relabel.pin_not_joined" if "not joined" in reason else "relabel.no_pin_shape"
        verdict.counts[key] = verdict.counts.get(key, 0) + 1
        verdict.fail(f"relabel: {reason}")

    layout, top = read_layout(gds, cell)
    removed = {}
    for c in layout.each_cell():
        for li in layout.layer_indexes():
            shapes = c.shapes(li)
            texts = list(shapes.each(db.Shapes.STexts))
            if texts:
                info = layout.get_info(li)
                key = f"{info.layer}/{info.datatype}"
                removed[key] = removed.get(key, 0) + len(texts)
                for s in texts:
                    shapes.erase(s)
    for key, n in sorted(removed.items()):
        verdict.counts[f"relabel.removed_texts.{key}"] = n
    placed = 0
    for port, spot in spots.items():
        if isinstance(spot, str):
            continue
        layer, points = spot
        li = layout.layer(*template.LAYERS[layer + ".text"])
        for p in points:
            top.shapes(li).insert(db.Text(port, db.Trans(p)))
            placed += 1
        verdict.counts[f"relabel.pin.{port}"] = f"{layer} x{len(points)} at " + " ".join(
            f"({p.x * layout.dbu:.3f},{p.y * layout.dbu:.3f})" for p in points)
    verdict.counts["relabel.placed_texts"] = placed
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_gds))
    return None if missing else spots


def check_lvsdb(lvsdb, log_text, cell, verdict, tag):
    """Judge one LVS run; adds counts named tag.term and reasons to verdict."""
    import klayout.db as db

    def bad(term, what):
        key = f"{tag}.{term}"
        verdict.counts[key] = verdict.counts.get(key, 0) + 1
        if verdict.counts[key] <= 5:     # keep the reason list readable
            verdict.fail(f"{tag}: {what}")
        else:
            verdict.ok = False

    if MATCH_TEXT not in log_text:
        bad("log", f"deck log lacks '{MATCH_TEXT}'")
    if "ERROR" in log_text:
        line = next(ln for ln in log_text.splitlines() if "ERROR" in ln)
        bad("log", f"deck log shows an error: {line.strip()[:200]}")

    if not Path(lvsdb).is_file():
        bad("lvsdb", f"no .lvsdb written ({lvsdb})")
        return
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as exc:
        bad("lvsdb", f".lvsdb unreadable: {exc}")
        return
    for entry in lvs.each_log_entry():
        if entry.severity == db.LogEntryData.Error:
            bad("lvsdb_error", f".lvsdb error entry: {entry.message}")
    # The compare log (per circuit pair, e.g. "Port mismatch") is in the
    # file's cross-reference section but not in the Python API: read the text.
    text = Path(lvsdb).read_text(errors="replace")
    if not re.search(r"^Z\(", text, re.M):
        bad("lvsdb", ".lvsdb has no cross-reference section Z(")
    for sev, msg in _LOG_MESSAGE.findall(text):
        if sev in ("E", "error"):
            bad("lvsdb_error", f".lvsdb error entry: {msg}")
    xref = lvs.xref()
    if xref is None:
        bad("lvsdb", ".lvsdb has no cross-reference")
        return

    def name(obj):
        if obj is None:
            return "-"
        return obj.expanded_name() if hasattr(obj, "expanded_name") else obj.name

    top_seen = False
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        cname = f"{name(a)}/{name(b)}"
        if a is not None and b is not None and a.name.upper() == cell.upper() \
                and b.name.upper() == cell.upper():
            top_seen = True
        if a is None or b is None or cp.status() != db.NetlistCrossReference.Match:
            bad("circuits", f"circuit {cname}: {cp.status()}")
        kinds = (("nets", xref.each_net_pair), ("devices", xref.each_device_pair),
                 ("pins", xref.each_pin_pair), ("subcircuits", xref.each_subcircuit_pair))
        for term, each in kinds:
            for pair in each(cp):
                pa, pb = pair.first(), pair.second()
                if pa is None or pb is None:
                    bad(term, f"{cname} {term[:-1]} one-sided: layout {name(pa)} / "
                              f"schematic {name(pb)}")
                elif pair.status() != db.NetlistCrossReference.Match:
                    bad(term, f"{cname} {term[:-1]} {name(pa)}/{name(pb)}: {pair.status()}")
                elif term == "pins" and name(pa).upper() != name(pb).upper():
                    bad("pin_names", f"{cname} pin {name(pa)} matched to {name(pb)}")
    if not top_seen:
        bad("circuits", f"no matched circuit pair named {cell}")


def _run_deck(gds, cdl, cell, run_dir, deck, timeout_s, verdict, tag):
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    base = Path(gds).name.split(".")[0]      # the kit script names outputs so
    for old in list(run_dir.glob("*.lvsdb")) + list(run_dir.glob(f"{base}.log")):
        old.unlink()
    cmd = [sys.executable, str(deck), f"--layout={Path(gds).resolve()}",
           f"--netlist={Path(cdl).resolve()}", f"--topcell={cell}", f"--run_dir={run_dir}",
           "--run_mode=deep"]
    rc, out = run_tool(cmd, run_dir / "run_lvs.stdout", timeout_s)
    if rc is None:
        verdict.fail(f"{tag}: LVS timed out after {timeout_s} s")
    elif rc != 0:
        verdict.fail(f"{tag}: LVS script exited with {rc}")
    deck_log = run_dir / f"{base}.log"
    log_text = deck_log.read_text(errors="replace") if deck_log.is_file() else ""
    if "Traceback" in out:
        verdict.fail(f"{tag}: LVS script raised an exception")
    check_lvsdb(run_dir / f"{base}.lvsdb", log_text, cell, verdict, tag)


def make_wrapper(lvs_gds, cdl, cell, ports, spots, out_dir):
    """Write the wrapper layout and schematic; returns (gds, cdl, wrapper name).
    The wrapper instances the LVS copy and puts one wrap_<port> text on each
    of the copy's pin spots."""
    import klayout.db as db

    src, src_cell = read_layout(lvs_gds, cell)
    wrap = f"{cell}_lvswrap"
    out = db.Layout()
    out.dbu = src.dbu
    top = out.create_cell(wrap)
    inner = out.create_cell(cell)
    inner.copy_tree(src_cell)
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans()))
    for port in ports:
        layer, points = spots[port]
        li = out.layer(*template.LAYERS[layer + ".text"])
        for p in points:
            top.shapes(li).insert(db.Text(WRAP_PREFIX + port, db.Trans(p)))
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    wrap_gds = out_dir / f"{wrap}.gds"
    out.write(str(wrap_gds))

    nodes = " ".join(WRAP_PREFIX + p for p in ports)
    text = Path(cdl).read_text(errors="replace")
    text += (f"\n* wrapper: instances {cell} by position in the expected port order\n"
             f".SUBCKT {wrap} {nodes}\nXDUT {nodes} {cell}\n.ENDS\n")
    wrap_cdl = out_dir / f"{wrap}.cdl"
    wrap_cdl.write_text(text)
    return wrap_gds, wrap_cdl, wrap


def run_lvs(gds, cdl, cell, run_dir, ports, deck=None, timeout_s=TIMEOUT_S):
    """LVS of `cell` (lone and wrapped) on its pin-only LVS copy.  ports: the
    expected positional port order, required, from a source other than the
    schematic under test (the cell's description, axle.cells.load(cell).ports)."""
    if isinstance(ports, str) or not isinstance(ports, (list, tuple)) or not ports \
            or not all(isinstance(p, str) and p for p in ports):
        raise TypeError(f"run_lvs needs the expected port order as a list of names, got {ports!r}")
    verdict = Verdict(ok=True)
    run_dir = Path(run_dir).resolve()
    deck = Path(deck) if deck else kit_lvs_script()
    try:
        read_layout(gds, cell)
        header = subckt_ports(cdl, cell)
    except (ValueError, FileNotFoundError) as exc:
        verdict.fail(str(exc))
        return verdict
    if not deck.is_file():
        verdict.fail(f"LVS script missing: {deck}")
        return verdict
    ports = list(ports)
    if len({p.upper() for p in ports}) != len(ports) \
            or sorted(p.upper() for p in ports) != sorted(header):
        verdict.fail(f"expected ports {ports} are not the ports of .SUBCKT {cell}: {header}")
        return verdict

    lvs_gds = run_dir / "lvs_copy" / f"{cell}.gds"
    spots = write_lvs_copy(gds, cell, ports, lvs_gds, verdict)
    if spots is None:
        return verdict

    _run_deck(lvs_gds, cdl, cell, run_dir / "cell", deck, timeout_s, verdict, "cell")

    wrap_gds, wrap_cdl, wrap = make_wrapper(lvs_gds, cdl, cell, ports, spots,
                                            run_dir / "wrapper")
    _run_deck(wrap_gds, wrap_cdl, wrap, run_dir / "wrapper", deck, timeout_s, verdict, "wrapper")
    return verdict


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cdl", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--ports", default=None,
                    help="expected port order, comma separated (default: the pins of the "
                         "cell's description, cells/<cell>/cell.yaml; never the .SUBCKT line "
                         "of the schematic under test)")
    ap.add_argument("--deck", default=None, help="run_lvs.py to call (default: the kit's)")
    args = ap.parse_args(argv)
    if args.ports is None:
        from axle import cells
        try:
            ports = cells.load(args.cell).ports
        except cells.CellError as exc:
            ap.error(f"no --ports and no description to take them from: {exc}")
    else:
        ports = [p.strip() for p in args.ports.split(",")]
        if not all(ports):
            ap.error(f"--ports {args.ports!r}: empty port name")
    print("expected port order:", ",".join(ports))
    verdict = run_lvs(args.gds, args.cdl, args.cell, args.run_dir, ports, deck=args.deck)
    print(verdict.summary())
    return 0 if verdict.ok else 1


if __name__ == "__main__":
    sys.exit(main())
