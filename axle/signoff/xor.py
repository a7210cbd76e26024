"""XOR gate: our cell must not equal any cell of the kit's standard-cell GDS.

    python -m axle.signoff.xor --gds G --cell C [--kit-gds K] [--kit-lef L]

A kit cell is "equal" when the XOR of Activ, GatPoly and Metal1 is empty on
all three layers.  Each kit cell is compared with our cell as drawn (both at
their own origin) and, for each of R0, MX, MY and R180 of our cell, with the
bounding boxes' lower-left corners aligned.  The gate fails if any kit cell
is equal, if the kit GDS cannot be read, or if it holds fewer cells than the
kit LEF has MACROs (or lacks one of them).
"""

import argparse
import re
import sys
from pathlib import Path

from axle import template
from axle.signoff import Verdict, kit_stdcell_gds, kit_stdcell_lef, read_layout

XOR_LAYERS = ("Activ", "GatPoly", "Metal1")
ORIENTATIONS = {"R0": (0, False), "MX": (0, True), "MY": (2, True), "R180": (2, False)}


def lef_macros(lef):
    """MACRO names of a LEF: a `MACRO name` line closed by `END name`
    (PROPERTYDEFINITIONS also has MACRO lines; those are skipped)."""
    text = Path(lef).read_text(errors="replace")
    text = re.sub(r"^\s*PROPERTYDEFINITIONS\b.*?^\s*END\s+PROPERTYDEFINITIONS\b", "",
                  text, flags=re.M | re.S)
    names = re.findall(r"^\s*MACRO\s+(\S+)", text, re.M)
    return [n for n in names if re.search(rf"^\s*END\s+{re.escape(n)}\s*$", text, re.M)]


def _regions(layout, cell):
    import klayout.db as db

    regions = {}
    for name in XOR_LAYERS:
        li = layout.find_layer(*template.LAYERS[name])
        if li is None:
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(cell.begin_shapes_rec(li)).merged()
    return regions


def _bbox(regions):
    import klayout.db as db

    box = db.Box()
    for r in regions.values():
        box += r.bbox()
    return box


def equal_placements(ours, kit):
    """Placements (names) under which ours and kit have an empty XOR on every layer."""
    import klayout.db as db

    hits = []
    candidates = [("origin", db.ICplxTrans())]
    kit_box = _bbox(kit)
    for orient, (rot, mirror) in ORIENTATIONS.items():
        t = db.Trans(rot, mirror, 0, 0)
        moved_box = _bbox(ours).transformed(t)
        shift = db.Trans(kit_box.left - moved_box.left, kit_box.bottom - moved_box.bottom)
        candidates.append((f"{orient}+bbox", db.ICplxTrans(shift * t)))
    for label, t in candidates:
        if all((ours[n].transformed(t) ^ kit[n]).is_empty() for n in XOR_LAYERS):
            hits.append(label)
    return hits


def run_xor(gds, cell, kit_gds=None, kit_lef=None):
    verdict = Verdict(ok=True)
    kit_gds = Path(kit_gds) if kit_gds else kit_stdcell_gds()
    kit_lef = Path(kit_lef) if kit_lef else kit_stdcell_lef()
    try:
        layout, top = read_layout(gds, cell)
    except (ValueError, FileNotFoundError) as exc:
        verdict.fail(str(exc))
        return verdict
    ours = _regions(layout, top)
    for name, region in ours.items():
        verdict.counts[f"_ours.{name}.shapes"] = region.count()
        if region.is_empty():
            verdict.fail(f"{cell} has no {name} shapes; the XOR would compare nothing")

    try:
        macros = lef_macros(kit_lef)
    except OSError as exc:
        verdict.fail(f"kit LEF unreadable: {exc}")
        return verdict
    if not macros:
        verdict.fail(f"no MACRO in kit LEF {kit_lef}")
    import klayout.db as db

    kit = db.Layout()
    try:
        if not kit_gds.is_file() or kit_gds.stat().st_size == 0:
            raise RuntimeError("missing or empty")
        kit.read(str(kit_gds))
    except RuntimeError as exc:
        verdict.fail(f"kit GDS unreadable: {kit_gds}: {exc}")
        return verdict
    names = [c.name for c in kit.each_cell()]
    verdict.counts["_kit_cells"] = len(names)
    verdict.counts["_kit_macros"] = len(macros)
    if len(names) < len(macros):
        verdict.fail(f"kit GDS holds {len(names)} cells, its LEF {len(macros)} MACROs")
    absent = sorted(set(macros) - set(names))
    if absent:
        verdict.fail(f"kit GDS lacks LEF MACROs: {absent[:10]}")

    compared = 0
    for kc in kit.each_cell():
        hits = equal_placements(ours, _regions(kit, kc))
        compared += 1
        if hits:
            verdict.counts[kc.name] = len(hits)
            verdict.fail(f"{cell} equals kit cell {kc.name} ({', '.join(hits)})")
    verdict.counts["_kit_cells_compared"] = compared
    return verdict


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--kit-gds", default=None)
    ap.add_argument("--kit-lef", default=None)
    args = ap.parse_args(argv)
    verdict = run_xor(args.gds, args.cell, args.kit_gds, args.kit_lef)
    print(verdict.summary())
    return 0 if verdict.ok else 1


if __name__ == "__main__":
    sys.exit(main())
