"""LVS gate: the kit's KLayout LVS deck (deep mode), lone cell and wrapper,
on the pin-only LVS copy of each cell's GDS, against its hand schematic;
damaged layouts and schematics must fail.

Runs once per cell of the list (the `cell` fixture, tests/conftest.py).  The
expected port order is the cell's description (cell.ports), never the
schematic under test.  A missing GDS fails these tests; it is never skipped.
"""

import subprocess
import sys

import pytest

from axle.signoff import lvs
from common import CASES, FAULTS, gds, has_view, need

# LVS of each cell's GDS against its hand schematic: the cells with the layout view (tests/test_cells.py
# checks that no such cell is left out)
FOR_CELLS = has_view("layout")

GDS_DAMAGE = FAULTS / "gds_damage.py"
CDL_DAMAGE = FAULTS / "cdl_damage.py"
STUB = CASES / "lvs_stub_deck.py"

# The kit deck compares W and L within a relative 1e-6: measured with
# sg13g2_inv_1 (W 740n: 740.00073n matches, 740.00075n does not; W 1.12u:
# 1.1200011u matches, 1.1200012u does not).  Cases sit 3 % inside / outside it.
W_INSIDE = 0.97e-6
W_PAST = 1.03e-6


def damage_gds(cell, kind, dst, *extra):
    """Run a GDS damage on a copy; returns (dst, what the script printed)."""
    r = subprocess.run([sys.executable, str(GDS_DAMAGE), kind, str(need(gds(cell))), str(dst),
                        "--cell", cell.name, *extra], capture_output=True, text=True)
    assert r.returncode == 0, f"{kind}: {r.stdout}{r.stderr}"
    return dst, r.stdout


def damage_cdl(cell, kind, dst, *extra):
    subprocess.run([sys.executable, str(CDL_DAMAGE), kind, str(cell.cdl), str(dst),
                    "--cell", cell.name, *extra], check=True)
    return dst


def cell_terms(verdict):
    return [k for k in verdict.counts if k.startswith("cell.")]


@pytest.fixture(scope="module")
def good_run(cell, tmp_path_factory):
    if not gds(cell).is_file():
        return None, None
    run_dir = tmp_path_factory.mktemp(f"lvs_good_{cell.name}")
    return run_dir, lvs.run_lvs(gds(cell), cell.cdl, cell.name, run_dir, cell.ports)


def test_cell_and_wrapper_pass(cell, good_run):
    need(gds(cell))
    _, verdict = good_run
    assert verdict.ok, verdict.summary()
    for port in cell.ports:
        assert f"relabel.pin.{port}" in verdict.counts, verdict.summary()
    assert verdict.counts["relabel.placed_texts"] >= len(cell.ports)


def test_lvs_copy_holds_only_pin_texts_on_lef_pin_shapes(cell, good_run):
    """Every text of the copy is a port name on its LEF pin shape; each port has
    at least one (one on each piece of its pin: VSS has two rails)."""
    import klayout.db as db

    from axle import template
    from axle.views.lef import CellGeometry

    need(gds(cell))
    run_dir, _ = good_run
    copy = need(run_dir / "lvs_copy" / f"{cell.name}.gds", "LVS copy")
    layout = db.Layout()
    layout.read(str(copy))
    geo = CellGeometry(gds(cell), cell.name)
    found = {}
    for c in layout.each_cell():
        for li in layout.layer_indexes():
            for s in c.shapes(li).each(db.Shapes.STexts):
                info = layout.get_info(li)
                port = s.text_string
                assert c.name == cell.name and port in cell.ports, (c.name, port)
                layer = geo.pin_layer(port)
                assert (info.layer, info.datatype) == template.LAYERS[layer + ".text"], port
                p = s.text_pos
                probe = db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
                assert not (geo.pin_region(port) & geo.region(layer)).interacting(probe) \
                    .is_empty(), f"{port} text at {p} is off its LEF pin shape"
                found[port] = found.get(port, 0) + 1
    assert sorted(found) == sorted(cell.ports), found


