"""Extraction gate (axle.signoff.pex), per cell of the list: the cell's GDS
extracts with kpex into a netlist whose MOS gate fingers and widths per model
are the hand schematic's (a schematic device of ng=4 is four extracted
one-finger devices) and which holds parasitic capacitors; every way the
extraction can be unusable fails.

The cell's GDS is common.gds(cell) (build/gds/<cell>.gds, or under
$AXLE_BUILD); a missing GDS fails these tests.  The device counts expected
come from the cell's schematic, read here on their own (axle.cells.device_sizes
and the CDL's device lines), not from a constant.  A kit cell, read in place
from the kit's GDS, checks the tool chain on its own.
"""

import shutil

import common
import pytest

from axle import cells, kit
from axle.signoff import pex

# each cell's extraction: the cells with the extraction view (tests/test_cells.py
# checks that no such cell is left out)
FOR_CELLS = common.has_view("extraction")

KIT_STDCELL = kit.stdcell()
KIT_GDS = KIT_STDCELL / "gds" / "sg13g2_stdcell.gds"
KIT_CDL = KIT_STDCELL / "cdl" / "sg13g2_stdcell.cdl"
KIT_CELL = "sg13g2_inv_1"
MODELS = {"sg13_lv_nmos": "SG13_LV_NMOS", "sg13_lv_pmos": "SG13_LV_PMOS"}

damage = common.load(common.CASES / "pex_damage.py")


def schematic_devices(cell):
    """{device name: model} from the CDL text's device lines."""
    out = {}
    for line in cell.cdl.read_text().splitlines():
        words = line.split()
        if words and words[0][:1] in "Mm":
            out[words[0].upper()] = MODELS[words[5].lower()]
    return out


def schematic_fingers(cell):
    """{model: fingers (ng summed)} from axle.cells.device_sizes (all m=1)."""
    models = schematic_devices(cell)
    fingers = {}
    for name, (_, _, ng) in cells.device_sizes(cell).items():
        fingers[models[name]] = fingers.get(models[name], 0) + ng
    return fingers


def schematic_widths(cell):
    """{model: gate width in um (W summed; W is a device's total over its
    fingers, all m=1)} from axle.cells.device_sizes."""
    models = schematic_devices(cell)
    widths = {}
    for name, (w, _, _) in cells.device_sizes(cell).items():
        widths[models[name]] = widths.get(models[name], 0.0) + w
    return widths


@pytest.fixture(scope="module")
def extracted(cell, tmp_path_factory):
    """(netlist path, facts) of the cell's GDS; fails when the GDS is missing."""
    gds = common.need(common.gds(cell), "cell GDS")
    out = tmp_path_factory.mktemp("pex_%s" % cell.name) / ("%s.spice" % cell.name)
    facts = pex.extract(gds, cell.name, out)
    return out, facts


@pytest.fixture(scope="module")
def kit_extracted(tmp_path_factory):
    out = tmp_path_factory.mktemp("kitpex") / ("%s.spice" % KIT_CELL)
    facts = pex.extract(KIT_GDS, KIT_CELL, out, KIT_CDL)
    return out, facts


def test_schematic_devices_and_fingers(cell):
    netlist = pex.read_netlist(cell.cdl)
    circuit = pex.find_circuit(netlist, cell.name)
    assert sum(pex.mos_counts(circuit).values()) == len(schematic_devices(cell)) > 0
    # a device of ng=4 is four fingers (axle_lsup_4's MPO/MNO)
    assert pex.mos_fingers(circuit) == schematic_fingers(cell)


def test_default_schematic_is_the_cells(cell):
    assert pex.schematic_of(cell.name) == cell.cdl
    with pytest.raises(pex.PexError, match="no schematic"):
        pex.schematic_of("axle_nokit_1")


def test_cell_extracts_with_schematic_devices_and_capacitors(cell, extracted):
    out, facts = extracted
    fingers = schematic_fingers(cell)
    # kpex writes one device per finger
    assert facts["devices_schematic"] == len(schematic_devices(cell))
    assert facts["devices_extracted"] == sum(fingers.values())
    assert facts["mos_fingers_extracted"] == facts["mos_fingers_schematic"] == fingers
    widths = schematic_widths(cell)
    assert facts["mos_width_um_schematic"] == pytest.approx(widths, abs=pex.WIDTH_TOL_UM)
    assert facts["mos_width_um_extracted"] == pytest.approx(widths, abs=pex.WIDTH_TOL_UM)
    assert facts["schematic"] == str(cell.cdl)
    assert facts["capacitors"] > 0 and facts["capacitance_total_fF"] > 0
    assert {p.upper() for p in facts["ports"]} == {p.upper() for p in cell.ports}
    assert out.with_suffix(".pex.json").is_file()
    text = out.read_text().lower()
    assert "sg13_lv_nmos" in text and "sg13_lv_pmos" in text
    print("extracted %s: %s" % (cell.name, facts))


def test_cell_netlist_without_capacitors_fails(cell, extracted, tmp_path):
    out, _ = extracted
    bad = tmp_path / "no_caps.spice"
    damage.strip_capacitors(out, bad)
    with pytest.raises(pex.PexError, match="no parasitic capacitor"):
        pex.check_extracted(bad, cell.name, cell.cdl)


