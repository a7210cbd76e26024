"""LEF view: the committed lib/axle.lef against the layout, and planted faults.

Check (i) the committed LEF equals the regenerated one (header comments
stripped), (ii) each LEF pin rect lies on the layout net of its name,
(iii) SITE, SIZE and CLASS equal the template's.  The committed LEF holds
every cell of the list, each checked against its own built GDS; the fault
cases run on a stand-in layout (tests/cases/lef_stand_in_cell.py) and on
damaged copies made by tests/faults/lef_damage.py, one cell's macro damaged
while the others stay whole.
"""
import common
import shutil
from pathlib import Path

import pytest

from axle import template as T
from axle.views import lef

from axle import cells as library
from common import LIB, gds, has_view, need

# each cell's macro of the library LEF: the cells with the lef view (tests/test_cells.py
# checks that no such cell is left out)
FOR_CELLS = has_view("lef")

REPO = Path(__file__).resolve().parents[1]
COMMITTED = LIB / "axle.lef"
# the stand-in layout's one cell
CELLS = ["axle_lsup_1"]


def library_sources():
    """(GDS of each cell, cell names) of the whole list, every GDS present."""
    names = library.names()
    return [need(gds(n), "cell GDS") for n in names], names


def _load(path, name):
    return common.load(path)


stand_in = _load(REPO / "tests" / "cases" / "lef_stand_in_cell.py", "lef_stand_in_cell")
damage = _load(REPO / "tests" / "faults" / "lef_damage.py", "lef_damage")


def _items(fails, tag):
    return [f for f in fails if f.startswith(tag) or f.startswith("(ii)/(iii)")]


# --- the product: committed LEF against the built layout --------------------
def test_committed_lef_matches_layout():
    assert shutil.which("openroad"), "openroad (odb LEF reader) missing"
    assert COMMITTED.is_file(), f"{COMMITTED} missing"
    fails = lef.check(COMMITTED, *library_sources())
    assert fails == []


def test_committed_lef_lacking_a_cell_fails(cell, tmp_path):
    """The library LEF with one cell's macro cut out fails (i) and (ii)/(iii)."""
    need(COMMITTED, "committed LEF")
    gds_list, names = library_sources()
    text = COMMITTED.read_text()
    start = text.index(f"MACRO {cell.name}\n")
    end = text.index(f"END {cell.name}\n") + len(f"END {cell.name}\n")
    p = _write(tmp_path, text[:start] + text[end:])
    fails = lef.check(p, gds_list, names)
    assert any(f.startswith("(i)") for f in fails), fails
    assert f"(ii)/(iii) no MACRO {cell.name}" in fails, fails


# --- the writer and the check on the stand-in layout ------------------------
@pytest.fixture
def good(tmp_path):
    gds = stand_in.write(tmp_path / "cell.gds")
    out = tmp_path / "good.lef"
    out.write_text(lef.build_lef(gds, CELLS))
    return gds, out


def _write(tmp_path, text, name="bad.lef"):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_stand_in_passes(good):
    gds, out = good
    assert lef.check(out, gds, CELLS) == []


def test_header_comment_ignored(good, tmp_path):
    gds, out = good
    p = _write(tmp_path, "# another header line\n" + out.read_text())
    assert lef.check(p, gds, CELLS) == []


def test_written_fields(good):
    gds, out = good
    text = out.read_text()
    assert f"SITE {T.SITE_NAME} ;" in text
    assert f"SIZE {stand_in.SITES * T.SITE_WIDTH:g} BY {T.CELL_HEIGHT:g} ;" in text
    assert f"SIZE        {T.SITE_WIDTH:g} BY {T.CELL_HEIGHT:g} ;" in text
    assert f"ANTENNAGATEAREA {stand_in.GATE_AREA_UM2:.4f}".rstrip("0") in text
    assert f"ANTENNADIFFAREA {stand_in.DIFF_AREA_UM2:g}" in text
    vddl = text[text.index("PIN VDDL"):text.index("END VDDL")]
    assert "LAYER Metal2" in vddl and "USE POWER" in vddl and "ABUTMENT" not in vddl
    vss = text[text.index("PIN VSS"):text.index("END VSS")]
    assert "USE GROUND" in vss and "SHAPE ABUTMENT" in vss and vss.count(" RECT ") == 2
    obs = text[text.index("  OBS"):]
    assert "LAYER Metal1" in obs and "LAYER Metal2" in obs


def test_parsed_by_odb(good):
    gds, out = good
    parsed = lef.read_lef_odb(out)
    m = parsed["masters"]["axle_lsup_1"]
    assert m["site"] == T.SITE_NAME and m["type"] == "CORE"
    assert {p: v["use"] for p, v in m["pins"].items()} == {
        "A": "SIGNAL", "X": "SIGNAL", "VDD": "POWER", "VDDL": "POWER", "VSS": "GROUND"}