def test_description_ports_equal_pristine_schematic(cell):
    """With nothing damaged the two sources of the port order agree."""
    assert [p.upper() for p in cell.ports] == lvs.subckt_ports(cell.cdl, cell.name)


def test_run_lvs_without_ports_fails(cell, tmp_path):
    with pytest.raises(TypeError):
        lvs.run_lvs(gds(cell), cell.cdl, cell.name, tmp_path / "run")
    for bad in (None, [], "X,A", ["X", ""]):
        with pytest.raises(TypeError):
            lvs.run_lvs(gds(cell), cell.cdl, cell.name, tmp_path / "run", bad)


@pytest.mark.parametrize("value", ["", ",", "X,,A"])
def test_cli_empty_ports_fails(cell, tmp_path, value):
    with pytest.raises(SystemExit) as exc:
        lvs.main(["--gds", str(gds(cell)), "--cdl", str(cell.cdl), "--cell", cell.name,
                  "--run-dir", str(tmp_path / "run"), "--ports", value])
    assert exc.value.code != 0


def test_cli_without_ports_uses_description(cell, tmp_path, capsys):
    """The CLI's default order is the description: a schematic whose .SUBCKT
    line swaps two ports fails in the wrapper (it would pass if the default
    were that line), and the wrapper instances the cell in description order."""
    need(gds(cell))
    a, b = cell.ports[:2]
    cdl = damage_cdl(cell, "swap_ports", tmp_path / "swap.cdl", "--ports", f"{a},{b}")
    run_dir = tmp_path / "run"
    rc = lvs.main(["--gds", str(gds(cell)), "--cdl", str(cdl), "--cell", cell.name,
                   "--run-dir", str(run_dir)])
    out = capsys.readouterr().out
    assert rc == 1, out
    assert f"expected port order: {','.join(cell.ports)}" in out, out
    # caught in the wrapper only: the lone cell compares pins by name
    assert "reason: wrapper:" in out and "reason: cell:" not in out, out
    counts = [ln.split(":")[0].strip() for ln in out.splitlines() if ln.startswith("  ")]
    assert any(k.startswith("wrapper.") for k in counts), out
    assert not any(k.startswith("cell.") for k in counts), out
    wrap_cdl = (run_dir / "wrapper" / f"{cell.name}_lvswrap.cdl").read_text()
    xdut = next(ln for ln in wrap_cdl.splitlines() if ln.startswith("XDUT "))
    assert xdut.split()[1:-1] == [lvs.WRAP_PREFIX + p for p in cell.ports], xdut


def first_device_w_nm(cell):
    import klayout.db as db

    netlist = db.Netlist()
    netlist.read(str(cell.cdl), db.NetlistSpiceReader())
    device = next(netlist.circuit_by_name(cell.name.upper()).each_device())
    return device.parameter("W") * 1000.0


@pytest.mark.parametrize("factor,ok", [
    (1 + W_INSIDE, True), (1 - W_INSIDE, True),     # just inside, both sides
    (1 + W_PAST, False), (1 - W_PAST, False),       # just past, both sides
])
def test_w_tolerance(cell, tmp_path, factor, ok):
    need(gds(cell))
    w = f"{first_device_w_nm(cell) * factor:.6f}n"
    cdl = damage_cdl(cell, "w", tmp_path / "w.cdl", "--w", w)
    verdict = lvs.run_lvs(gds(cell), cdl, cell.name, tmp_path / "run", cell.ports)
    assert verdict.ok == ok, f"w={w}\n{verdict.summary()}"
    if not ok:
        assert verdict.counts.get("cell.devices", 0) >= 1, verdict.summary()


def test_port_order_not_matching_subckt_fails(cell, tmp_path):
    need(gds(cell))
    ports = cell.ports[:-1] + ["NOKIT_PIN"]
    verdict = lvs.run_lvs(gds(cell), cell.cdl, cell.name, tmp_path / "run", ports)
    assert not verdict.ok
    assert any("NOKIT_PIN" in r for r in verdict.reasons), verdict.summary()


