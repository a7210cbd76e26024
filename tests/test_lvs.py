"""LVS gate: the kit's KLayout LVS deck (deep mode), lone cell and wrapper,
against the hand schematic; damaged layouts and schematics must fail.

Cell under test: AXLE_GDS (default build/gds/axle_lsup_1.gds), AXLE_CELL
(default axle_lsup_1), AXLE_CDL (default cells/axle_lsup_1/axle_lsup_1.cdl).
A missing GDS fails these tests; it is never skipped.
"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from axle.signoff import lvs  # noqa: E402

from common import CELL, GDS  # noqa: E402
CDL = Path(os.environ.get("AXLE_CDL", ROOT / "cells/axle_lsup_1/axle_lsup_1.cdl"))
GDS_DAMAGE = ROOT / "tests/faults/gds_damage.py"
CDL_DAMAGE = ROOT / "tests/faults/cdl_damage.py"
STUB = ROOT / "tests/cases/lvs_stub_deck.py"

# The kit deck compares W and L within a relative 1e-6: measured with
# sg13g2_inv_1 (W 740n: 740.00073n matches, 740.00075n does not; W 1.12u:
# 1.1200011u matches, 1.1200012u does not).  Cases sit 3 % inside / outside it.
W_INSIDE = 0.97e-6
W_PAST = 1.03e-6


def damage_gds(kind, dst, *extra):
    subprocess.run([sys.executable, str(GDS_DAMAGE), kind, str(GDS), str(dst), "--cell", CELL,
                    *extra], check=True)
    return dst


def damage_cdl(kind, dst, *extra):
    subprocess.run([sys.executable, str(CDL_DAMAGE), kind, str(CDL), str(dst), "--cell", CELL,
                    *extra], check=True)
    return dst


def need_gds():
    """A missing cell GDS fails the test that needs it (never a skip)."""
    assert GDS.is_file(), f"cell GDS missing: {GDS} (build it first; a missing input fails)"
    return GDS


@pytest.fixture
def ports():
    """Expected port order: the hand schematic's .SUBCKT line, read before any damage."""
    return lvs.subckt_ports(CDL, CELL)


@pytest.fixture(scope="module")
def good_run(tmp_path_factory):
    if not GDS.is_file():
        return None, None
    run_dir = tmp_path_factory.mktemp("lvs_good")
    return run_dir, lvs.run_lvs(GDS, CDL, CELL, run_dir, ports=lvs.subckt_ports(CDL, CELL))


def test_cell_and_wrapper_pass(good_run):
    need_gds()
    _, verdict = good_run
    assert verdict.ok, verdict.summary()


def first_device_w_nm():
    import klayout.db as db

    netlist = db.Netlist()
    netlist.read(str(CDL), db.NetlistSpiceReader())
    device = next(netlist.circuit_by_name(CELL.upper()).each_device())
    return device.parameter("W") * 1000.0


@pytest.mark.parametrize("factor,ok", [
    (1 + W_INSIDE, True), (1 - W_INSIDE, True),     # just inside, both sides
    (1 + W_PAST, False), (1 - W_PAST, False),       # just past, both sides
])
def test_w_tolerance(ports, tmp_path, factor, ok):
    need_gds()
    w = f"{first_device_w_nm() * factor:.6f}n"
    cdl = damage_cdl("w", tmp_path / "w.cdl", "--w", w)
    verdict = lvs.run_lvs(GDS, cdl, CELL, tmp_path / "run", ports=ports)
    assert verdict.ok == ok, f"w={w}\n{verdict.summary()}"
    if not ok:
        assert verdict.counts.get("cell.devices", 0) >= 1, verdict.summary()


def test_port_swap_fails_in_wrapper_only(ports, tmp_path):
    need_gds()
    cdl = damage_cdl("swap_ports", tmp_path / "swap.cdl", "--ports", f"{ports[0]},{ports[1]}")
    verdict = lvs.run_lvs(GDS, cdl, CELL, tmp_path / "run", ports=ports)
    assert not verdict.ok
    assert not [k for k in verdict.counts if k.startswith("cell.")], verdict.summary()
    assert [k for k in verdict.counts if k.startswith("wrapper.")], verdict.summary()


