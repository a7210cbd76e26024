"""DRC gate: the kit's run_drc.py (density off) on each cell, on an abutment
array of each cell (beside its own mirror image, the library's other drawn
cells and kit cells, in both row orientations), on damaged copies, and with a
stand-in script that breaks one output.

Cells under test: the `cell` fixture (every cell, or --cell); each cell's GDS
is build/gds/<cell>.gds.  A missing GDS fails these tests; it is never skipped.
"""

import subprocess
import sys

import pytest

from axle import cells
from axle.signoff import drc
from common import CASES, FAULTS, gds, has_view, need

# the kit's DRC on each cell's GDS: the cells with the layout view (tests/test_cells.py
# checks that no such cell is left out)
FOR_CELLS = has_view("layout")

DAMAGE = FAULTS / "gds_damage.py"
STUB = CASES / "drc_stub_deck.py"
FORBIDDEN = ("--disable_extra_rules", "--precheck_drc", "--no_angle", "--no_offgrid",
             "--no_feol", "--no_beol", "--no_recommended", "--table", "--drc_json",
             "--density_only", "--antenna_only")


def damage(cell, kind, src, dst, *extra):
    subprocess.run([sys.executable, str(DAMAGE), kind, str(src), str(dst), "--cell", cell.name,
                    *extra], check=True)
    return dst


@pytest.fixture(scope="module")
def good_run(cell, tmp_path_factory):
    if not gds(cell).is_file():
        return None, None
    run_dir = tmp_path_factory.mktemp("drc_good")
    return run_dir, drc.run_drc(gds(cell), cell.name, run_dir)


def test_cell_passes(cell, good_run):
    need(gds(cell), "cell GDS")
    _, verdict = good_run
    assert verdict.ok, verdict.summary()
    assert verdict.counts["_categories"] == drc.FULL_CATEGORY_COUNT


def neighbours(cell):
    """The library's other drawn cells, each abutted to this one in the array."""
    return [(need(gds(c), f"{c.name} GDS"), c.name) for c in cells.with_view("layout") if c.name != cell.name]


def test_abutment_array_passes(cell, tmp_path):
    cell_gds = need(gds(cell), "cell GDS")
    out = tmp_path / "array.gds"
    top = drc.make_abutment_array(cell_gds, cell.name, out, neighbours=neighbours(cell))
    verdict = drc.run_drc(out, top, tmp_path / "run")
    assert verdict.ok, verdict.summary()


def test_abutment_array_has_both_orientations_and_kit_cells(cell, tmp_path):
    cell_gds = need(gds(cell), "cell GDS")
    import klayout.db as db

    out = tmp_path / "array.gds"
    top = drc.make_abutment_array(cell_gds, cell.name, out, neighbours=neighbours(cell))
    layout = db.Layout()
    layout.read(str(out))
    insts = list(layout.cell(top).each_inst())
    ours = [i for i in insts if i.cell.name == cell.name]
    kit = [i for i in insts if i.cell.name.startswith("sg13g2_")]
    assert len(ours) >= 6
    assert {i.trans.is_mirror() for i in ours} == {False, True}
    assert {i.cell.name for i in kit} == {"sg13g2_inv_1", "sg13g2_dfrbp_1"}
    others = {n for _g, n in neighbours(cell)}
    assert others and {i.cell.name for i in insts} >= others
    assert {i.trans.is_mirror() for i in kit} == {False, True}


def test_metal1_space_below_rule_fails(cell, tmp_path):
    cell_gds = need(gds(cell), "cell GDS")
    bad = damage(cell, "metal1_space", cell_gds, tmp_path / "m1.gds")
    verdict = drc.run_drc(bad, cell.name, tmp_path / "run")
    assert not verdict.ok
    assert verdict.counts.get("M1.b", 0) >= 1, verdict.summary()


def test_metal1_space_at_rule_passes(cell, tmp_path):
    cell_gds = need(gds(cell), "cell GDS")
    edge = damage(cell, "metal1_space", cell_gds, tmp_path / "m1.gds", "--at-rule")
    verdict = drc.run_drc(edge, cell.name, tmp_path / "run")
    assert verdict.ok, verdict.summary()