# --- (ii) pin off its shape ---------------------------------------------------
@pytest.mark.parametrize("dx", [1.0, 0.001, -0.001])
def test_pin_moved_off_shape_fails(good, tmp_path, dx):
    gds, out = good
    p = _write(tmp_path, damage.move_pin(out.read_text(), "X", dx))
    fails = lef.check(p, gds, CELLS)
    assert _items(fails, "(ii)"), fails
    assert all("/X:" in f for f in fails if f.startswith("(ii)"))  # A, rails still pass


def test_pin_moved_vertically_fails(good, tmp_path):
    gds, out = good
    p = _write(tmp_path, damage.move_pin(out.read_text(), "A", 0.0, 0.001))
    assert _items(lef.check(p, gds, CELLS), "(ii)")


def test_vddl_moved_off_track_fails(good, tmp_path):
    gds, out = good
    p = _write(tmp_path, damage.move_pin(out.read_text(), "VDDL", 0.0, 0.2))
    fails = lef.check(p, gds, CELLS)
    assert any("/VDDL:" in f for f in fails), fails


def test_pin_shrunk_inside_shape_passes_ii(good, tmp_path):
    # just inside the limit: the rect still lies on its shape, only (i) objects
    gds, out = good
    p = _write(tmp_path, damage.shrink_pin(out.read_text(), "X", 0.001))
    fails = lef.check(p, gds, CELLS)
    assert [f[:3] for f in fails] == ["(i)"], fails


# --- (iii) SIZE / SITE --------------------------------------------------------
@pytest.mark.parametrize("sites", [1, -1])
def test_size_off_by_one_site_fails(good, tmp_path, sites):
    gds, out = good
    p = _write(tmp_path, damage.resize(out.read_text(), sites, T.SITE_WIDTH))
    assert any(f.startswith("(iii)") and "SIZE" in f for f in lef.check(p, gds, CELLS))


@pytest.mark.parametrize("delta", [0.01, -0.01])
def test_site_height_fails(good, tmp_path, delta):
    gds, out = good
    p = _write(tmp_path, damage.site_height(out.read_text(), delta))
    assert any(f.startswith("(iii)") for f in lef.check(p, gds, CELLS))


def test_class_changed_fails(good, tmp_path):
    gds, out = good
    p = _write(tmp_path, out.read_text().replace("  CLASS CORE ;", "  CLASS BLOCK ;", 1))
    assert any(f.startswith("(iii)") and "CLASS" in f for f in lef.check(p, gds, CELLS))


def test_width_off_grid_refused(tmp_path):
    gds = stand_in.write(tmp_path / "odd.gds", width_extra_um=0.005)
    with pytest.raises(ValueError, match="site grid"):
        lef.build_lef(gds, CELLS)


# --- (i) and unreadable input -------------------------------------------------
def test_missing_lef_fails(good, tmp_path):
    gds, _ = good
    assert lef.check(tmp_path / "absent.lef", gds, CELLS)


@pytest.mark.parametrize("kind", ["garble", "truncate"])
def test_garbled_lef_fails(good, tmp_path, kind):
    gds, out = good
    p = _write(tmp_path, getattr(damage, kind)(out.read_text()))
    fails = lef.check(p, gds, CELLS)
    assert any(f.startswith("(i)") for f in fails)
    assert any(f.startswith("(ii)/(iii)") or f.startswith("(ii)") for f in fails), fails


def test_one_number_changed_fails_i(good, tmp_path):
    gds, out = good
    t = out.read_text()
    p = _write(tmp_path, t.replace("ANTENNADIFFAREA 0.64", "ANTENNADIFFAREA 0.65"))
    assert [f[:3] for f in lef.check(p, gds, CELLS)] == ["(i)"]


def test_missing_gds_fails(good, tmp_path):
    _, out = good
    with pytest.raises(Exception):
        lef.check(out, tmp_path / "absent.gds", CELLS)


def test_cli_exit_codes(good, tmp_path):
    gds, out = good
    assert lef.main(["--gds", str(gds), "--cell", CELLS[0], "--check", str(out)]) == 0
    p = _write(tmp_path, damage.move_pin(out.read_text(), "X", 1.0))
    assert lef.main(["--gds", str(gds), "--cell", CELLS[0], "--check", str(p)]) == 1


# --- the same faults on the committed LEF and the built layout ----------------
@pytest.mark.parametrize("kind,tag", [("move_pin", "(ii)"), ("resize", "(iii)")])
def test_committed_lef_damage_fails(cell, tmp_path, kind, tag):
    """One cell's macro damaged, the others whole: only that cell fails (ii)/(iii)."""
    need(COMMITTED, "committed LEF")
    gds_list, names = library_sources()
    text = COMMITTED.read_text()
    out_pin = cell.pins_of("data output")[0].name      # by role: X, Q, ...
    bad = damage.move_pin(text, out_pin, 1.0, macro=cell.name) if kind == "move_pin" else \
        damage.resize(text, 1, T.SITE_WIDTH, macro=cell.name)
    p = _write(tmp_path, bad)
    fails = lef.check(p, gds_list, names)
    assert any(f.startswith(tag) for f in fails), fails
    hit = [f for f in fails if f.startswith(tag)]
    assert all(cell.name in f for f in hit), fails
