"""Post-extraction functional gate and VDDL sweep (axle.signoff.postlayout).

The gate's own run: the cell's GDS ($AXLE_GDS, default
build/gds/axle_lsup_1.gds) is extracted with axle.signoff.pex and compared in
ngspice, at the tt and sf corners, with the project's Verilog model
($AXLE_VERILOG, default lib/axle.v); either file missing fails.  Planted
faults: X stuck (a copy with the output NMOS's gate on VSS) fails at both
corners; a VDDL just below one corner's minimum fails that corner only and
the gate; garbled, missing or crashing inputs fail.  The gate's logic
(thresholds, comparison, verdict, reductions) is also checked on synthetic
values, and on the hand schematic with a test buffer model.
"""

import common
import contextlib
import io
import json
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from axle.signoff import pex, postlayout as pl

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
CELL = "axle_lsup_1"
SCHEMATIC = REPO / "cells" / CELL / ("%s.cdl" % CELL)
GDS = Path(os.environ.get("AXLE_GDS", REPO / "build" / "gds" / ("%s.gds" % CELL)))
MODEL = Path(os.environ.get("AXLE_VERILOG", REPO / "lib" / "axle.v"))
BUFFER_MODEL = CASES / "post_buffer_model.v"
BROKEN_MODEL = CASES / "post_broken_model.v"
TT, SF = pl.CORNERS["tt"], pl.CORNERS["sf"]


def _load_case(name):
    return common.load(CASES / ("%s.py" % name))


stuck = _load_case("post_fault_mno_gate_vss")


def _by_corner(results):
    return {r.corner: r for r in results}


# --- the gate on the extracted netlist ----------------------------------------

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    if not GDS.is_file():
        pytest.fail("cell GDS %s is missing (set AXLE_GDS or build it)" % GDS)
    out = tmp_path_factory.mktemp("pex") / ("%s.spice" % CELL)
    pex.extract(GDS, CELL, out, SCHEMATIC)
    return out


@pytest.fixture(scope="module")
def model():
    if not MODEL.is_file():
        pytest.fail("Verilog model %s is missing (set AXLE_VERILOG or build lib)" % MODEL)
    return MODEL


@pytest.fixture(scope="module")
def swept(extracted, model, tmp_path_factory):
    """The sweep command's printout and JSON report on the extracted netlist."""
    workdir = tmp_path_factory.mktemp("sweep")
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        rc = pl.main(["sweep", "--netlist", str(extracted), "--verilog", str(model),
                      "--workdir", str(workdir)])
    text = buf.getvalue()
    print(text)
    # kept for the CI log: the stage runner prints it after this stage
    report = REPO / "build" / "postlayout" / "sweep.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    return rc, text, json.loads((workdir / "sweep.json").read_text())


def test_gate_passes_on_extracted_netlist(extracted, model, tmp_path):
    ok, reasons, results, _ = pl.gate(extracted, model, tmp_path)
    for r in results:
        print(r)
    assert ok, reasons
    assert sorted(r.corner for r in results) == ["sf", "tt"]


def test_stuck_x_fails_at_both_corners_extracted(extracted, model, tmp_path):
    bad = tmp_path / "stuck.spice"
    assert stuck.damage(extracted, bad) == 1
    ok, reasons, results, _ = pl.gate(bad, model, tmp_path / "run")
    assert not ok
    assert all(not r.ok for r in results) and len(results) == 2, reasons


def test_sweep_prints_use_case_1_figures(swept):
    rc, text, report = swept
    assert rc == 0, text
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


def test_gate_just_below_the_minimum_fails(swept, extracted, model, tmp_path):
    """Just past the limit: 10 mV under the higher corner minimum fails that corner."""
    _, _, report = swept
    minima = {n: report["sweep"][n]["least"] for n in ("tt", "sf")}
    worst = pl.worst_minimum(minima)
    if worst <= pl.VDDL_LO + 1e-9:
        pytest.fail("minimum at the sweep's bottom; no VDDL below it was tried")
    vddl = round(worst - pl.VDDL_FINE, 6)
    ok, reasons, results, _ = pl.gate(extracted, model, tmp_path, vddl=vddl)
    assert not ok
    limiting = [n for n, v in minima.items() if v == worst]
    for name in limiting:
        assert not _by_corner(results)[name].ok, reasons
    # the other corner, if its minimum is lower, still passes: one item fails alone
    for name in set(minima) - set(limiting):
        if minima[name] <= vddl:
            assert _by_corner(results)[name].ok, reasons


