"""Post-extraction functional gate and VDDL sweep (axle.signoff.postlayout),
per cell of the list without a clock pin (the shifters; a clocked cell's
gate is tests/test_postlayout_flop.py's).

The gate's own run: the cell's extracted netlist (common.pex(cell),
build/pex/<cell>.spice or under $AXLE_BUILD) is compared in ngspice, at the
tt and sf corners, with the cell's module in the project's Verilog model
($AXLE_VERILOG, default lib/axle.v); the netlist, the model or the cell's
module missing fails.  Planted faults: the output stuck high (a copy with
every output NMOS finger's gate on VSS) fails at both corners; a VDDL just
below the limiting corner's minimum fails that corner only and the gate;
garbled, missing or crashing inputs fail.  The gate's logic (thresholds,
comparison, verdict, reductions) is also checked on synthetic values, and on
the cell's hand schematic with a stand-in model written from the cell's
description (tests/cases/post_buffer_model.py).  Pin names and roles come
from the description; one test renames them to show it.
"""

import contextlib
import dataclasses
import io
import json
import os
import re
import shutil
from pathlib import Path

import common
import numpy as np
import pytest

from axle import cells
from axle.char import ngspice as ng
from axle.signoff import pex, postlayout as pl


def FOR_CELLS(cell):
    """The post-layout gate of the cells with the extraction view and no clock
    pin (a clocked cell's is tests/test_postlayout_flop.py)."""
    return "extraction" in cell.views and not common.clocked(cell)


MODEL = Path(os.environ.get("AXLE_VERILOG", common.LIB / "axle.v"))
BROKEN_MODEL = common.CASES / "post_broken_model.v"
TT, SF = pl.CORNERS["tt"], pl.CORNERS["sf"]

stuck = common.load(common.CASES / "post_fault_mno_gate_vss.py")
stand_in = common.load(common.CASES / "post_buffer_model.py")


def _by_corner(results):
    return {r.corner: r for r in results}


def _pin(cell, role):
    (pin,) = cell.pins_of(role)
    return pin.name


def _subckt_line(cell):
    line = ".SUBCKT %s %s" % (cell.name, " ".join(cell.ports))
    assert line in cell.cdl.read_text(), line
    return line


def output_nmos_fingers(cell):
    """(devices, fingers) of the schematic's NMOS with drain or source on the output."""
    netlist = pex.read_netlist(cell.cdl)
    circuit = pex.find_circuit(netlist, cell.name)
    out = _pin(cell, "data output").upper()
    devices = fingers = 0
    for dev in circuit.each_device():
        if dev.device_class().name.upper() != "SG13_LV_NMOS":
            continue
        nets = {dev.net_for_terminal(t).name.upper() for t in ("D", "S")}
        if out in nets:
            devices += 1
            fingers += int(dev.parameter("NG") * dev.parameter("M"))
    return devices, fingers


def schematic_netlist(cell, path):
    """The hand schematic with its devices as X instances (the damage's input form)."""
    path.write_text(ng.for_ngspice(cell.cdl.read_text()))
    return path


# --- the gate on the extracted netlist ----------------------------------------

@pytest.fixture(scope="module")
def extracted(cell):
    return common.need(common.pex(cell), "extracted netlist")


@pytest.fixture(scope="module")
def model(cell):
    # MODEL: $AXLE_VERILOG or lib/axle.v (build lib first)
    return common.verilog_model(cell, MODEL)


@pytest.fixture(scope="module")
def swept(cell, extracted, model, tmp_path_factory):
    """The sweep command's printout and JSON report on the extracted netlist."""
    return common.run_sweep(cell, extracted, model, tmp_path_factory.mktemp("sweep_%s" % cell.name))


def test_gate_passes_on_extracted_netlist(swept):
    # the sweep command ran the gate first, at the library's VDDL
    _, _, report = swept
    gate = report["gate"]
    for r in gate["results"]:
        print(r)
    assert gate["ok"], gate["reasons"]
    assert gate["vddl"] == pl.VDDL_GATE
    assert sorted(r["corner"] for r in gate["results"]) == ["sf", "tt"]


