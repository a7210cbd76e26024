"""Extraction gate (axle.signoff.pex): the cell's GDS extracts with kpex into a
netlist with the schematic's 18 MOS devices and parasitic capacitors, and
every way the extraction can be unusable fails.

The cell's GDS is taken from $AXLE_GDS (default build/gds/axle_lsup_1.gds);
a missing GDS fails these tests.  A kit cell, read in place from the kit's
GDS, checks the tool chain on its own.
"""

import common
import os
import shutil
from pathlib import Path

import pytest

from axle import kit
from axle.signoff import pex

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
CELL = "axle_lsup_1"
SCHEMATIC = REPO / "cells" / CELL / ("%s.cdl" % CELL)
GDS = Path(os.environ.get("AXLE_GDS", REPO / "build" / "gds" / ("%s.gds" % CELL)))
KIT_STDCELL = kit.stdcell()
KIT_GDS = KIT_STDCELL / "gds" / "sg13g2_stdcell.gds"
KIT_CDL = KIT_STDCELL / "cdl" / "sg13g2_stdcell.cdl"
KIT_CELL = "sg13g2_inv_1"
SCHEMATIC_MOS = 18


def _load_case(name):
    return common.load(CASES / ("%s.py" % name))


damage = _load_case("pex_damage")


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """(netlist path, facts) of the cell's GDS; fails when the GDS is missing."""
    if not GDS.is_file():
        pytest.fail("cell GDS %s is missing (set AXLE_GDS or build it)" % GDS)
    out = tmp_path_factory.mktemp("pex") / ("%s.spice" % CELL)
    facts = pex.extract(GDS, CELL, out, SCHEMATIC)
    return out, facts


@pytest.fixture(scope="module")
def kit_extracted(tmp_path_factory):
    out = tmp_path_factory.mktemp("kitpex") / ("%s.spice" % KIT_CELL)
    facts = pex.extract(KIT_GDS, KIT_CELL, out, KIT_CDL)
    return out, facts


def test_schematic_has_18_mos():
    netlist = pex.read_netlist(SCHEMATIC)
    assert sum(pex.mos_counts(pex.find_circuit(netlist, CELL)).values()) == SCHEMATIC_MOS


def test_cell_extracts_with_schematic_devices_and_capacitors(extracted):
    out, facts = extracted
    assert facts["devices_extracted"] == SCHEMATIC_MOS == facts["devices_schematic"]
    assert facts["mos_fingers_extracted"] == facts["mos_fingers_schematic"]
    assert facts["capacitors"] > 0 and facts["capacitance_total_fF"] > 0
    assert {p.upper() for p in facts["ports"]} == {"A", "X", "VDD", "VDDL", "VSS"}
    assert out.with_suffix(".pex.json").is_file()
    text = out.read_text().lower()
    assert "sg13_lv_nmos" in text and "sg13_lv_pmos" in text
    print("extracted %s: %s" % (CELL, facts))


def test_cell_netlist_without_capacitors_fails(extracted, tmp_path):
    out, _ = extracted
    bad = tmp_path / "no_caps.spice"
    damage.strip_capacitors(out, bad)
    with pytest.raises(pex.PexError, match="no parasitic capacitor"):
        pex.check_extracted(bad, CELL, SCHEMATIC)


def test_cell_netlist_missing_a_device_fails(extracted, tmp_path):
    out, _ = extracted
    bad = tmp_path / "one_less.spice"
    damage.drop_one_device(out, bad)
    with pytest.raises(pex.PexError, match="MOS fingers per model"):
        pex.check_extracted(bad, CELL, SCHEMATIC)


def test_kit_cell_extracts_in_place(kit_extracted):
    out, facts = kit_extracted
    assert facts["devices_extracted"] == facts["devices_schematic"] == 2
    assert facts["capacitors"] > 0