def test_gate_at_the_minimum_passes(swept, extracted, model, tmp_path):
    _, _, report = swept
    worst = pl.worst_minimum({n: report["sweep"][n]["least"] for n in ("tt", "sf")})
    ok, reasons, _, _ = pl.gate(extracted, model, tmp_path, vddl=worst)
    assert ok, reasons


# --- the gate's machinery on the hand schematic --------------------------------

def test_gate_passes_on_schematic(tmp_path):
    ok, reasons, results, figs = pl.gate(SCHEMATIC, BUFFER_MODEL, tmp_path, with_figures=True)
    assert ok, reasons
    for name in ("tt", "sf"):
        f = figs[name]
        assert 0 < f["delay_rise_s"] < 100e-9 and 0 < f["delay_fall_s"] < 100e-9
        assert f["energy_per_transition_J"] > 0
        assert f["static_power_a0_W"] > 0 and f["static_power_a1_W"] > 0


def test_stuck_x_fails_at_both_corners_schematic(tmp_path):
    net = tmp_path / "sch.spice"
    net.write_text(SCHEMATIC.read_text().replace("\nM", "\nXM"))
    bad = tmp_path / "stuck.spice"
    assert stuck.damage(net, bad) == 1
    ok, reasons, results, _ = pl.gate(bad, BUFFER_MODEL, tmp_path / "run")
    assert not ok and len(results) == 2
    for r in results:
        assert not r.ok and "sample" in r.reason, r
        assert set(r.samples) == {"1"}


def test_missing_netlist_fails(tmp_path):
    ok, reasons, results, _ = pl.gate(tmp_path / "absent.spice", BUFFER_MODEL, tmp_path)
    assert not ok and "missing" in reasons[0]


def test_missing_model_fails(tmp_path):
    ok, reasons, _, _ = pl.gate(SCHEMATIC, tmp_path / "absent.v", tmp_path)
    assert not ok and "missing" in reasons[0]


def test_broken_model_fails(tmp_path):
    ok, reasons, _, _ = pl.gate(SCHEMATIC, BROKEN_MODEL, tmp_path)
    assert not ok and "iverilog failed" in reasons[0]


def test_netlist_without_the_cell_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(SCHEMATIC.read_text().replace("axle_lsup_1", "axle_nokit_1"))
    ok, reasons, _, _ = pl.gate(other, BUFFER_MODEL, tmp_path)
    assert not ok and "no subcircuit" in reasons[0]


def test_netlist_missing_a_port_fails(tmp_path):
    bad = tmp_path / "noport.spice"
    bad.write_text(SCHEMATIC.read_text().replace(".SUBCKT axle_lsup_1 X A VDD VDDL VSS",
                                                 ".SUBCKT axle_lsup_1 X A VDD VSS"))
    ok, reasons, _, _ = pl.gate(bad, BUFFER_MODEL, tmp_path)
    assert not ok and "missing ['VDDL']" in reasons[0]


def test_substrate_port_is_tied_to_vss(tmp_path):
    net = tmp_path / "sub.spice"
    text = SCHEMATIC.read_text().replace(".SUBCKT axle_lsup_1 X A VDD VDDL VSS",
                                         ".SUBCKT axle_lsup_1 VSS X A VDD sub! VDDL")
    net.write_text(text.replace(" VSS VSS sg13_lv_nmos", " VSS sub! sg13_lv_nmos"))
    assert "SUB!" in [p.upper() for p in pl.netlist_ports(net)]
    ok, reasons, _, _ = pl.gate(net, BUFFER_MODEL, tmp_path / "run")
    assert ok, reasons


