"""DRC gate: the kit's run_drc.py on one cell, verdict from its result database.

    python -m axle.signoff.drc --gds G --cell C --run-dir D [--threads N]
    python -m axle.signoff.drc --array --gds G --cell C --run-dir D

Only --no_density is given to the kit's script (the specification's DRC
setup); every other rule group runs.  --mp=1 because a crashed part of a
split run is logged but still reported "Passed" by the script.  The verdict is
read from the .lyrdb, not from the script's summary: a full run of this kit
version has FULL_CATEGORY_COUNT rule categories, so fewer means part of the
deck did not run.
"""

import argparse
import re
import sys
from pathlib import Path

from axle import template
from axle.kit import kit_root
from axle.signoff import Verdict, kit_stdcell_gds, read_layout, run_tool

# Rule categories in a full run (main deck + maximal deck, density off) of
# the installed kit version, counted from its .lyrdb.
FULL_CATEGORY_COUNT = 862
TIMEOUT_S = 900

# Log lines that mean the deck hit an error.  The per-rule lines
# "Rule X: 0 error(s)" are counts, not errors, and are not matched.
_LOG_ERROR = re.compile(r"\bERROR\b|Traceback|Exception|\| ERROR|^ERROR:", re.M)


def kit_drc_script():
    return kit_root() / "libs.tech/klayout/tech/drc/run_drc.py"


def _rule_path(db, cat):
    names = []
    while cat is not None:
        names.append(cat.name())
        cat = cat.parent()
    return ".".join(reversed(names))


def read_lyrdb(path, verdict):
    """Adds per-rule item counts to verdict; returns the category count."""
    import klayout.rdb as rdb

    db = rdb.ReportDatabase("")
    try:
        db.load(str(path))
    except RuntimeError as exc:
        verdict.fail(f"result database unreadable: {path}: {exc}")
        return 0

    def count(cats):
        n = 0
        for c in cats:
            n += 1 + count(c.each_sub_category())
        return n

    n_categories = count(db.each_category())
    verdict.counts["_top_cell"] = db.top_cell_name
    for item in db.each_item():
        cat = db.category_by_id(item.category_id())
        name = _rule_path(db, cat) if cat is not None else f"category#{item.category_id()}"
        verdict.counts[name] = verdict.counts.get(name, 0) + 1
    return n_categories


def run_drc(gds, cell, run_dir, threads=2, deck=None, timeout_s=TIMEOUT_S):
    """DRC of `cell` in `gds`; outputs in run_dir.  deck: the run_drc.py to
    call (default: the kit's)."""
    verdict = Verdict(ok=True)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    # results of an earlier run in the same folder must not be read as this one's
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()

    try:
        read_layout(gds, cell)
    except (ValueError, FileNotFoundError) as exc:
        verdict.fail(str(exc))
        return verdict

    deck = Path(deck) if deck else kit_drc_script()
    if not deck.is_file():
        verdict.fail(f"DRC script missing: {deck}")
        return verdict
    cmd = [sys.executable, str(deck), f"--path={Path(gds).resolve()}", f"--topcell={cell}",
           f"--run_dir={run_dir}", "--no_density", "--mp=1", f"--density_thr={int(threads)}"]
    rc, out = run_tool(cmd, run_dir / "run_drc.stdout", timeout_s)
    if rc is None:
        verdict.fail(f"DRC timed out after {timeout_s} s")
    elif rc != 0:
        verdict.fail(f"DRC script exited with {rc}")

    # the deck's own logs and the script's stdout
    for log in [run_dir / "run_drc.stdout"] + sorted(run_dir.glob("*.log")):
        text = log.read_text(errors="replace")
        hits = [ln.strip() for ln in text.splitlines() if _LOG_ERROR.search(ln)]
        if hits:
            verdict.fail(f"{log.name} shows an error: {hits[0][:200]}")

    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        verdict.fail("no .lyrdb result database written")
        return verdict
    if len(reports) > 1:
        verdict.fail(f"{len(reports)} result databases, expected one merged: "
                     + ", ".join(r.name for r in reports))
    judge_lyrdb(reports[0], cell, verdict)
    return verdict


def judge_lyrdb(report, cell, verdict):
    """The verdict on one result database: it is for `cell`, holds every rule
    category of a full run, and no item."""
    report = Path(report)
    n_categories = read_lyrdb(report, verdict)
    verdict.counts["_categories"] = n_categories
    if verdict.counts.get("_top_cell") != cell:
        verdict.fail(f"{report.name} is for cell {verdict.counts.get('_top_cell')!r}, not {cell}")
    if n_categories != FULL_CATEGORY_COUNT:
        verdict.fail(f"{n_categories} rule categories in {report.name}, a full run has "
                     f"{FULL_CATEGORY_COUNT}")
    violations = {k: v for k, v in verdict.counts.items() if not k.startswith("_")}
    if violations:
        verdict.fail("violations: " + ", ".join(f"{k} x{v}" for k, v in sorted(violations.items())))


# --- abutment array -------------------------------------------------------