def test_stuck_output_fails_at_both_corners_extracted(cell, extracted, model, tmp_path):
    # one extracted instance per finger: every finger of the output NMOS is rewired
    _, fingers = output_nmos_fingers(cell)
    bad = tmp_path / "stuck.spice"
    assert stuck.damage(extracted, bad, _pin(cell, "data output"), _pin(cell, "ground")) == fingers
    ok, reasons, results, _ = pl.gate(bad, model, tmp_path / "run", cell=cell.name)
    assert not ok and len(results) == 2, reasons
    for r in results:
        assert not r.ok and "sample" in r.reason, r
        assert set(r.samples) == {"1"}, r


def test_sweep_prints_use_case_1_figures(cell, swept):
    rc, text, report = swept
    assert rc == 0, text
    assert report["cell"] == cell.name and 0 < report["sweep_runs"] <= pl.MAX_SWEEP_RUNS
    assert "Use case 1 figures of %s" % cell.name in text
    for name in ("tt", "sf"):
        row = [l for l in text.splitlines() if l.strip().startswith(name + " ")
               and " ps " in l]
        assert len(row) == 1, text
        f = report["figures"][name]
        assert 0 < f["delay_rise_s"] < pl.HALF_PERIOD_S and 0 < f["delay_fall_s"] < pl.HALF_PERIOD_S
        assert f["energy_per_transition_J"] > 0 and f["static_power_W"] > 0


def test_sweep_minimum_is_bracketed(swept):
    """Each corner's minimum works and the fine step below it does not."""
    _, text, report = swept
    for name in ("tt", "sf"):
        least = report["sweep"][name]["least"]
        points = {float(v): ok for v, ok in report["sweep"][name]["points"].items()}
        assert least is not None and least <= pl.VDDL_GATE, text
        assert points[least] is True
        below = round(least - pl.VDDL_FINE, 6)
        if least > pl.VDDL_LO + 1e-9:
            assert points[below] is False, (name, least, points)
        assert all(ok for v, ok in points.items() if v >= least)


def test_gate_just_below_the_minimum_fails(cell, swept, extracted, model, tmp_path):
    """Just past the limit: 10 mV under the higher corner minimum fails that corner."""
    _, _, report = swept
    minima = {n: report["sweep"][n]["least"] for n in ("tt", "sf")}
    worst = pl.worst_minimum(minima)
    if worst <= pl.VDDL_LO + 1e-9:
        pytest.fail("minimum at the sweep's bottom; no VDDL below it was tried")
    vddl = round(worst - pl.VDDL_FINE, 6)
    ok, reasons, results, _ = pl.gate(extracted, model, tmp_path, vddl=vddl, cell=cell.name)
    assert not ok
    limiting = [n for n, v in minima.items() if v == worst]
    for name in limiting:
        assert not _by_corner(results)[name].ok, reasons
    # the other corner, if its minimum is lower, still passes: one item fails alone
    for name in set(minima) - set(limiting):
        if minima[name] <= vddl:
            assert _by_corner(results)[name].ok, reasons


def test_gate_at_the_minimum_passes(cell, swept, extracted, model, tmp_path):
    _, _, report = swept
    worst = pl.worst_minimum({n: report["sweep"][n]["least"] for n in ("tt", "sf")})
    ok, reasons, _, _ = pl.gate(extracted, model, tmp_path, vddl=worst, cell=cell.name)
    assert ok, reasons


# --- the gate's machinery on the hand schematic --------------------------------

@pytest.fixture(scope="module")
def buffer_model(cell, tmp_path_factory):
    """Stand-in model: the cell's module (output = input, 0.1 ns) among a
    decoy module of another name whose output is inverted."""
    path = tmp_path_factory.mktemp("model_%s" % cell.name) / "stand_in.v"
    return stand_in.write(path, [stand_in.for_cell(cell, name="axle_decoy_1", invert=True),
                                 stand_in.for_cell(cell)])


def test_gate_passes_on_schematic(cell, buffer_model, tmp_path):
    ok, reasons, results, figs = pl.gate(cell.cdl, buffer_model, tmp_path, with_figures=True,
                                         cell=cell)
    assert ok, reasons
    for name in ("tt", "sf"):
        f = figs[name]
        assert 0 < f["delay_rise_s"] < 100e-9 and 0 < f["delay_fall_s"] < 100e-9
        assert f["energy_per_transition_J"] > 0
        assert f["static_power_a0_W"] > 0 and f["static_power_a1_W"] > 0