@pytest.mark.parametrize("kind", ["remove_only_contact", "cut_inner_node"])
def test_damaged_layout_fails(cell, tmp_path, kind):
    bad, _ = damage_gds(cell, kind, tmp_path / f"{cell.name}.gds")
    verdict = lvs.run_lvs(bad, cell.cdl, cell.name, tmp_path / "run", cell.ports)
    assert not verdict.ok
    assert cell_terms(verdict), verdict.summary()


@pytest.mark.parametrize("extra", [[], ["--name-metal1"]], ids=["plain", "metal1_named"])
def test_open_between_metal2_pin_and_metal1_net_fails(cell, tmp_path, extra):
    """Every Via1 between a Metal2 pin shape (the VDDL track) and Metal1
    removed: the track, the LEF's only VDDL pin shape, no longer reaches the
    devices.  metal1_named also puts a VDDL text on the cut-off Metal1: a gate
    that read the source's texts would match it, so this copy fails only
    because the gate names nets from the LEF's pin shapes alone."""
    bad, printed = damage_gds(cell, "open_pin_via", tmp_path / f"{cell.name}.gds", *extra)
    assert "removed" in printed, printed
    verdict = lvs.run_lvs(bad, cell.cdl, cell.name, tmp_path / "run", cell.ports)
    assert not verdict.ok
    assert cell_terms(verdict), verdict.summary()


def test_open_pin_via_finds_none_exits(cell, tmp_path):
    """The damage fails (never writes a copy) on a layout with no Metal2 pin text."""
    low = [p.name for p in cell.pins_of("low supply")]
    assert len(low) == 1, low          # the one Metal2 pin (the VDDL track)
    src, _ = damage_gds(cell, "drop_label", tmp_path / "no_m2_pin.gds", "--label", low[0])
    dst = tmp_path / "out.gds"
    r = subprocess.run([sys.executable, str(GDS_DAMAGE), "open_pin_via", str(src), str(dst),
                        "--cell", cell.name], capture_output=True, text=True)
    assert r.returncode != 0 and "no Via1 joins" in r.stderr, r.stdout + r.stderr
    assert not dst.exists()


def pins_found_only_by_label(cell):
    """Ports whose LEF pin shape is found only through its text: every port but
    the rails VDD/VSS (those the LEF also finds on the template's rail lines)."""
    from axle import template

    rails = {net for net, _ in template.RAILS}
    return [p for p in cell.ports if p not in rails]


@pytest.mark.parametrize("which", range(3))
def test_one_pin_dropped_fails(cell, tmp_path, which):
    """One pin loses its texts and its pin-purpose shapes, the others keep theirs.

    The gate re-creates the texts from the LEF's pin shapes, so the damage is
    what a user of the cell would miss: the pin has no shape left for the LEF
    to expose.  It must fail as "no pin shape" for that pin alone.  (A rail
    whose text is dropped keeps its LEF shape on the rail line, and is no
    fault, so rails are not among the cases.)"""
    candidates = pins_found_only_by_label(cell)
    assert len(candidates) >= 3, candidates
    port = candidates[which]
    bad, _ = damage_gds(cell, "drop_label", tmp_path / f"{cell.name}.gds", "--label", port)
    verdict = lvs.run_lvs(bad, cell.cdl, cell.name, tmp_path / "run", cell.ports)
    assert not verdict.ok
    assert verdict.counts.get("relabel.no_pin_shape") == 1, verdict.summary()
    no_shape = [r for r in verdict.reasons if "no pin shape" in r]
    assert len(no_shape) == 1 and f"port {port} has no pin shape" in no_shape[0], \
        verdict.summary()
    for other in cell.ports:
        if other != port:
            assert f"relabel.pin.{other}" in verdict.counts, verdict.summary()


@pytest.mark.parametrize("kind", ["truncate", "empty"])
def test_garbled_gds_fails(cell, tmp_path, kind):
    bad, _ = damage_gds(cell, kind, tmp_path / f"{cell.name}.gds")
    verdict = lvs.run_lvs(bad, cell.cdl, cell.name, tmp_path / "run", cell.ports)
    assert not verdict.ok


