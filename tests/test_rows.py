"""The row builder (axle/rows.py): every schematic device drawn exactly once,
and the builder's own rules refusing recipes it cannot draw.

test_every_device_drawn_once compares three sources: the hand schematic
(device, fingers, W per finger, L), the builder's map of drawn fingers, and
the channel regions (Activ and GatPoly) of the built GDS.  Each device must
own exactly its ng channels, each of the schematic's W and L, each one a
channel of the GDS, and the GDS may hold no channel that no device owns.
"""

import dataclasses
import importlib

import klayout.db as db
import pytest
import yaml

from axle import cells, rows
from axle import rules as R
from axle import template as T
from axle.draw import Canvas
from common import gds, has_view, need, scratch_cell

# the row builder draws each cell's layout: the cells with the layout view (tests/test_cells.py
# checks that no such cell is left out)
FOR_CELLS = has_view("layout")


def build(cell):
    family = importlib.import_module(f"axle.{cell.family}")
    return family.build(cell).builder


def channels(path, name):
    """Channel boxes of the GDS (x0, y0, x1, y1) um: Activ under GatPoly."""
    ly = db.Layout()
    ly.read(str(path))
    top = ly.cell(name)
    act = db.Region(top.begin_shapes_rec(ly.layer(*T.LAYERS["Activ"]))).merged()
    poly = db.Region(top.begin_shapes_rec(ly.layer(*T.LAYERS["GatPoly"]))).merged()
    out = []
    for p in (act & poly).merged().each():
        b = p.bbox()
        assert p.is_box(), f"channel region {p} is not a rectangle"
        out.append(tuple(round(v * T.DBU_UM, 3) for v in (b.left, b.bottom, b.right, b.top)))
    return out


def problems(devices, drawn, gds_channels):
    """What breaks 'every schematic device drawn exactly once' (empty: nothing)."""
    out = []
    owner = {}
    for name, dev in devices.items():
        boxes = drawn.get(name, [])
        if len(boxes) != dev.ng:
            out.append(f"{name}: {len(boxes)} finger(s) drawn, schematic ng={dev.ng}")
        for box in boxes:
            w, l = round(box[3] - box[1], 3), round(box[2] - box[0], 3)
            if abs(w - dev.w / dev.ng) > 1e-6 or abs(l - dev.l) > 1e-6:
                out.append(f"{name}: finger {box} is W={w} L={l}, schematic W={dev.w / dev.ng:g} L={dev.l:g}")
            if box in owner:
                out.append(f"{name}: finger {box} also belongs to {owner[box]}")
            owner[box] = name
            if box not in gds_channels:
                out.append(f"{name}: finger {box} is no channel of the GDS")
    for name in set(drawn) - set(devices):
        out.append(f"{name}: drawn, not in the schematic")
    for box in gds_channels:
        if box not in owner:
            out.append(f"channel {box} of the GDS belongs to no schematic device")
    return out


@pytest.fixture(scope="module")
def drawn(cell):
    b = build(cell)
    return cells.devices(cell), b.fingers(), channels(need(gds(cell), "cell GDS"), cell.name)


def test_every_device_drawn_once(drawn):
    assert problems(*drawn) == []


def test_a_missing_device_is_seen(drawn):
    devices, fingers, chans = drawn
    name = next(iter(fingers))
    assert any(name in p for p in problems(devices, {k: v for k, v in fingers.items() if k != name}, chans))


def test_a_device_drawn_twice_is_seen(drawn):
    devices, fingers, chans = drawn
    a, b = list(fingers)[:2]
    twice = dict(fingers, **{b: fingers[b] + fingers[a][:1]})
    assert problems(devices, twice, chans)


def test_an_unowned_channel_is_seen(drawn):
    devices, fingers, chans = drawn
    assert problems(devices, fingers, chans + [(0.0, 0.0, 0.13, 0.3)])


def test_a_channel_of_other_length_is_seen(drawn):
    devices, fingers, chans = drawn
    name = next(n for n, d in devices.items() if d.l < 1)
    x0, y0, x1, y1 = fingers[name][0]
    longer = dict(fingers, **{name: [(x0, y0, round(x1 + 0.005, 3), y1)] + fingers[name][1:]})
    assert any("L=" in p for p in problems(devices, longer, chans))


# --- the builder's own rules ---------------------------------------------------

def dev(name, kind, d, g, s, w=0.3, l=0.13, ng=1):
    return cells.Device(name, kind, d, g, s, "VSS" if kind == "n" else "VDD", w, l, ng)


