"""lclayout sub-cells: determinism, row conventions, rule values, kit DRC and LVS.

Run: build/venv/axle/bin/python -m pytest tests/test_lclayout.py
The kit DRC/LVS tests take about 20 s per cell (one thread each).
"""

import json
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from axle import lclayout_run as run  # noqa: E402
from axle import kit  # noqa: E402
from axle import template as t  # noqa: E402
from axle.lclayout_run import lclayout_python  # noqa: E402
from axle.signoff import drc, lvs  # noqa: E402

LCLAYOUT_PYTHON = lclayout_python()
CASES = REPO / "tests" / "cases"
DECK_JSON = kit.kit_root() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# (case file, cell, supply net, ground net)
SUBCELLS = [
    ("lclayout_out_inv.sp", "axle_lsup_1_s_out", "VDD", "VSS"),
    ("lclayout_in_inv.sp", "axle_lsup_1_s_in", "VDDL", "VSS"),
    ("lclayout_qb_out.sp", "axle_lsup_1_s_qb_out", "VDD", "VSS"),
    ("lclayout_aux.sp", "axle_lsup_1_s_aux", "VDD", "VSS"),
    ("lclayout_main.sp", "axle_lsup_1_s_main", "VDD", "VSS"),
    ("lclayout_vdd_all.sp", "axle_lsup_1_s_vdd", "VDD", "VSS"),
    ("lclayout_out_inv4.sp", "axle_lsup_4_s_out", "VDD", "VSS"),
]
INV = SUBCELLS[0]