def test_cli_writes_its_report_under_the_workdir(cell, buffer_model, tmp_path):
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        rc = pl.main(["gate", "--cell", cell.name, "--netlist", str(cell.cdl),
                      "--verilog", str(buffer_model), "--workdir", str(tmp_path)])
    assert rc == 0, buf.getvalue()
    assert (tmp_path / "gate.txt").read_text() == buf.getvalue()
    assert "GATE PASS %s" % cell.name in buf.getvalue()
    assert json.loads((tmp_path / "gate.json").read_text())["cell"] == cell.name


def test_cli_needs_a_cell(cell, buffer_model, tmp_path):
    with pytest.raises(SystemExit), contextlib.redirect_stderr(io.StringIO()):
        pl.main(["gate", "--netlist", str(cell.cdl), "--verilog", str(buffer_model),
                 "--workdir", str(tmp_path)])
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        rc = pl.main(["gate", "--cell", "axle_nokit_1", "--netlist", str(cell.cdl),
                      "--verilog", str(buffer_model), "--workdir", str(tmp_path)])
    assert rc == 1 and "GATE FAIL" in buf.getvalue()


def test_the_cells_module_is_picked_by_name(cell, buffer_model, tmp_path):
    # the decoy inverts; the samples follow the cell's own module
    assert pl.verilog_expected(buffer_model, pl.STIMULUS, tmp_path / "own", cell.name) == [
        str(v) for v in pl.STIMULUS]
    decoy = dataclasses.replace(cell, name="axle_decoy_1")
    assert pl.verilog_expected(buffer_model, (0, 1, 1, 0), tmp_path / "decoy", decoy) == [
        "1", "0", "0", "1"]


def test_model_without_the_cells_module_fails(cell, tmp_path):
    other = stand_in.write(tmp_path / "other.v", [stand_in.for_cell(cell, name="axle_nokit_1")])
    ok, reasons, _, _ = pl.gate(cell.cdl, other, tmp_path / "run", cell=cell.name)
    assert not ok and "iverilog failed" in reasons[0] and cell.name in reasons[0], reasons


def test_pins_come_from_the_description(cell, tmp_path):
    # input and output renamed in a copy of the description, the schematic and the model
    inp, out = _pin(cell, "data input"), _pin(cell, "data output")
    renamed = {inp: "DIN", out: "ZOUT"}
    pins = tuple(dataclasses.replace(p, name=renamed.get(p.name, p.name)) for p in cell.pins)
    other = dataclasses.replace(cell, pins=pins, function={"ZOUT": "DIN"})
    text = cell.cdl.read_text()
    words = _subckt_line(cell).split()
    text = text.replace(_subckt_line(cell), " ".join(words[:2] + [renamed.get(w, w) for w in words[2:]]))
    text = re.sub(r"(?m)^(M\S+(?: \S+){3}) ", lambda m: " ".join(
        renamed.get(w, w) for w in m.group(1).split()) + " ", text)
    net = tmp_path / "renamed.cdl"
    net.write_text(text)
    assert pl.netlist_ports(net, other) == [renamed.get(p, p) for p in cell.ports]
    model = stand_in.write(tmp_path / "renamed.v", [stand_in.for_cell(other)])
    b = pl.bench(other)
    assert (b.data_input, b.data_output) == ("DIN", "ZOUT")
    assert pl.bench(b) is b
    # the gate takes the Bench as it is
    ok, reasons, _, _ = pl.gate(net, model, tmp_path / "run", cell=b)
    assert ok, reasons
    # the same netlist read with the cell's own pin names: ports unknown and missing
    ok, reasons, _, _ = pl.gate(net, model, tmp_path / "run2", cell=cell)
    assert not ok and "unknown" in reasons[0] and "missing" in reasons[0], reasons