def test_strip_neighbours_must_share_a_net():
    a, b = dev("MA", "n", "X", "G", "VSS"), dev("MB", "n", "Y", "G", "Z")
    with pytest.raises(rows.RecipeError, match="share no diffusion"):
        rows.orient([a, b], [False, False])
    assert rows.orient([a, dev("MC", "n", "Y", "G", "X")], [False, False]) == [["VSS", "X"], ["X", "Y"]]


def test_series_node_only_between_two_one_finger_devices():
    devs = {d.name: d for d in (dev("MA", "n", "N1", "A", "VSS"), dev("MB", "n", "Y", "B", "N1"),
                                dev("MC", "n", "Y", "N1", "VSS"))}
    assert rows.series_nodes({k: devs[k] for k in ("MA", "MB")}, ["Y"]) == {"N1"}
    assert rows.series_nodes(devs, ["Y"]) == set()      # N1 also drives a gate


def test_pairs_follow_the_longest_common_sequence_without_crossing():
    def gates(nets):
        return [rows.Gate(f"M{i}", 0, n, 0.3, 0.13) for i, n in enumerate(nets)]
    p, n = gates(["A", "B", "C"]), gates(["B", "A", "C"])
    got = [(a.net, b.net) for a, b in rows.pairs(p, n)]
    assert len(got) == 2 and got[-1] == ("C", "C")
    idx_p = [p.index(a) for a, _ in rows.pairs(p, n)]
    idx_n = [n.index(b) for _, b in rows.pairs(p, n)]
    assert idx_p == sorted(idx_p) and idx_n == sorted(idx_n)


def tracks_both_halves(cell):
    """a recipe that names channel tracks in both halves (the recipe cases
    below edit the named tracks of the bottom half and the top's strips)"""
    halves = cell.layout.get("halves") or {}
    return {"bottom", "top"} <= set(halves) and all(halves[h].get("tracks") for h in ("bottom", "top"))


def recipe_cell():
    """The first cell (in name order) whose recipe names tracks in both halves."""
    found = [c for c in cells.all_cells() if tracks_both_halves(c)]
    assert found, "no cell's recipe names tracks in both halves"
    return found[0]


def test_recipe_cases_pick_by_tracks_in_both_halves():
    """A recipe with one half left to the track search is not picked."""
    cell = recipe_cell()
    assert tracks_both_halves(cell)
    for half in ("bottom", "top"):
        halves = {h: dict(v) for h, v in cell.layout["halves"].items()}
        halves[half].pop("tracks")
        assert not tracks_both_halves(dataclasses.replace(cell, layout={**cell.layout, "halves": halves}))


@pytest.fixture
def scratch_recipe(tmp_path, monkeypatch):
    """Edit the layout recipe of a copy of the first cell whose recipe names
    tracks in both halves: edit(fn) -> the Cell."""
    folder, name = scratch_cell(tmp_path, monkeypatch, tracks_both_halves)

    def edit(fn):
        path = folder / "cell.yaml"
        d = yaml.safe_load(path.read_text())
        fn(d["layout"])
        path.write_text(yaml.safe_dump(d, sort_keys=False))
        return cells.load(name)
    return edit


def test_device_left_out_of_the_recipe_fails(scratch_recipe):
    def drop(layout):
        strips = layout["halves"]["top"]["n"]
        strips[0] = strips[0][1:] if isinstance(strips[0], list) else strips[0]
    cell = scratch_recipe(drop)
    with pytest.raises(rows.RecipeError, match="placed"):
        build(cell)


def test_device_drawn_twice_fails(scratch_recipe):
    def twice(layout):
        layout["halves"]["top"]["n"].append(["MNI"])
    cell = scratch_recipe(twice)
    with pytest.raises(rows.RecipeError, match="MNI has 1 finger"):
        build(cell)


def test_net_without_a_track_fails_in_route(scratch_recipe):
    # the builder routes only what has a track (the family module fills the rest first)
    def untrack(layout):
        layout["halves"]["bottom"]["tracks"].pop("QC")
    cell = scratch_recipe(untrack)
    _cv, b = importlib.import_module(f"axle.{cell.family}").draw(cell)
    with pytest.raises(rows.RecipeError, match="QC .*has no track"):
        b.route()


def test_net_left_out_gets_a_track_and_named_ones_stay(scratch_recipe):
    named = {}

    def untrack(layout):
        t = layout["halves"]["top"]["tracks"]
        t.pop("QD")
        named.update({str(k).upper(): v for k, v in t.items()})
    cell = scratch_recipe(untrack)
    got = build(cell).halves["top"].tracks
    assert "QD" in got
    assert {n: got[n] for n in named} == named