def test_unknown_port_fails(tmp_path):
    bad = tmp_path / "extra_port.spice"
    bad.write_text(SCHEMATIC.read_text().replace(".SUBCKT axle_lsup_1 X A VDD VDDL VSS",
                                                 ".SUBCKT axle_lsup_1 X A VDD VDDL VSS nokit"))
    with pytest.raises(pl.GateError, match="unknown"):
        pl.netlist_ports(bad)


def test_ngspice_crash_fails(tmp_path):
    with pytest.raises(pl.GateError):
        pl.run_ngspice(tmp_path, SCHEMATIC, lambda nf: "* broken deck\n.include %s\nXBAD a b nokit\n.tran 1n 10n\n.end\n" % nf)


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    # iverilog and vvp stay reachable, ngspice does not
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for tool in ("iverilog", "vvp"):
        (bindir / tool).symlink_to(shutil.which(tool))
    monkeypatch.setenv("PATH", str(bindir))
    ok, reasons, results, _ = pl.gate(SCHEMATIC, BUFFER_MODEL, tmp_path / "run")
    assert not ok and len(reasons) == 2
    assert all("ngspice not found" in r.reason for r in results)


def test_garbled_ngspice_output_fails(tmp_path):
    good = "time v(a) v(x) i(vdd) i(vddl)\n0 0 0 0 0\n1e-9 0 0 0 0\n"
    for name, text in [("empty", ""), ("header", "time v(a) v(y) i(vdd) i(vddl)\n0 0 0 0 0\n"),
                       ("row", good + "2e-9 0 zz 0 0\n"), ("short", good + "2e-9 0 0\n"),
                       ("nan", good + "2e-9 0 nan 0 0\n"), ("nodata", good.splitlines()[0] + "\n")]:
        path = tmp_path / ("%s.txt" % name)
        path.write_text(text)
        with pytest.raises(pl.GateError):
            pl.read_wrdata(path)
    path = tmp_path / "good.txt"
    path.write_text(good)
    assert len(pl.read_wrdata(path)["time"]) == 2


def test_verilog_expected_follows_the_stimulus(tmp_path):
    assert pl.verilog_expected(BUFFER_MODEL, pl.STIMULUS, tmp_path) == [str(v) for v in pl.STIMULUS]
    assert pl.verilog_expected(BUFFER_MODEL, (1, 0, 0, 1), tmp_path) == ["1", "0", "0", "1"]


def test_stimulus_has_enough_toggles():
    assert pl.toggles(pl.STIMULUS) >= 8
    assert pl.toggles((0, 1, 0)) == 2
    with pytest.raises(pl.GateError, match="toggles"):
        pl._prepare(SCHEMATIC, BUFFER_MODEL, Path("/nonexistent"), (0, 1, 0, 1))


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
    """A, X as ideal ramps with given delays; constant supply power p_static."""
    t = np.linspace(0, len(stimulus) * pl.HALF_PERIOD_S, 200001)
    a = np.interp(t, *zip(*[(float(x), float(y)) for x, y in
                            zip(pl.pwl(stimulus, vddl).split()[0::2], pl.pwl(stimulus, vddl).split()[1::2])]))
    pts = [(0.0, stimulus[0] * corner.vdd)]
    for start, value in pl.edge_times(stimulus):
        mid = start + pl.EDGE_S / 2 + (rise_delay if value else fall_delay)
        pts += [(mid - 10e-12, (1 - value) * corner.vdd), (mid + 10e-12, value * corner.vdd)]
    x = np.interp(t, *zip(*pts))
    i_vdd = np.full_like(t, -p_static / corner.vdd)
    return {"time": t, "v(a)": a, "v(x)": x, "i(vdd)": i_vdd, "i(vddl)": np.zeros_like(t)}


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
    wave["v(x)"] = np.full_like(wave["time"], TT.vdd)
    with pytest.raises(pl.GateError, match="does not cross"):
        pl.edge_figures(wave, TT, 0.6, stim, {0: 0.0, 1: 0.0})