def test_cell_netlist_missing_a_device_fails(cell, extracted, tmp_path):
    out, _ = extracted
    bad = tmp_path / "one_less.spice"
    damage.drop_one_device(out, bad)
    with pytest.raises(pex.PexError, match="MOS fingers per model"):
        pex.check_extracted(bad, cell.name, cell.cdl)


@pytest.mark.parametrize("by_um", [0.005, -0.005])
def test_cell_netlist_with_a_wrong_width_fails(cell, extracted, tmp_path, by_um):
    # one drawing-grid step narrower or wider, fingers unchanged
    out, _ = extracted
    bad = tmp_path / "width.spice"
    damage.narrow_one_device(out, bad, by_um)
    with pytest.raises(pex.PexError, match="gate width per model"):
        pex.check_extracted(bad, cell.name, cell.cdl)


def test_kit_cell_extracts_in_place(kit_extracted):
    out, facts = kit_extracted
    assert facts["devices_extracted"] == facts["devices_schematic"] == 2
    assert facts["capacitors"] > 0


def test_fingered_kit_cell_counts_fingers(tmp_path):
    # sg13g2_buf_4's schematic has ng=4 and ng=2 devices (w: the total over
    # the fingers); kpex writes one per finger
    facts = pex.extract(KIT_GDS, "sg13g2_buf_4", tmp_path / "buf4.spice", KIT_CDL)
    assert facts["devices_schematic"] == 4 and facts["devices_extracted"] == 11
    assert facts["mos_fingers_extracted"] == facts["mos_fingers_schematic"] == {
        "SG13_LV_NMOS": 5, "SG13_LV_PMOS": 6}
    assert facts["mos_width_um_schematic"] == pytest.approx(
        {"SG13_LV_NMOS": 0.74 + 2.96, "SG13_LV_PMOS": 4.48 + 1.68})
    assert facts["mos_width_um_extracted"] == pytest.approx(facts["mos_width_um_schematic"],
                                                            abs=pex.WIDTH_TOL_UM)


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


def test_width_just_inside_the_tolerance_passes(cell, tmp_path):
    # the schematic against itself with one device 0.5 nm narrower: below
    # the drawing grid, inside WIDTH_TOL_UM; 2 nm is past it
    net = tmp_path / "sch.spice"
    net.write_text(cell.cdl.read_text().replace(".ENDS", "C1 %s %s 1f\n.ENDS"
                                                % (cell.outputs[0].name, cell.pins_of("ground")[0].name)))
    ok = tmp_path / "inside.spice"
    damage.narrow_one_device(net, ok, pex.WIDTH_TOL_UM / 2)
    pex.check_extracted(ok, cell.name, cell.cdl)
    bad = tmp_path / "past.spice"
    damage.narrow_one_device(net, bad, pex.WIDTH_TOL_UM * 2)
    with pytest.raises(pex.PexError, match="gate width per model"):
        pex.check_extracted(bad, cell.name, cell.cdl)


def test_extra_device_fails(cell, tmp_path):
    # the schematic against itself plus one more NMOS: counts differ
    out, inp = cell.outputs[0].name, cell.inputs[0].name
    gnd = cell.pins_of("ground")[0].name
    text = cell.cdl.read_text()
    assert text.count(".ENDS") == 1
    text = text.replace(".ENDS", "MEXTRA %s %s %s %s sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1\n"
                                 "C1 %s %s 1f\n.ENDS" % (out, inp, gnd, gnd, out, gnd))
    bad = tmp_path / "extra.cdl"
    bad.write_text(text)
    with pytest.raises(pex.PexError, match="MOS fingers per model"):
        pex.check_extracted(bad, cell.name, cell.cdl)


def test_schematic_as_extraction_has_no_capacitors(cell):
    # the hand schematic holds the devices but no parasitics: rejected
    with pytest.raises(pex.PexError, match="no parasitic capacitor"):
        pex.check_extracted(cell.cdl, cell.name, cell.cdl)


def test_garbled_netlist_fails(cell, tmp_path):
    bad = tmp_path / "garbled.spice"
    out, inp = cell.outputs[0].name, cell.inputs[0].name
    bad.write_text(".SUBCKT %s %s\nX$1 %s %s sg13_lv_nmos w=1u\n.ENDS\n"
                   % (cell.name, " ".join(cell.ports), out, inp))
    with pytest.raises(pex.PexError):
        pex.check_extracted(bad, cell.name, cell.cdl)


def test_wrong_cell_name_fails(kit_extracted):
    out, _ = kit_extracted
    with pytest.raises(pex.PexError, match="no subcircuit"):
        pex.check_extracted(out, "sg13g2_nokit_1", KIT_CDL)


def test_missing_gds_fails(cell, tmp_path):
    out = tmp_path / "x.spice"
    rc = pex.main(["--gds", str(tmp_path / "absent.gds"), "--cell", cell.name, "--out", str(out)])
    assert rc == 1 and not out.exists()


def test_cell_without_description_or_schematic_fails(tmp_path):
    # a cell that is not in the list has no default schematic
    out = tmp_path / "x.spice"
    out.write_text("stale\n")
    rc = pex.main(["--gds", str(KIT_GDS), "--cell", KIT_CELL, "--out", str(out)])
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


def test_garbled_gds_fails(cell, tmp_path):
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"not a GDS stream\n" * 8)
    out = tmp_path / "x.spice"
    rc = pex.main(["--gds", str(junk), "--cell", cell.name, "--out", str(out)])
    assert rc == 1 and not out.exists()