def _draw(case, cell, out):
    return run.draw((CASES / case).read_text(), cell, str(out), LCLAYOUT_PYTHON)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Each case drawn once per test run: {cell: gds path}."""
    cache = {}

    def get(case, cell):
        if cell not in cache:
            cache[cell] = _draw(case, cell, tmp_path_factory.mktemp(cell) / f"{cell}.gds")
        return cache[cell]
    return get


@pytest.fixture(scope="module")
def inverter_gds(drawn):
    return drawn(INV[0], INV[1])


def _layer_region(layout, cell, name):
    li = layout.find_layer(*t.LAYERS[name])
    return kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li)).merged()


# --- determinism and row geometry -----------------------------------------

def test_inverter_regenerates_identically(tmp_path):
    a = _draw(INV[0], INV[1], tmp_path / "a.gds")
    b = _draw(INV[0], INV[1], tmp_path / "b.gds")
    assert Path(a).read_bytes() == Path(b).read_bytes()


def test_inverter_rails_and_height_match_template(inverter_gds):
    layout = kdb.Layout()
    layout.read(inverter_gds)
    top = layout.top_cell()
    box = _layer_region(layout, top, "prBoundary").bbox()
    assert box.height() == t.dbu(t.KIT_ROW_HEIGHT)
    assert box.width() % t.dbu(t.SITE_WIDTH) == 0
    # Metal1 polygons that run the full cell width are the rails.
    rails = [p.bbox() for p in _layer_region(layout, top, "Metal1").each()
             if p.bbox().left == 0 and p.bbox().right == box.width()]
    # The rail polygon may carry pads that hang off it; measure the full-width band.
    for y in (0, box.height()):
        band = [r for r in rails if r.bottom <= y <= r.top]
        assert len(band) == 1, f"no rail at y={y}"
        m1 = _layer_region(layout, top, "Metal1")
        ys = [yy for yy in range(y - 400, y + 401)
              if (m1 & kdb.Region(kdb.Box(0, yy, box.width(), yy + 1))).area() == box.width()]
        assert min(ys) == y - t.dbu(t.RAIL_WIDTH) // 2
        assert max(ys) + 1 == y + t.dbu(t.RAIL_WIDTH) // 2


def test_vddl_inverter_has_vddl_rail_label(drawn):
    gds = drawn(SUBCELLS[1][0], SUBCELLS[1][1])
    layout = kdb.Layout()
    layout.read(gds)
    top = layout.top_cell()
    li = layout.find_layer(*t.LAYERS["Metal1.text"])
    labels = {(s.text_string, s.text_pos.y) for s in top.shapes(li).each() if s.is_text()}
    assert ("VDDL", t.dbu(t.KIT_ROW_HEIGHT)) in labels
    assert ("VSS", 0) in labels
    assert not any(name == "VDD" for name, _ in labels)


@pytest.mark.parametrize("case,cell,supply,ground", SUBCELLS[2:])
def test_larger_groups_draw(drawn, case, cell, supply, ground):
    gds = drawn(case, cell)
    info = run.check_gds(gds, cell, supply, ground)
    assert info["width_um"] > 0


# --- check_gds gate: planted faults on copies ---------------------------------

def _copy_with(src, dst, damage):
    layout = kdb.Layout()
    layout.read(src)
    damage(layout, layout.top_cell())
    layout.write(str(dst))
    return str(dst)


def _set_rail_width(width_um):
    def damage(layout, top):
        """Deliberate test bug: redraws the VSS rail with a different width."""
        li = layout.find_layer(*t.LAYERS["Metal1"])
        w = _layer_region(layout, top, "prBoundary").bbox().width()
        half_old = t.dbu(t.RAIL_WIDTH) // 2
        keep = kdb.Region(top.shapes(li)) - kdb.Region(kdb.Box(-1, -half_old, w + 1, half_old))
        top.shapes(li).clear()
        top.shapes(li).insert(keep)
        half = t.dbu(width_um) // 2
        top.shapes(li).insert(kdb.Box(0, -half, w, half))
    return damage


def test_check_gds_accepts_the_inverter(inverter_gds):
    run.check_gds(inverter_gds, INV[1], INV[2], INV[3])


@pytest.mark.parametrize("width_um", [t.RAIL_WIDTH - 0.01, t.RAIL_WIDTH + 0.01])
def test_check_gds_rejects_rail_width_either_side(inverter_gds, tmp_path, width_um):
    bad = _copy_with(inverter_gds, tmp_path / "bad.gds", _set_rail_width(width_um))
    with pytest.raises(run.LclayoutError):
        run.check_gds(bad, INV[1], INV[2], INV[3])


def test_check_gds_accepts_rail_redrawn_at_template_width(inverter_gds, tmp_path):
    same = _copy_with(inverter_gds, tmp_path / "same.gds", _set_rail_width(t.RAIL_WIDTH))
    run.check_gds(same, INV[1], INV[2], INV[3])


def test_check_gds_rejects_width_off_site_grid(inverter_gds, tmp_path):
    def damage(layout, top):
        """Deliberate test bug: widens prBoundary by 5 nm (off the site grid)."""
        li = layout.find_layer(*t.LAYERS["prBoundary"])
        box = kdb.Region(top.shapes(li)).bbox()
        top.shapes(li).clear()
        top.shapes(li).insert(kdb.Box(0, 0, box.right + 5, box.top))
    bad = _copy_with(inverter_gds, tmp_path / "bad.gds", damage)
    with pytest.raises(run.LclayoutError):
        run.check_gds(bad, INV[1], INV[2], INV[3])


def test_check_gds_rejects_a_tie_under_one_rail(inverter_gds, tmp_path):
    def damage(layout, top):
        """Deliberate test bug: adds tie Activ under the VDD rail only."""
        li = layout.layer(*t.LAYERS["Activ"])
        h = t.dbu(t.KIT_ROW_HEIGHT)
        a = t.dbu(t.TAP_ACTIV_HALF)
        top.shapes(li).insert(kdb.Box(0, h - a, 960, h + a))
    bad = _copy_with(inverter_gds, tmp_path / "bad.gds", damage)
    with pytest.raises(run.LclayoutError):
        run.check_gds(bad, INV[1], INV[2], INV[3])


def test_check_gds_rejects_missing_supply_label(inverter_gds, tmp_path):
    def damage(layout, top):
        """Deliberate test bug: deletes the VDD label only."""
        li = layout.find_layer(*t.LAYERS["Metal1.text"])
        for s in list(top.shapes(li).each()):
            if s.is_text() and s.text_string == "VDD":
                top.shapes(li).erase(s)
    bad = _copy_with(inverter_gds, tmp_path / "bad.gds", damage)
    with pytest.raises(run.LclayoutError):
        run.check_gds(bad, INV[1], INV[2], INV[3])


def test_check_gds_rejects_label_on_drawing_layer(inverter_gds, tmp_path):
    def damage(layout, top):
        """Deliberate test bug: adds a text on Metal1 drawing (not Metal1.text)."""
        top.shapes(layout.layer(*t.LAYERS["Metal1"])).insert(kdb.Text("X", 100, 100))
    bad = _copy_with(inverter_gds, tmp_path / "bad.gds", damage)
    with pytest.raises(run.LclayoutError):
        run.check_gds(bad, INV[1], INV[2], INV[3])


def test_check_gds_fails_on_garbled_file(tmp_path):
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x02\x58not a gds stream")
    with pytest.raises(Exception):
        run.check_gds(str(bad), INV[1], INV[2], INV[3])


# --- netlist gates --------------------------------------------------------------

def _one_device(w="0.74u", l="0.13u", model="sg13_lv_nmos"):
    return (".SUBCKT c Y A VDD VSS\n"
            f"MP Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u\n"
            f"MN Y A VSS VSS {model} w={w} l={l}\n.ENDS\n")


def test_minimum_length_passes():
    text, rename = run.lclayout_netlist(_one_device(l="0.13u"), "c")
    assert "nmos" in text and "pmos" in text and rename == {"VDD": "VDD", "VSS": "VSS"}


@pytest.mark.parametrize("l", ["0.125u", "0.135u", "2u"])
def test_other_lengths_rejected(l):
    with pytest.raises(run.LclayoutError):
        run.lclayout_netlist(_one_device(l=l), "c")


def test_unknown_model_rejected():
    with pytest.raises(run.LclayoutError):
        run.lclayout_netlist(_one_device(model="nokit_nmos"), "c")


def test_missing_subckt_rejected():
    with pytest.raises(run.LclayoutError):
        run.lclayout_netlist(_one_device(), "nokit_cell")


def _n_inverters(n):
    lines = [".SUBCKT g " + " ".join(f"Y{i} A{i}" for i in range(n)) + " VDD VSS"]
    for i in range(n):
        lines.append(f"MP{i} Y{i} A{i} VDD VDD sg13_lv_pmos w=0.30u l=0.13u")
        lines.append(f"MN{i} Y{i} A{i} VSS VSS sg13_lv_nmos w=0.30u l=0.13u")
    return "\n".join(lines + [".ENDS"]) + "\n"


def test_device_count_limit_either_side():
    assert run.MAX_DEVICES % 2 == 0
    run.lclayout_netlist(_n_inverters(run.MAX_DEVICES // 2), "g")
    with pytest.raises(run.LclayoutError):
        run.lclayout_netlist(_n_inverters(run.MAX_DEVICES // 2) .replace(".ENDS",
                             "MX Y0 A0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u\n.ENDS"), "g")


def test_two_supply_pairs_rejected():
    text = (".SUBCKT c Y Z A VDD VDDL VSS\n"
            "MP1 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u\n"
            "MP2 Z A VDDL VDDL sg13_lv_pmos w=0.30u l=0.13u\n"
            "MN1 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u\n.ENDS\n")
    with pytest.raises(run.LclayoutError):
        run.lclayout_netlist(text, "c")


def test_supply_renamed_both_ways():
    text = (".SUBCKT c Y A VDDL VSS\n"
            "MP Y A VDDL VDDL sg13_lv_pmos w=0.30u l=0.13u\n"
            "MN Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u\n.ENDS\n")
    lc, rename = run.lclayout_netlist(text, "c")
    assert "VDDL" not in lc and rename == {"VDD": "VDDL", "VSS": "VSS"}


def test_fold_limit_either_side():
    assert run.fold(960, 960) == [960]
    assert run.fold(970, 960) == [485, 485]
    assert run.fold(1000, 960) == [500, 500]
    with pytest.raises(run.LclayoutError):
        run.fold(965, 960)   # 5 x 193: no equal split on the 5 nm grid


def test_fold_applies_to_the_right_device_type():
    text = _one_device(w="1.00u")
    lc, _ = run.lclayout_netlist(text, "c", {"nmos": 960, "pmos": 1240})
    assert "MN_F1" in lc and "MN_F2" in lc and "MP_F" not in lc
    lc, _ = run.lclayout_netlist(text, "c", {"nmos": 1240, "pmos": 960})
    assert "MN_F" not in lc


def test_draw_fails_without_lclayout(tmp_path):
    with pytest.raises((run.LclayoutError, OSError)):
        run.draw((CASES / INV[0]).read_text(), INV[1], str(tmp_path / "x.gds"), str(tmp_path / "no_python"))


# --- tech file rule values against the kit's DRC deck -----------------------------

def _tech_rules():
    out = subprocess.run([LCLAYOUT_PYTHON, str(REPO / "axle" / "lclayout_run.py"), "--rules", run.TECH_FILE],
                         capture_output=True, text=True, check=True)
    return json.loads(out.stdout)


def compare_rules(rules, deck):
    """Names of rules whose value differs from the deck or that the deck lacks."""
    bad = []
    for name, value in sorted(rules.items()):
        if name not in deck or abs(deck[name] - value) > 1e-9:
            bad.append(name)
    return bad


def test_tech_rule_values_equal_kit_deck():
    deck = json.loads(DECK_JSON.read_text())["drc_rules"]
    rules = _tech_rules()
    assert len(rules) >= 20
    assert compare_rules(rules, deck) == []


def test_compare_rules_catches_one_wrong_value_and_a_missing_name():
    deck = json.loads(DECK_JSON.read_text())["drc_rules"]
    rules = _tech_rules()
    wrong = dict(rules, M1_b=rules["M1_b"] + 0.005)
    assert compare_rules(wrong, deck) == ["M1_b"]
    missing = dict(rules, nokit_rule=0.1)
    assert compare_rules(missing, deck) == ["nokit_rule"]


# --- kit DRC and LVS with ties added in the test's copy -----------------------------

def add_ties(src, dst, supply="VDD"):
    """Copy with a ptap under VSS and an ntap under the supply rail (template sizes).

    A VDDL rail also gets the template's way in: a Metal2 track over the rail,
    joined by Via1s and labelled VDDL on Metal2, where the LEF (and so the LVS
    gate, which names nets only on LEF pin shapes) looks for VDDL."""
    layout = kdb.Layout()
    layout.read(src)
    top = layout.top_cell()
    L = {k: layout.layer(*v) for k, v in t.LAYERS.items()}
    w = kdb.Region(top.shapes(L["prBoundary"])).bbox().width()
    h = t.dbu(t.KIT_ROW_HEIGHT)
    a, p, ext = t.dbu(t.TAP_ACTIV_HALF), t.dbu(t.PTAP_PSD_HALF), t.dbu(t.TAP_PSD_EXT_X)
    cut = t.dbu(0.16)  # Cnt.a, SG13G2 Layout Rules, Section 5.14
    for y in (0, h):
        top.shapes(L["Activ"]).insert(kdb.Box(0, y - a, w, y + a))
        x = t.dbu(t.TAP_CONT_X0)
        while x + cut <= w:
            top.shapes(L["Cont"]).insert(kdb.Box(x, y - cut // 2, x + cut, y + cut // 2))
            x += t.dbu(t.TAP_CONT_PITCH)
    top.shapes(L["pSD"]).insert(kdb.Box(-ext, -p, w + ext, p))
    if supply == "VDDL":
        m2 = t.dbu(t.VDDL_TRACK_WIDTH) // 2
        top.shapes(L["Metal2"]).insert(kdb.Box(0, h - m2, w, h + m2))
        via, end = t.dbu(0.19), t.dbu(0.05)   # V1.a; V1.c1 / Mn.c1 endcaps
        x = end
        while x + via + end <= w:
            top.shapes(L["Via1"]).insert(kdb.Box(x, h - via // 2, x + via, h + via // 2))
            x += t.dbu(t.TAP_CONT_PITCH)
        top.shapes(L["Metal2.text"]).insert(kdb.Text("VDDL", kdb.Trans(w // 2, h)))
    layout.write(str(dst))
    return top.name


def kit_drc(gds, cell, run_dir):
    """The project's DRC gate (axle.signoff.drc) on one sub-cell."""
    return drc.run_drc(gds, cell, run_dir)