@pytest.mark.parametrize("change", ["two inputs", "input in VDD", "output in VDDL", "no ground"])
def test_description_outside_the_family_shape_fails(cell, change, tmp_path):
    pins = list(cell.pins)
    inp = [i for i, p in enumerate(pins) if p.role == "data input"][0]
    out = [i for i, p in enumerate(pins) if p.role == "data output"][0]
    gnd = [i for i, p in enumerate(pins) if p.role == "ground"][0]
    vdd_domain = cell.pins_of("power")[0].domain
    vddl_domain = cell.pins_of("low supply")[0].domain
    if change == "two inputs":
        pins.append(dataclasses.replace(pins[inp], name="B"))
    elif change == "input in VDD":
        pins[inp] = dataclasses.replace(pins[inp], domain=vdd_domain)
    elif change == "output in VDDL":
        pins[out] = dataclasses.replace(pins[out], domain=vddl_domain)
    else:
        del pins[gnd]
    other = dataclasses.replace(cell, pins=tuple(pins))
    with pytest.raises(pl.GateError) as refused:
        pl.bench(other)
    # the gate stops at the description, before the netlist or the model
    ok, reasons, _, _ = pl.gate(cell.cdl, BROKEN_MODEL, tmp_path, cell=other)
    assert not ok and reasons == [str(refused.value)]


def test_unknown_cell_fails(tmp_path):
    ok, reasons, _, _ = pl.gate(tmp_path / "absent.spice", BROKEN_MODEL, tmp_path, cell="axle_nokit_1")
    assert not ok and "axle_nokit_1" in reasons[0]


def test_stuck_output_fails_at_both_corners_schematic(cell, buffer_model, tmp_path):
    net = schematic_netlist(cell, tmp_path / "sch.spice")
    bad = tmp_path / "stuck.spice"
    devices, _ = output_nmos_fingers(cell)
    assert stuck.damage(net, bad, _pin(cell, "data output"), _pin(cell, "ground")) == devices == 1
    ok, reasons, results, _ = pl.gate(bad, buffer_model, tmp_path / "run", cell=cell.name)
    assert not ok and len(results) == 2
    for r in results:
        assert not r.ok and "sample" in r.reason, r
        assert set(r.samples) == {"1"}


def test_missing_netlist_fails(cell, buffer_model, tmp_path):
    ok, reasons, results, _ = pl.gate(tmp_path / "absent.spice", buffer_model, tmp_path,
                                      cell=cell.name)
    assert not ok and "missing" in reasons[0]


def test_missing_model_fails(cell, tmp_path):
    ok, reasons, _, _ = pl.gate(cell.cdl, tmp_path / "absent.v", tmp_path, cell=cell.name)
    assert not ok and "missing" in reasons[0]


def test_broken_model_fails(cell, tmp_path):
    ok, reasons, _, _ = pl.gate(cell.cdl, BROKEN_MODEL, tmp_path, cell=cell.name)
    assert not ok and "iverilog failed" in reasons[0]