def _width_dbu(cell, layout):
    """Cell width from its prBoundary (189/4), else its bounding box."""
    import klayout.db as db

    li = layout.find_layer(*template.LAYERS["prBoundary"])
    box = db.Box()
    if li is not None:
        box = cell.bbox_per_layer(li)
    if box.empty():
        box = cell.bbox()
    return box.left, box.width()


def make_abutment_array(cell_gds, cell, out_gds, kit_cells=("sg13g2_inv_1", "sg13g2_dfrbp_1"),
                        columns=("R0", "R0", "MY", "R0"), top_name=None, neighbours=()):
    """Write an array of `cell` beside kit cells to out_gds; returns the top cell name.

    neighbours: (gds, name) of other double-height cells of the library, each
    placed once after the cell's columns in every pair (so it abuts the cell on
    its left and the next neighbour or the kit cells on its right).

    Two double-height row pairs: the lower placed R0, the upper MX (VSS on the
    outer rails, VDD in the middle, as OpenROAD places a SYMMETRY X Y cell on a
    row pair).  `columns` gives each column's orientation within a pair (MY
    columns abut the cell to its own mirror image, left edge to left edge and
    right to right).  The kit cells are read from the kit's GDS at run time and
    placed on both sides, on both kit rows of each pair (lower kit row R0,
    upper kit row MX).
    """
    import klayout.db as db

    if len(columns) < 3:
        raise ValueError("an abutment array needs at least three columns of the cell")
    src, src_cell = read_layout(cell_gds, cell)
    kit, _ = read_layout(kit_stdcell_gds(), kit_cells[0])

    out = db.Layout()
    out.dbu = src.dbu
    top = out.create_cell(top_name or f"{cell}_abut_array")
    ours = out.create_cell(cell)
    ours.copy_tree(src_cell)
    doubles = [ours]
    for nb_gds, nb_name in neighbours:
        nb_src, nb_cell = read_layout(nb_gds, nb_name)
        nb = out.create_cell(nb_name)
        nb.copy_tree(nb_cell)
        doubles.append(nb)
    kit_in_out = {}
    for name in kit_cells:
        kc = kit.cell(name)
        if kc is None:
            raise ValueError(f"kit cell {name} not in the kit GDS")
        new = out.create_cell(name)
        new.copy_tree(kc)
        kit_in_out[name] = new

    h = template.dbu(template.CELL_HEIGHT)
    kh = template.dbu(template.KIT_ROW_HEIGHT)
    x0, w = _width_dbu(ours, out)
    li = out.find_layer(*template.LAYERS["prBoundary"])
    boundary = ours.bbox_per_layer(li) if li is not None else ours.bbox()
    if boundary.height() != h or boundary.bottom != 0:
        raise ValueError(f"{cell} boundary {boundary.to_dtype(out.dbu)} is not a double-height "
                         f"row pair 0..{template.CELL_HEIGHT} um")

    def place(c, x_left, y_base, mirror_x, mirror_y=False):
        """Place c so that its boundary spans x_left.. and its rows start at y_base."""
        cx0, cw = _width_dbu(c, out)
        rows = h if c in doubles else kh
        # MX maps y -> -y: shift up by the cell height to land on y_base
        ty = y_base + (rows if mirror_x else 0)
        if mirror_y:   # MY maps x -> -x
            tx = x_left + cx0 + cw
        else:
            tx = x_left - cx0
        # MX = mirror at the x axis; MY = that mirror then 180 degrees; both = R180
        rot = 2 if mirror_y else 0
        mirror = mirror_x != mirror_y
        t = db.Trans(rot, mirror, tx, ty)
        top.insert(db.CellInstArray(c.cell_index(), t))
        return cw

    for pair in range(2):
        y = pair * h
        mx = pair == 1
        x = 0
        for orient in columns:
            place(ours, x, y, mx, orient == "MY")
            x += w
        for nb in doubles[1:]:
            x += place(nb, x, y, mx)
        right = x
        for kit_row in range(2):
            ky = y + kit_row * kh
            kmx = kit_row == 1
            # left of the cell columns, ending at x=0
            xl = 0
            for name in reversed(kit_cells):
                _, kw = _width_dbu(kit_in_out[name], out)
                xl -= kw
                place(kit_in_out[name], xl, ky, kmx)
            xr = right
            for name in kit_cells:
                xr += place(kit_in_out[name], xr, ky, kmx)
    Path(out_gds).parent.mkdir(parents=True, exist_ok=True)
    out.write(str(out_gds))
    return top.name


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--threads", type=int, default=2)
    ap.add_argument("--deck", default=None, help="run_drc.py to call (default: the kit's)")
    ap.add_argument("--array", action="store_true",
                    help="DRC an abutment array of the cell with kit cells instead of the cell")
    args = ap.parse_args(argv)
    gds, cell = args.gds, args.cell
    if args.array:
        out = Path(args.run_dir) / f"{cell}_abut_array.gds"
        try:
            cell = make_abutment_array(gds, cell, out)
        except (ValueError, FileNotFoundError) as exc:
            print(f"FAIL\n  reason: {exc}")
            return 1
        gds = out
    verdict = run_drc(gds, cell, args.run_dir, threads=args.threads, deck=args.deck)
    print(verdict.summary())
    return 0 if verdict.ok else 1


if __name__ == "__main__":
    sys.exit(main())