def kit_lvs(gds, cdl, cell, run_dir):
    """The project's LVS gate (axle.signoff.lvs) on one sub-cell; the port order
    is the case's own .SUBCKT line (these cases test lclayout, not port swaps)."""
    return lvs.run_lvs(gds, cdl, cell, run_dir, lvs.subckt_ports(cdl, cell))


@pytest.mark.parametrize("case,cell,supply,ground", SUBCELLS)
def test_kit_drc_clean_and_lvs_match(drawn, tmp_path, case, cell, supply, ground):
    gds = drawn(case, cell)
    tied = tmp_path / f"{cell}_ties.gds"
    add_ties(gds, tied, supply)
    v = kit_drc(tied, cell, tmp_path / "drc")
    assert v.ok, v.summary()
    v = kit_lvs(tied, CASES / case, cell, tmp_path / "lvs")
    assert v.ok, v.summary()


def test_kit_drc_reader_sees_one_planted_violation(inverter_gds, tmp_path):
    tied = tmp_path / "tied.gds"
    add_ties(inverter_gds, tied)

    def damage(layout, top):
        """Deliberate test bug: a 0.05 um wide Metal1 sliver (below M1.a)."""
        top.shapes(layout.layer(*t.LAYERS["Metal1"])).insert(kdb.Box(1700, 1500, 1750, 1900))
    bad = tmp_path / "bad.gds"
    _copy_with(str(tied), bad, damage)
    v = kit_drc(bad, INV[1], tmp_path / "drc")
    assert not v.ok and v.counts.get("M1.a", 0) >= 1


