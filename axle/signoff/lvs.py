"""LVS gate: the kit's KLayout LVS deck, verdict from the .lvsdb and the deck log.

    python -m axle.signoff.lvs --gds G --cdl S --cell C --run-dir D [--ports X,A,...]

The kit's run_lvs.py exits 0 on a mismatch and its summary says PASS even
when no subcircuit matched, so neither is read.  The gate passes only when
every cross-reference pair (circuits, nets, devices, pins, subcircuits) is
Match, no pin is one-sided, the .lvsdb holds no error entry, and the deck log
says the netlists match.

A lone cell is compared pin by pin by name, so a swap of two ports in the
.SUBCKT line is invisible there.  The gate therefore also runs a wrapper:
a layout cell that instances the cell and labels each of its pins with a
wrapper net name, against a schematic that instances the subcircuit by
position in the expected port order (`ports`).  Verdict = lone AND wrapper.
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
# pin text layers the kit deck reads as net names
LABEL_LAYERS = ("Metal1.text", "Metal2.text")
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


def make_wrapper(gds, cdl, cell, ports, out_dir):
    """Write the wrapper layout and schematic; returns (gds, cdl, wrapper name)."""
    import klayout.db as db

    src, src_cell = read_layout(gds, cell)
    wrap = f"{cell}_lvswrap"
    out = db.Layout()
    out.dbu = src.dbu
    top = out.create_cell(wrap)
    inner = out.create_cell(cell)
    inner.copy_tree(src_cell)
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans()))

    # one wrapper label on each pin label of the cell, same layer and spot
    labelled = set()
    for layer_name in LABEL_LAYERS:
        ln, dt = template.LAYERS[layer_name]
        li_src = src.find_layer(ln, dt)
        if li_src is None:
            continue
        li_out = out.layer(ln, dt)
        for shape in src_cell.shapes(li_src).each(db.Shapes.STexts):
            pin = shape.text_string
            if pin.upper() in ports:
                top.shapes(li_out).insert(db.Text(WRAP_PREFIX + pin, shape.text_trans))
                labelled.add(pin.upper())
    missing = [p for p in ports if p not in labelled]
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
    return wrap_gds, wrap_cdl, wrap, missing


def run_lvs(gds, cdl, cell, run_dir, ports=None, deck=None, timeout_s=TIMEOUT_S):
    """LVS of `cell` (lone and wrapped).  ports: the expected positional port
    order from a source other than the schematic under test (e.g. the
    pristine hand schematic, the Verilog or Liberty pin order).  With None the
    wrapper takes the order of the .SUBCKT line itself and so cannot see a
    port swap in it; counts["_ports_from"] records which was used."""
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
    verdict.counts["_ports_from"] = "caller" if ports else "subckt line under test"
    ports = [p.upper() for p in (ports or header)]
    if sorted(ports) != sorted(header):
        verdict.fail(f"expected ports {ports} are not the ports of .SUBCKT {cell}: {header}")
        return verdict

    _run_deck(gds, cdl, cell, run_dir / "cell", deck, timeout_s, verdict, "cell")

    wrap_gds, wrap_cdl, wrap, missing = make_wrapper(gds, cdl, cell, ports, run_dir / "wrapper")
    if missing:
        verdict.fail(f"wrapper: no pin label in {cell} for {missing}")
    _run_deck(wrap_gds, wrap_cdl, wrap, run_dir / "wrapper", deck, timeout_s, verdict, "wrapper")
    return verdict


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cdl", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--ports", default=None,
                    help="expected port order, comma separated, from a source other than the "
                         "schematic under test (default: its own .SUBCKT line, which "
                         "cannot reveal a port swap)")
    ap.add_argument("--deck", default=None, help="run_lvs.py to call (default: the kit's)")
    args = ap.parse_args(argv)
    ports = args.ports.split(",") if args.ports else None
    verdict = run_lvs(args.gds, args.cdl, args.cell, args.run_dir, ports=ports, deck=args.deck)
    print(verdict.summary())
    return 0 if verdict.ok else 1


if __name__ == "__main__":
    sys.exit(main())
