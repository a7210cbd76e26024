"""DRC gate: the kit's run_drc.py (density off) on the cell, on an abutment
array, on damaged copies, and with a stand-in script that breaks one output.

Cell under test: AXLE_GDS (default build/gds/axle_lsup_1.gds), AXLE_CELL
(default axle_lsup_1).  A missing GDS fails these tests; it is never skipped.
"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from axle.signoff import drc  # noqa: E402

from common import CELL, GDS  # noqa: E402
DAMAGE = ROOT / "tests/faults/gds_damage.py"
STUB = ROOT / "tests/cases/drc_stub_deck.py"
FORBIDDEN = ("--disable_extra_rules", "--precheck_drc", "--no_angle", "--no_offgrid",
             "--no_feol", "--no_beol", "--no_recommended", "--table", "--drc_json",
             "--density_only", "--antenna_only")


def damage(kind, src, dst, *extra):
    subprocess.run([sys.executable, str(DAMAGE), kind, str(src), str(dst), "--cell", CELL, *extra],
                   check=True)
    return dst


def need_gds():
    """A missing cell GDS fails the test that needs it (never a skip)."""
    assert GDS.is_file(), f"cell GDS missing: {GDS} (build it first; a missing input fails)"
    return GDS


@pytest.fixture(scope="module")
def good_run(tmp_path_factory):
    if not GDS.is_file():
        return None, None
    run_dir = tmp_path_factory.mktemp("drc_good")
    return run_dir, drc.run_drc(GDS, CELL, run_dir)


def test_cell_passes(good_run):
    need_gds()
    _, verdict = good_run
    assert verdict.ok, verdict.summary()
    assert verdict.counts["_categories"] == drc.FULL_CATEGORY_COUNT


def test_abutment_array_passes(tmp_path):
    cell_gds = need_gds()
    out = tmp_path / "array.gds"
    top = drc.make_abutment_array(cell_gds, CELL, out)
    verdict = drc.run_drc(out, top, tmp_path / "run")
    assert verdict.ok, verdict.summary()


def test_abutment_array_has_both_orientations_and_kit_cells(tmp_path):
    cell_gds = need_gds()
    import klayout.db as db

    out = tmp_path / "array.gds"
    top = drc.make_abutment_array(cell_gds, CELL, out)
    layout = db.Layout()
    layout.read(str(out))
    insts = list(layout.cell(top).each_inst())
    ours = [i for i in insts if i.cell.name == CELL]
    kit = [i for i in insts if i.cell.name.startswith("sg13g2_")]
    assert len(ours) >= 6
    assert {i.trans.is_mirror() for i in ours} == {False, True}
    assert {i.cell.name for i in kit} == {"sg13g2_inv_1", "sg13g2_dfrbp_1"}
    assert {i.trans.is_mirror() for i in kit} == {False, True}


def test_metal1_space_below_rule_fails(tmp_path):
    cell_gds = need_gds()
    bad = damage("metal1_space", cell_gds, tmp_path / "m1.gds")
    verdict = drc.run_drc(bad, CELL, tmp_path / "run")
    assert not verdict.ok
    assert verdict.counts.get("M1.b", 0) >= 1, verdict.summary()


def test_metal1_space_at_rule_passes(tmp_path):
    cell_gds = need_gds()
    edge = damage("metal1_space", cell_gds, tmp_path / "m1.gds", "--at-rule")
    verdict = drc.run_drc(edge, CELL, tmp_path / "run")
    assert verdict.ok, verdict.summary()


@pytest.mark.parametrize("kind", ["truncate", "empty"])
def test_garbled_gds_fails(tmp_path, kind):
    cell_gds = need_gds()
    bad = damage(kind, cell_gds, tmp_path / "bad.gds")
    verdict = drc.run_drc(bad, CELL, tmp_path / "run")
    assert not verdict.ok


def test_missing_gds_fails(tmp_path):
    verdict = drc.run_drc(tmp_path / "absent.gds", CELL, tmp_path / "run")
    assert not verdict.ok


def test_wrong_cell_name_fails(tmp_path):
    cell_gds = need_gds()
    verdict = drc.run_drc(cell_gds, "nokit_cell", tmp_path / "run")
    assert not verdict.ok


def stub_run(good_run, tmp_path, monkeypatch, mode):
    need_gds()
    source, _ = good_run
    monkeypatch.setenv("AXLE_STUB_SOURCE", str(source))
    monkeypatch.setenv("AXLE_STUB_MODE", mode)
    return drc.run_drc(GDS, CELL, tmp_path / "run", deck=STUB)


def test_stub_copy_passes_and_command_has_no_rule_skipping(good_run, tmp_path, monkeypatch):
    verdict = stub_run(good_run, tmp_path, monkeypatch, "copy")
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
def test_stub_breaks_one_term_fails(good_run, tmp_path, monkeypatch, mode, term):
    verdict = stub_run(good_run, tmp_path, monkeypatch, mode)
    assert not verdict.ok
    assert any(term in r for r in verdict.reasons), verdict.summary()


def test_missing_deck_fails(tmp_path):
    cell_gds = need_gds()
    verdict = drc.run_drc(cell_gds, CELL, tmp_path / "run", deck=tmp_path / "absent.py")
    assert not verdict.ok


def test_time_out_fails(good_run, tmp_path, monkeypatch):
    need_gds()
    source, _ = good_run
    monkeypatch.setenv("AXLE_STUB_SOURCE", str(source))
    monkeypatch.setenv("AXLE_STUB_MODE", "copy")
    verdict = drc.run_drc(GDS, CELL, tmp_path / "run", deck=STUB, timeout_s=0.01)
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