def test_named_track_that_breaks_the_rules_is_refused(scratch_recipe):
    def misplace(layout):
        t = layout["halves"]["top"]["tracks"]
        t.pop("QD")               # the top half goes to the search ...
        t["AN"] = "c0"            # ... with AN named on a track its stub cannot reach
    cell = scratch_recipe(misplace)
    with pytest.raises(rows.RecipeError, match="recipe's track c0 for AN breaks"):
        build(cell)


def test_two_nets_on_one_track_fail(scratch_recipe):
    def clash(layout):
        t = layout["halves"]["bottom"]["tracks"]
        t["QC"] = t["OUT"]
    cell = scratch_recipe(clash)
    with pytest.raises(rows.RecipeError, match="overlap on the track"):
        build(cell)


def test_spacing_check_sees_one_planted_shape():
    cell = recipe_cell()
    b = rows.Builder(cell, Canvas("t"), 2.0)
    b.put("Metal2", "A", 0.5, 0.0, 0.7, 1.0)
    b.put("Metal2", "B", 0.7 + 0.21, 0.0, 1.11, 1.0)      # exactly Mn.b apart
    b.check()
    b.put("Metal2", "B", 0.7 + 0.205, 0.0, 0.91, 1.0)     # 5 nm closer
    with pytest.raises(rows.RecipeError, match="Metal2: A and B"):
        b.check()


def test_routing_near_a_side_edge_fails():
    cell = recipe_cell()
    b = rows.Builder(cell, Canvas("t"), 2.0)
    b.put("Metal1", "A", rows.EDGE_M1, 1.0, 0.5, 1.2)
    b.put("Metal1", "B", 1.5, 1.0, 2.0 - rows.EDGE_M1, 1.2)
    b.check()
    b.put("Metal1", "B", 1.5, 1.0, 2.0 - rows.EDGE_M1 + 0.005, 1.2)
    with pytest.raises(rows.RecipeError, match="Metal1: B within"):
        b.check()


def _pin_seg(b, net):
    return next(list(s) for (hn, n), s in b.segs.items() if n == net and b.cell.layout["pins"][net] == hn)


def test_pin_with_room_for_a_via_is_kept():
    b = build(recipe_cell())
    net = next(iter(b.cell.layout["pins"]))
    seg = _pin_seg(b, net)
    assert list(b._pin_access(net, seg)) == seg


def test_pin_under_metal2_runs_on_to_room():
    b = build(recipe_cell())
    net = next(iter(b.cell.layout["pins"]))
    x0, x1, y = _pin_seg(b, net)
    # planted: Metal2 of another net over the pin's stretch and 0.4 um beyond each end
    b.put("Metal2", "PLANTED", x0 - 0.4, y - 1.0, x1 + 0.4, y + 1.0)
    n0, n1, _ = b._pin_access(net, [x0, x1, y])
    keep = R.V1 / 2 + R.V1_M2_SIDE + R.M2_SPACE        # a Via1's Metal2 pad and Mn.b, across x
    # the track ran on past the planted Metal2 far enough for PIN_ACCESS of Via1 places
    assert (n0 <= x0 - 0.4 - keep - rows.PIN_ACCESS + 1e-9 or
            n1 >= x1 + 0.4 + keep + rows.PIN_ACCESS - 1e-9), (n0, n1)


def test_pin_with_no_room_anywhere_is_refused():
    b = build(recipe_cell())
    net = next(iter(b.cell.layout["pins"]))
    seg = _pin_seg(b, net)
    b.put("Metal2", "PLANTED", -1.0, seg[2] - 1.0, b.width + 1.0, seg[2] + 1.0)
    with pytest.raises(rows.RecipeError, match=f"pin {net}: no stretch"):
        b._pin_access(net, seg)


def test_jumper_via_moves_off_the_bar_only_as_far_as_metal2_needs():
    b = rows.Builder(recipe_cell(), Canvas("t"), 4.0)
    assert b.via_y("N", 2.0, 1.0, 2.5) == 1.0                  # nothing near: on the bar
    b.put("Metal2", "STRAP", 0.0, 0.6, 4.0, 0.9)               # planted Metal2 under the bar
    y = b.via_y("N", 2.0, 1.0, 2.5)
    # the first y toward the track whose pad keeps Mn.b: exactly there, not further
    assert y == pytest.approx(0.9 + R.M2_SPACE + rows.M2_HALF, abs=0.0051)
    b.put("Metal2", "WALL", 0.0, 0.9, 4.0, 2.8)                # nothing clear up to the track
    assert b.via_y("N", 2.0, 1.0, 2.5) is None