def test_kit_lvs_reader_sees_a_missing_contact(inverter_gds, tmp_path):
    tied = tmp_path / "tied.gds"
    add_ties(inverter_gds, tied)

    def damage(layout, top):
        """Deliberate test bug: deletes the one gate contact (input OUT opens)."""
        li = layout.find_layer(*t.LAYERS["Cont"])
        gate = _layer_region(layout, top, "GatPoly")
        for s in list(top.shapes(li).each()):
            if not (kdb.Region(s.polygon) & gate).is_empty():
                top.shapes(li).erase(s)
    bad = tmp_path / "bad.gds"
    _copy_with(str(tied), bad, damage)
    assert not kit_lvs(bad, CASES / INV[0], INV[1], tmp_path / "lvs").ok


def test_kit_drc_reader_fails_without_report(tmp_path):
    empty = tmp_path / "drc"
    empty.mkdir()
    assert not kit_drc(tmp_path / "missing.gds", "nokit", empty).ok


# --- ng fingers ---------------------------------------------------------------

def test_ng_fingers_are_drawn_as_the_schematic_counts_them():
    text = (CASES / "lclayout_out_inv4.sp").read_text()
    out, _ = run.lclayout_netlist(text, "axle_lsup_4_s_out", {"nmos": 10000, "pmos": 10000})
    widths = {}
    for line in out.splitlines():
        if line.startswith("M"):
            widths.setdefault(line.split("_F")[0], []).append(line.split("W=")[1].split()[0])
    assert widths == {"MPO": ["1.120u"] * 4, "MNO": ["0.740u"] * 4}
    assert run.split_fingers(4480, 4, 1120) == [1120] * 4     # just inside the row


@pytest.mark.parametrize("width,ng,limit", [(4480, 3, 10000), (4480, 4, 1115)])
def test_ng_fingers_that_cannot_be_drawn_fail(width, ng, limit):
    """4.48 um in 3 fingers is off the 5 nm grid; 1.12 um fingers past a 1.115 um row."""
    with pytest.raises(run.LclayoutError):
        run.split_fingers(width, ng, limit)