def test_netlist_without_the_cell_fails(cell, buffer_model, tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(cell.cdl.read_text().replace(cell.name, "axle_nokit_1"))
    ok, reasons, _, _ = pl.gate(other, buffer_model, tmp_path, cell=cell.name)
    assert not ok and "no subcircuit" in reasons[0]


def test_netlist_missing_a_port_fails(cell, buffer_model, tmp_path):
    low = _pin(cell, "low supply")
    line = _subckt_line(cell)
    bad = tmp_path / "noport.spice"
    bad.write_text(cell.cdl.read_text().replace(line, " ".join(w for w in line.split() if w != low)))
    ok, reasons, _, _ = pl.gate(bad, buffer_model, tmp_path, cell=cell.name)
    assert not ok and "missing ['%s']" % low.upper() in reasons[0], reasons


def test_substrate_port_is_tied_to_vss(cell, buffer_model, tmp_path):
    gnd = _pin(cell, "ground")
    ports = list(cell.ports)
    # port order shuffled and a substrate port, as kpex writes them
    reordered = ports[-1:] + ports[:-1]
    reordered.insert(len(reordered) - 1, "sub!")
    net = tmp_path / "sub.spice"
    text = cell.cdl.read_text().replace(_subckt_line(cell),
                                        ".SUBCKT %s %s" % (cell.name, " ".join(reordered)))
    bulk = " %s %s sg13_lv_nmos" % (gnd, gnd)
    assert text.count(bulk) >= 1
    net.write_text(text.replace(bulk, " %s sub! sg13_lv_nmos" % gnd))
    assert "SUB!" in [p.upper() for p in pl.netlist_ports(net, cell.name)]
    ok, reasons, _, _ = pl.gate(net, buffer_model, tmp_path / "run", cell=cell.name)
    assert ok, reasons


def test_unknown_port_fails(cell, tmp_path):
    line = _subckt_line(cell)
    bad = tmp_path / "extra_port.spice"
    bad.write_text(cell.cdl.read_text().replace(line, line + " nokit"))
    with pytest.raises(pl.GateError, match="unknown"):
        pl.netlist_ports(bad, cell.name)


def test_ngspice_crash_fails(cell, tmp_path):
    with pytest.raises(pl.GateError):
        pl.run_ngspice(tmp_path, cell.cdl, lambda nf: "* broken deck\n.include %s\nXBAD a b nokit\n.tran 1n 10n\n.end\n" % nf)


def test_ngspice_missing_fails(cell, buffer_model, tmp_path, monkeypatch):
    # iverilog and vvp stay reachable, ngspice does not
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for tool in ("iverilog", "vvp"):
        (bindir / tool).symlink_to(shutil.which(tool))
    monkeypatch.setenv("PATH", str(bindir))
    ok, reasons, results, _ = pl.gate(cell.cdl, buffer_model, tmp_path / "run", cell=cell.name)
    assert not ok and len(reasons) == 2
    assert all("ngspice not found" in r.reason for r in results)


def test_garbled_ngspice_output_fails(tmp_path):
    head = "time " + " ".join(pl.VECTORS) + "\n"
    good = head + "0 0 0 0 0\n1e-9 0 0 0 0\n"
    wrong = "time " + " ".join(pl.VECTORS[:1] + ("v(y)",) + pl.VECTORS[2:]) + "\n0 0 0 0 0\n"
    for name, text in [("empty", ""), ("header", wrong),
                       ("row", good + "2e-9 0 zz 0 0\n"), ("short", good + "2e-9 0 0\n"),
                       ("nan", good + "2e-9 0 nan 0 0\n"), ("nodata", head)]:
        path = tmp_path / ("%s.txt" % name)
        path.write_text(text)
        with pytest.raises(pl.GateError):
            pl.read_wrdata(path)
    path = tmp_path / "good.txt"
    path.write_text(good)
    assert len(pl.read_wrdata(path)["time"]) == 2


def test_verilog_expected_follows_the_stimulus(cell, buffer_model, tmp_path):
    assert pl.verilog_expected(buffer_model, pl.STIMULUS, tmp_path, cell.name) == [
        str(v) for v in pl.STIMULUS]
    assert pl.verilog_expected(buffer_model, (1, 0, 0, 1), tmp_path, cell.name) == [
        "1", "0", "0", "1"]


def test_stimulus_has_enough_toggles(cell, buffer_model):
    assert pl.toggles(pl.STIMULUS) >= 8
    assert pl.toggles((0, 1, 0)) == 2
    with pytest.raises(pl.GateError, match="toggles"):
        pl._prepare(cell.cdl, buffer_model, Path("/nonexistent"), (0, 1, 0, 1), cell.name)


# --- verdict logic on synthetic values ----------------------------------------

@pytest.mark.parametrize("corner", [TT, SF])
def test_classify_just_past_each_threshold(corner):
    vdd, eps = corner.vdd, 1e-6
    assert pl.classify(0.9 * vdd + eps, vdd) == "1"
    assert pl.classify(0.9 * vdd - eps, vdd) == "X"
    assert pl.classify(0.1 * vdd - eps, vdd) == "0"
    assert pl.classify(0.1 * vdd + eps, vdd) == "X"
    assert pl.classify(0.5 * vdd, vdd) == "X"


def test_compare_garbled_samples_fail():
    want = ["0", "1", "1", "0"]
    assert pl.compare(want, want)[0]
    assert not pl.compare(["0", "1", "0", "0"], want)[0]          # one flipped
    assert not pl.compare(["0", "1", "X", "0"], want)[0]          # one unknown
    assert not pl.compare(["0", "1", "1"], want)[0]               # one missing
    assert not pl.compare(want, ["0", "1", "x", "0"])[0]          # model unknown
    assert not pl.compare([], [])[0]


def _result(name, ok):
    return pl.CornerResult(name, 0.6, ok, "synthetic")


@pytest.mark.parametrize("failing", ["tt", "sf"])
def test_one_corner_failing_fails_the_gate(failing):
    results = [_result(n, n != failing) for n in ("tt", "sf")]
    ok, reasons = pl.gate_verdict(results)
    assert not ok and len(reasons) == 1 and reasons[0].startswith(failing)
    ok, _ = pl.gate_verdict(list(reversed(results)))
    assert not ok


def test_verdict_needs_every_corner():
    assert pl.gate_verdict([_result("tt", True), _result("sf", True)])[0]
    assert not pl.gate_verdict([_result("tt", True)])[0]
    assert not pl.gate_verdict([])[0]
    assert not pl.gate_verdict([_result("tt", True)], corners=())[0]


# --- reductions on unequal inputs, both orders ---------------------------------

def test_least_working_vddl_is_the_least():
    a = {0.30: True, 0.50: True, 0.40: True}
    b = {0.40: True, 0.50: True, 0.30: True}
    assert pl.least_working_vddl(a) == 0.30 == pl.least_working_vddl(b)
    # a gap: only the contiguous working range from the top counts
    assert pl.least_working_vddl({0.3: True, 0.4: False, 0.5: True}) == 0.5
    assert pl.least_working_vddl({0.5: True, 0.4: False, 0.3: True}) == 0.5
    assert pl.least_working_vddl({0.3: True, 0.5: False}) is None
    assert pl.least_working_vddl({}) is None


def test_worst_minimum_is_the_greatest():
    assert pl.worst_minimum({"tt": 0.27, "sf": 0.33}) == 0.33
    assert pl.worst_minimum({"sf": 0.33, "tt": 0.27}) == 0.33
    assert pl.worst_minimum({"tt": 0.33, "sf": 0.27}) == 0.33
    assert pl.worst_minimum({"tt": 0.27, "sf": None}) is None
    assert pl.worst_minimum({}) is None


def test_greatest_delay():
    assert pl.greatest([1e-9, 3e-9, 2e-9]) == 3e-9
    assert pl.greatest([3e-9, 1e-9]) == 3e-9
    with pytest.raises(pl.GateError):
        pl.greatest([])


def test_fine_points_lie_below_the_coarse_pass():
    assert pl.fine_points(0.30) == [0.29, 0.28, 0.27, 0.26]
    assert pl.fine_points(0.15) == []
    assert len(pl.grid(pl.VDDL_LO, pl.VDDL_HI, pl.VDDL_COARSE)) == 14
    assert pl.MAX_SWEEP_RUNS == 2 * (14 + 4)


def _synthetic_wave(corner, vddl, stimulus, rise_delay, fall_delay, p_static):
    """Input, output as ideal ramps with given delays; constant supply power p_static."""
    t = np.linspace(0, len(stimulus) * pl.HALF_PERIOD_S, 200001)
    a = np.interp(t, *zip(*[(float(x), float(y)) for x, y in
                            zip(pl.pwl(stimulus, vddl).split()[0::2], pl.pwl(stimulus, vddl).split()[1::2])]))
    pts = [(0.0, stimulus[0] * corner.vdd)]
    for start, value in pl.edge_times(stimulus):
        mid = start + pl.EDGE_S / 2 + (rise_delay if value else fall_delay)
        pts += [(mid - 10e-12, (1 - value) * corner.vdd), (mid + 10e-12, value * corner.vdd)]
    x = np.interp(t, *zip(*pts))
    i_vdd = np.full_like(t, -p_static / corner.vdd)
    return {"time": t, pl.V_IN: a, pl.V_OUT: x, "i(vdd)": i_vdd, "i(vddl)": np.zeros_like(t)}


def test_edge_figures_keep_rise_and_fall_apart():
    stim = pl.STIMULUS
    for rise, fall in ((1e-9, 3e-9), (3e-9, 1e-9)):
        wave = _synthetic_wave(TT, 0.6, stim, rise, fall, 1e-9)
        edges = pl.edge_figures(wave, TT, 0.6, stim, {0: 1e-9, 1: 1e-9})
        assert pl.greatest(d for d, _ in edges["rise"]) == pytest.approx(rise, abs=20e-12)
        assert pl.greatest(d for d, _ in edges["fall"]) == pytest.approx(fall, abs=20e-12)
        # constant power equal to the static power: no transition energy
        for e in [e for _, e in edges["rise"] + edges["fall"]]:
            assert abs(e) < 1e-20
        assert pl.spice_samples(wave, TT.vdd, len(stim)) == [str(v) for v in stim]


def test_edge_without_output_crossing_fails():
    stim = pl.STIMULUS
    wave = _synthetic_wave(TT, 0.6, stim, 1e-9, 1e-9, 0.0)
    wave[pl.V_OUT] = np.full_like(wave["time"], TT.vdd)
    with pytest.raises(pl.GateError, match="does not cross"):
        pl.edge_figures(wave, TT, 0.6, stim, {0: 0.0, 1: 0.0})


# --- the drawing's targets (cell.yaml targets) -----------------------------------
# Targets a cell's drawing misses today, each a row of UNMET.md with its figure.
# The test passes only while exactly these are missed: a target newly met or
# newly missed fails it, so UNMET.md cannot go stale.
MISSED_TARGETS = {
    "axle_lsup_1": {"delay_s": "listed miss `lsup-1-slow-edge`",
                    "energy_J": "listed miss `lsup-1-energy`"},
}


def test_targets_missed_are_the_listed_ones(cell, swept):
    _, text, report = swept
    got = {t["target"]: t for t in report.get("targets", [])}
    assert set(got) == set(cell.targets), text
    missed = {name for name, t in got.items() if not t["met"]}
    assert missed == set(MISSED_TARGETS.get(cell.name, {})), text


def _target_cell(**targets):
    # the first cell this gate applies to (the sweep that judges targets is its)
    first = next(c for c in cells.all_cells() if FOR_CELLS(c))
    return dataclasses.replace(first, targets=targets)


def _figs(rise, fall, energy):
    return {"tt": {"delay_rise_s": rise, "delay_fall_s": fall, "energy_per_transition_J": energy}}


def test_targets_judged_just_past_each_limit():
    c = _target_cell(delay_s=1.2e-9, energy_J=20e-15, min_vddl_tt_V=0.29, min_vddl_sf_V=0.35)
    ok = {n: m for n, _v, _l, m in pl.judge_targets(c, _figs(1.2e-9, 1.1e-9, 20e-15), {"tt": 0.29, "sf": 0.35})}
    assert all(ok.values()), ok
    for figs, minima, name in [
            (_figs(1.201e-9, 1.1e-9, 20e-15), {"tt": 0.29, "sf": 0.35}, "delay_s"),
            (_figs(1.1e-9, 1.201e-9, 20e-15), {"tt": 0.29, "sf": 0.35}, "delay_s"),   # either edge
            (_figs(1.1e-9, 1.1e-9, 20.01e-15), {"tt": 0.29, "sf": 0.35}, "energy_J"),
            (_figs(1.1e-9, 1.1e-9, 19e-15), {"tt": 0.30, "sf": 0.35}, "min_vddl_tt_V"),
            (_figs(1.1e-9, 1.1e-9, 19e-15), {"tt": 0.29, "sf": 0.36}, "min_vddl_sf_V")]:
        verdict = {n: m for n, _v, _l, m in pl.judge_targets(c, figs, minima)}
        assert [n for n, m in verdict.items() if not m] == [name], (name, verdict)


def test_target_area_from_sites_and_unmeasured_figure_is_missed():
    area = _target_cell().layout["sites"] * 0.48 * 7.56
    for limit, met in ((area + 0.001, True), (area - 0.001, False)):
        (_, got, _, ok), = pl.judge_targets(_target_cell(area_um2=limit), {}, {})
        assert got == pytest.approx(area) and ok is met
    (_, value, _, met), = pl.judge_targets(_target_cell(energy_J=1.0), {}, {})
    assert value is None and not met