@pytest.mark.parametrize("kind", ["truncate", "empty"])
def test_garbled_gds_fails(cell, tmp_path, kind):
    cell_gds = need(gds(cell), "cell GDS")
    bad = damage(cell, kind, cell_gds, tmp_path / "bad.gds")
    verdict = drc.run_drc(bad, cell.name, tmp_path / "run")
    assert not verdict.ok


def test_missing_gds_fails(tmp_path):
    verdict = drc.run_drc(tmp_path / "absent.gds", "nokit_cell", tmp_path / "run")
    assert not verdict.ok


def test_wrong_cell_name_fails(cell, tmp_path):
    cell_gds = need(gds(cell), "cell GDS")
    verdict = drc.run_drc(cell_gds, "nokit_cell", tmp_path / "run")
    assert not verdict.ok


def stub_run(cell, good_run, tmp_path, monkeypatch, mode):
    need(gds(cell), "cell GDS")
    source, _ = good_run
    monkeypatch.setenv("AXLE_STUB_SOURCE", str(source))
    monkeypatch.setenv("AXLE_STUB_MODE", mode)
    return drc.run_drc(gds(cell), cell.name, tmp_path / "run", deck=STUB)


def test_stub_copy_passes_and_command_has_no_rule_skipping(cell, good_run, tmp_path, monkeypatch):
    verdict = stub_run(cell, good_run, tmp_path, monkeypatch, "copy")
    assert verdict.ok, verdict.summary()
    argv = (tmp_path / "run/stub_argv.txt").read_text().split()
    assert "--no_density" in argv and "--mp=1" in argv and "--density_thr=2" in argv
    assert not [a for a in argv if a.split("=")[0] in FORBIDDEN]


@pytest.mark.parametrize("mode,term", [
    ("crash", "exited"),
    ("exit_nonzero", "exited with 3"),
    ("no_lyrdb", "no .lyrdb"),
    ("short", f"{drc.FULL_CATEGORY_COUNT - 1} rule categories"),
    ("log_error", "shows an error"),
])
def test_stub_breaks_one_term_fails(cell, good_run, tmp_path, monkeypatch, mode, term):
    verdict = stub_run(cell, good_run, tmp_path, monkeypatch, mode)
    assert not verdict.ok
    assert any(term in r for r in verdict.reasons), verdict.summary()


def test_missing_deck_fails(cell, tmp_path):
    cell_gds = need(gds(cell), "cell GDS")
    verdict = drc.run_drc(cell_gds, cell.name, tmp_path / "run", deck=tmp_path / "absent.py")
    assert not verdict.ok


def test_time_out_fails(cell, good_run, tmp_path, monkeypatch):
    need(gds(cell), "cell GDS")
    source, _ = good_run
    monkeypatch.setenv("AXLE_STUB_SOURCE", str(source))
    monkeypatch.setenv("AXLE_STUB_MODE", "copy")
    verdict = drc.run_drc(gds(cell), cell.name, tmp_path / "run", deck=STUB, timeout_s=0.01)
    assert not verdict.ok
    assert any("timed out" in r for r in verdict.reasons), verdict.summary()


def test_lyrdb_item_counts_per_rule(tmp_path):
    """Items of two rules, unequal counts, both orders: each rule keeps its own count."""
    import klayout.db as db
    import klayout.rdb as rdb
    from axle.signoff import Verdict

    for first, second in ((3, 1), (1, 3)):
        report = rdb.ReportDatabase("t")
        cell = report.create_cell("c")
        for name, n in (("M1.b", first), ("Cnt.a", second)):
            cat = report.create_category(name)
            for _ in range(n):
                report.create_item(cell.rdb_id(), cat.rdb_id()).add_value(db.DBox(0, 0, 1, 1))
        path = tmp_path / f"r{first}.lyrdb"
        report.save(str(path))
        verdict = Verdict(ok=True)
        assert drc.read_lyrdb(path, verdict) == 2
        rules = {k: v for k, v in verdict.counts.items() if not k.startswith("_")}
        assert rules == {"M1.b": first, "Cnt.a": second}