def test_fingered_kit_cell_counts_fingers(tmp_path):
    # sg13g2_buf_4's schematic has ng=4 and ng=2 devices; kpex writes one per finger
    facts = pex.extract(KIT_GDS, "sg13g2_buf_4", tmp_path / "buf4.spice", KIT_CDL)
    assert facts["devices_schematic"] == 4 and facts["devices_extracted"] == 11
    assert facts["mos_fingers_extracted"] == facts["mos_fingers_schematic"] == {
        "SG13_LV_NMOS": 5, "SG13_LV_PMOS": 6}


def test_kit_netlist_without_capacitors_fails(kit_extracted, tmp_path):
    out, _ = kit_extracted
    bad = tmp_path / "no_caps.spice"
    assert damage.strip_capacitors(out, bad) > 0
    with pytest.raises(pex.PexError, match="no parasitic capacitor"):
        pex.check_extracted(bad, KIT_CELL, KIT_CDL)


def test_kit_netlist_missing_a_device_fails(kit_extracted, tmp_path):
    out, _ = kit_extracted
    bad = tmp_path / "one_less.spice"
    damage.drop_one_device(out, bad)
    with pytest.raises(pex.PexError, match="MOS fingers per model"):
        pex.check_extracted(bad, KIT_CELL, KIT_CDL)


def test_extra_device_fails(tmp_path):
    # the schematic against itself plus one more NMOS: counts differ
    text = SCHEMATIC.read_text().replace(
        ".ENDS", "MEXTRA X A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1\nC1 X VSS 1f\n.ENDS")
    bad = tmp_path / "extra.cdl"
    bad.write_text(text)
    with pytest.raises(pex.PexError, match="MOS fingers per model"):
        pex.check_extracted(bad, CELL, SCHEMATIC)


def test_schematic_as_extraction_has_no_capacitors():
    # the hand schematic holds the devices but no parasitics: rejected
    with pytest.raises(pex.PexError, match="no parasitic capacitor"):
        pex.check_extracted(SCHEMATIC, CELL, SCHEMATIC)


def test_garbled_netlist_fails(tmp_path):
    bad = tmp_path / "garbled.spice"
    bad.write_text(".SUBCKT axle_lsup_1 A X VDD VDDL VSS\nX$1 X A sg13_lv_nmos w=1u\n.ENDS\n")
    with pytest.raises(pex.PexError):
        pex.check_extracted(bad, CELL, SCHEMATIC)


def test_wrong_cell_name_fails(kit_extracted):
    out, _ = kit_extracted
    with pytest.raises(pex.PexError, match="no subcircuit"):
        pex.check_extracted(out, "sg13g2_nokit_1", KIT_CDL)


def test_missing_gds_fails(tmp_path):
    out = tmp_path / "x.spice"
    rc = pex.main(["--gds", str(tmp_path / "absent.gds"), "--cell", CELL, "--out", str(out)])
    assert rc == 1 and not out.exists()


def test_missing_kpex_fails(tmp_path):
    out = tmp_path / "x.spice"
    rc = pex.main(["--gds", str(KIT_GDS), "--cell", KIT_CELL, "--out", str(out),
                   "--schematic", str(KIT_CDL), "--kpex", str(tmp_path / "no_kpex")])
    assert rc == 1 and not out.exists()


def test_crashing_kpex_fails(tmp_path):
    out = tmp_path / "x.spice"
    rc = pex.main(["--gds", str(KIT_GDS), "--cell", KIT_CELL, "--out", str(out),
                   "--schematic", str(KIT_CDL), "--kpex", shutil.which("false")])
    assert rc == 1 and not out.exists()


def test_cell_absent_from_gds_fails(tmp_path):
    out = tmp_path / "x.spice"
    rc = pex.main(["--gds", str(KIT_GDS), "--cell", "sg13g2_nokit_1", "--out", str(out),
                   "--schematic", str(KIT_CDL)])
    assert rc == 1 and not out.exists()


def test_garbled_gds_fails(tmp_path):
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"not a GDS stream\n" * 8)
    out = tmp_path / "x.spice"
    rc = pex.main(["--gds", str(junk), "--cell", CELL, "--out", str(out)])
    assert rc == 1 and not out.exists()