def test_garbled_or_missing_cdl_fails(cell, tmp_path):
    need(gds(cell))
    empty = tmp_path / "empty.cdl"
    empty.write_text("")
    # cut the file in the middle of the cell's own subcircuit
    text = cell.cdl.read_text()
    start = text.upper().index(f".SUBCKT {cell.name.upper()} ")
    end = text.upper().index(".ENDS", start)
    garbled = tmp_path / "garbled.cdl"
    garbled.write_text(text[: (start + end) // 2])
    for cdl in (empty, garbled, tmp_path / "absent.cdl"):
        verdict = lvs.run_lvs(gds(cell), cdl, cell.name, tmp_path / f"run_{cdl.stem}",
                              cell.ports)
        assert not verdict.ok, cdl


def stub_run(cell, good_run, tmp_path, monkeypatch, mode, step=None):
    need(gds(cell))
    source, _ = good_run
    monkeypatch.setenv("AXLE_STUB_SOURCE", str(source))
    monkeypatch.setenv("AXLE_STUB_MODE", mode)
    if step:
        monkeypatch.setenv("AXLE_STUB_STEP", step)
    return lvs.run_lvs(gds(cell), cell.cdl, cell.name, tmp_path / "run", cell.ports, deck=STUB)


def test_stub_copy_passes(cell, good_run, tmp_path, monkeypatch):
    verdict = stub_run(cell, good_run, tmp_path, monkeypatch, "copy")
    assert verdict.ok, verdict.summary()


@pytest.mark.parametrize("step", ["cell", "wrapper"])
@pytest.mark.parametrize("mode,term", [
    ("crash", "exited with 1"),
    ("exit_nonzero", "exited with 3"),
    ("no_lvsdb", "no .lvsdb"),
    ("log_no_match", "lacks"),
    ("lvsdb_error", "planted compare error"),
])
def test_stub_breaks_one_term_fails(cell, good_run, tmp_path, monkeypatch, mode, term, step):
    verdict = stub_run(cell, good_run, tmp_path, monkeypatch, mode, step)
    assert not verdict.ok
    assert any(r.startswith(step) and term in r for r in verdict.reasons), verdict.summary()
    other = "wrapper" if step == "cell" else "cell"
    assert not [r for r in verdict.reasons if r.startswith(other)], verdict.summary()


def test_missing_deck_fails(cell, tmp_path):
    need(gds(cell))
    verdict = lvs.run_lvs(gds(cell), cell.cdl, cell.name, tmp_path / "run", cell.ports,
                          deck=tmp_path / "no.py")
    assert not verdict.ok
    assert any("LVS script missing" in r for r in verdict.reasons), verdict.summary()


def loose_piece_ports(cell):
    """One port of each kind: data input, data output, power rail, ground rails."""
    return [cell.pins_of(role)[0].name
            for role in ("data input", "data output", "power", "ground")]


@pytest.mark.parametrize("which", range(4))
def test_pin_piece_the_cell_does_not_join_fails(cell, tmp_path, which):
    """A second piece of a pin, joined to nothing: the deck would drop it (no
    device) and pass, yet the LEF offers it to a router as the pin.  The gate
    must fail for that pin alone, rails (VDD, the two VSS) included."""
    port = loose_piece_ports(cell)[which]
    bad, printed = damage_gds(cell, "floating_pin_piece", tmp_path / f"{cell.name}.gds",
                              "--label", port)
    assert "lone Metal1 piece" in printed, printed
    verdict = lvs.run_lvs(bad, cell.cdl, cell.name, tmp_path / "run", cell.ports)
    assert not verdict.ok
    joined = [r for r in verdict.reasons if "not joined" in r]
    assert len(joined) == 1 and f"port {port}:" in joined[0], verdict.summary()
    assert verdict.counts.get("relabel.pin_not_joined") == 1, verdict.summary()