def test_port_order_not_matching_subckt_fails(ports, tmp_path):
    need_gds()
    verdict = lvs.run_lvs(GDS, CDL, CELL, tmp_path / "run", ports=ports[:-1] + ["NOKIT_PIN"])
    assert not verdict.ok


@pytest.mark.parametrize("kind", ["remove_only_contact", "cut_inner_node"])
def test_damaged_layout_fails(ports, tmp_path, kind):
    need_gds()
    bad = damage_gds(kind, tmp_path / f"{CELL}.gds")
    verdict = lvs.run_lvs(bad, CDL, CELL, tmp_path / "run", ports=ports)
    assert not verdict.ok
    assert [k for k in verdict.counts if k.startswith("cell.")], verdict.summary()


def test_one_pin_label_dropped_fails(ports, tmp_path):
    """One pin loses its label while the others keep theirs."""
    need_gds()
    bad = damage_gds("drop_label", tmp_path / f"{CELL}.gds", "--label", ports[0])
    verdict = lvs.run_lvs(bad, CDL, CELL, tmp_path / "run", ports=ports)
    assert not verdict.ok
    assert verdict.counts.get("cell.pins", 0) >= 1, verdict.summary()


@pytest.mark.parametrize("kind", ["truncate", "empty"])
def test_garbled_gds_fails(ports, tmp_path, kind):
    need_gds()
    bad = damage_gds(kind, tmp_path / f"{CELL}.gds")
    verdict = lvs.run_lvs(bad, CDL, CELL, tmp_path / "run", ports=ports)
    assert not verdict.ok


def test_garbled_or_missing_cdl_fails(ports, tmp_path):
    need_gds()
    empty = tmp_path / "empty.cdl"
    empty.write_text("")
    # cut the file in the middle of the cell's own subcircuit
    text = CDL.read_text()
    start = text.upper().index(f".SUBCKT {CELL.upper()} ")
    end = text.upper().index(".ENDS", start)
    garbled = tmp_path / "garbled.cdl"
    garbled.write_text(text[: (start + end) // 2])
    for cdl in (empty, garbled, tmp_path / "absent.cdl"):
        verdict = lvs.run_lvs(GDS, cdl, CELL, tmp_path / f"run_{cdl.stem}", ports=ports)
        assert not verdict.ok, cdl


def stub_run(good_run, tmp_path, monkeypatch, mode, step=None):
    need_gds()
    source, _ = good_run
    monkeypatch.setenv("AXLE_STUB_SOURCE", str(source))
    monkeypatch.setenv("AXLE_STUB_MODE", mode)
    if step:
        monkeypatch.setenv("AXLE_STUB_STEP", step)
    return lvs.run_lvs(GDS, CDL, CELL, tmp_path / "run", ports=lvs.subckt_ports(CDL, CELL),
                       deck=STUB)


def test_stub_copy_passes(good_run, tmp_path, monkeypatch):
    verdict = stub_run(good_run, tmp_path, monkeypatch, "copy")
    assert verdict.ok, verdict.summary()


@pytest.mark.parametrize("step", ["cell", "wrapper"])
@pytest.mark.parametrize("mode,term", [
    ("crash", "exited with 1"),
    ("exit_nonzero", "exited with 3"),
    ("no_lvsdb", "no .lvsdb"),
    ("log_no_match", "lacks"),
    ("lvsdb_error", "planted compare error"),
])
def test_stub_breaks_one_term_fails(good_run, tmp_path, monkeypatch, mode, term, step):
    verdict = stub_run(good_run, tmp_path, monkeypatch, mode, step)
    assert not verdict.ok
    assert any(r.startswith(step) and term in r for r in verdict.reasons), verdict.summary()


def test_missing_deck_fails(ports, tmp_path):
    need_gds()
    verdict = lvs.run_lvs(GDS, CDL, CELL, tmp_path / "run", ports=ports, deck=tmp_path / "no.py")
    assert not verdict.ok
