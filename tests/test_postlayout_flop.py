"""Post-extraction functional gate and VDDL sweep of the cells with a clock
pin (axle.signoff.postlayout's clocked bench), per cell of the list.

The gate's own run: the cell's extracted netlist (common.pex(cell),
build/pex/<cell>.spice or under $AXLE_BUILD) against the cell's Verilog
model (postlayout.default_verilog: cells/<cell>/<cell>.v, else lib/axle.v)
in Icarus, at tt and sf, through the sweep command, which also walks VDDL
down to each corner's minimum at the clocked stimulus' 100 MHz and prints it
beside the reference shifter's minima at 1 MHz, read from that shifter's
sweep report in the build folder (tests/test_postlayout.py keeps it there,
so the shifter's part runs before this one; a missing report fails).  The
netlist, the model or the cell's module missing fails.  Planted faults
(cells/<cell>/faults/*.patch, each applied with patch(1) to a copy of the
hand schematic) fail the gate at both corners.  About 26 ngspice runs of the
clocked bench: the sweep command's gate (2) and walk (18 on the hand
schematic), the three faults at two corners (6); the garbled netlist stops
two more at their netlist.

The reductions the sweep prints (least_working_vddl, worst_minimum for the
limiting corner, greatest for the delays) are tested on unequal inputs in
both orders in tests/test_postlayout.py, which runs them whatever the cells.
"""

import contextlib
import dataclasses
import io
import json
import re
import shutil
import subprocess

import common
import pytest

from axle.signoff import postlayout as pl


def FOR_CELLS(cell):
    """The clocked post-layout gate of the cells with the extraction view and a
    clock pin (tests/test_postlayout.py has the others)."""
    return "extraction" in cell.views and common.clocked(cell)


STIM = pl.CLOCKED_STIMULUS
FAULTS = ("q_stuck", "reset_ignored", "clock_negedge")


def _by_corner(results):
    return {r["corner"] if isinstance(r, dict) else r.corner: r for r in results}


def _items(p):
    """(output, time s) of each item, in the order of the sample lists."""
    return [(o, t) for t in p.samples for o in p.outputs]


# --- the gate and the sweep on the extracted netlist ---------------------------

@pytest.fixture(scope="module")
def extracted(cell):
    return common.need(common.pex(cell), "extracted netlist")


@pytest.fixture(scope="module")
def model(cell):
    try:
        path = pl.default_verilog(cell.name)
    except pl.GateError as exc:
        pytest.fail(str(exc))
    return common.verilog_model(cell, path)


@pytest.fixture(scope="module")
def swept(cell, extracted, model, tmp_path_factory):
    """The sweep command's printout and JSON report on the extracted netlist,
    the reference shifter's report read from its default place."""
    return common.run_sweep(cell, extracted, model, tmp_path_factory.mktemp("sweep_%s" % cell.name))


def test_gate_passes_on_extracted_netlist(cell, swept):
    # the sweep command ran the gate first, at the library's VDDL
    _, text, report = swept
    gate = report["gate"]
    assert gate["ok"], gate["reasons"]
    assert gate["vddl"] == pl.VDDL_GATE
    assert sorted(r["corner"] for r in gate["results"]) == ["sf", "tt"]
    items = len(STIM.sample_times()) * len(cell.outputs)
    for r in gate["results"]:
        assert r["ok"] and r["samples"] == r["expected"] and len(r["samples"]) == items, r
    assert "GATE PASS %s at VDDL %.3f V" % (cell.name, pl.VDDL_GATE) in text


def test_sweep_prints_the_minimum_beside_the_reference_shifter(cell, swept):
    rc, text, report = swept
    assert rc == 0, text
    path = common.BUILD / "postlayout" / pl.REFERENCE_CELL / "sweep.json"
    ref_cell, minima = pl.reference_minima(path)
    assert ref_cell == pl.REFERENCE_CELL
    assert report["reference"]["minima"] == minima and report["reference"]["report"] == str(path)
    assert "at 100 MHz on %s" % pl.bench(cell).clock in text and "at 1 MHz" in text, text
    for name in ("tt", "sf"):
        own = pl._least_text(report["sweep"][name]["least"])
        row = [l.split() for l in text.splitlines() if l.strip().startswith(name + " ")
               and pl.CORNERS[name].models in l]
        assert len(row) == 1, text
        assert " ".join(row[0][4:]) == "%s %s" % (own, pl._least_text(minima[name])), row
    assert "not measured for a clocked cell: energy per transition, static power" in text
    assert 0 < report["sweep_runs"] <= pl.MAX_SWEEP_RUNS


def test_sweep_minimum_is_bracketed(swept):
    """Each corner's minimum works, every tried VDDL above it works, and the
    fine step below it was tried and fails."""
    _, text, report = swept
    for name in ("tt", "sf"):
        least = report["sweep"][name]["least"]
        points = {float(v): ok for v, ok in report["sweep"][name]["points"].items()}
        assert least is not None and least <= pl.VDDL_GATE, text
        assert points[least] is True and points[pl.VDDL_HI] is True
        assert all(ok for v, ok in points.items() if v >= least)
        if least > pl.VDDL_LO + 1e-9:
            assert points[round(least - pl.VDDL_FINE, 6)] is False, (name, least, points)
        # the gate's own VDDL counts as tried, with the gate's verdict
        assert points[pl.VDDL_GATE] is _by_corner(report["gate"]["results"])[name]["ok"]


def test_just_below_the_limiting_minimum_fails_that_corner(swept):
    _, text, report = swept
    minima = {n: report["sweep"][n]["least"] for n in ("tt", "sf")}
    worst = pl.worst_minimum(minima)
    if worst <= pl.VDDL_LO + 1e-9:
        pytest.fail("minimum at the sweep's bottom; no VDDL below it was tried")
    below = round(worst - pl.VDDL_FINE, 6)
    for name, least in minima.items():
        points = {float(v): ok for v, ok in report["sweep"][name]["points"].items()}
        if least == worst:
            assert points[below] is False, (name, points)
        elif below in points:
            # the other corner, with a lower minimum, works there: one corner fails alone
            assert points[below] is True, (name, points)
    assert "the limiting corner's minimum VDDL: %s %s" % (report["cell"], pl._least_text(worst)) in text


def test_gate_delays_lie_inside_the_half_period(cell, swept):
    _, _, report = swept
    b = pl.bench(cell)
    for name in ("tt", "sf"):
        figs = report["figures"][name]
        assert set(figs) == set(b.data_outputs)
        for o, f in figs.items():
            assert {"clock_rise_s", "clock_fall_s"} <= set(f) and len(f) == 3, f
            for k, v in f.items():
                assert 0 < v < STIM.half_s, (name, o, k, v)


def test_one_sampled_output_differing_fails(cell, swept):
    """One item of the real run flipped: that item alone fails, the rest pass."""
    _, _, report = swept
    r = _by_corner(report["gate"]["results"])["tt"]
    p = pl.plan(STIM, pl.bench(cell))
    labels = p.labels()
    assert pl.compare(r["samples"], r["expected"], labels) == (
        True, "all %d samples equal" % len(labels))
    k = len(labels) // 2 + 1
    flipped = list(r["samples"])
    flipped[k] = "1" if flipped[k] == "0" else "0"
    ok, reason = pl.compare(flipped, r["expected"], labels)
    assert not ok and reason.startswith(labels[k] + ":") and "differ" not in reason, reason
    bad = pl.CornerResult("tt", pl.VDDL_GATE, ok, reason)
    good = pl.CornerResult("sf", pl.VDDL_GATE, True, "synthetic")
    for results in ([bad, good], [good, bad]):
        verdict, reasons = pl.gate_verdict(results)
        assert not verdict and reasons == ["tt: " + reason]


# --- planted faults, on copies of the hand schematic ----------------------------

def _patched(cell, fault, tmp_path):
    patch = cell.folder / "faults" / ("%s.patch" % fault)
    common.need(patch, "planted fault")
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower(), patch
    copy = tmp_path / "src" / "cells" / cell.name / cell.cdl.name
    copy.parent.mkdir(parents=True)
    shutil.copyfile(cell.cdl, copy)
    r = subprocess.run(["patch", "-p1", "--fuzz=0", "-d", str(tmp_path / "src"), "-i", str(patch)],
                       capture_output=True, text=True)
    assert r.returncode == 0, "%s does not apply: %s%s" % (patch, r.stdout, r.stderr)
    assert "DELIBERATE TEST BUG" in copy.read_text().splitlines()[0]
    return copy


def test_every_planted_fault_is_run(cell):
    assert sorted(p.stem for p in (cell.folder / "faults").glob("*.patch")) == sorted(FAULTS)


@pytest.mark.parametrize("fault", FAULTS)
def test_planted_fault_fails_at_both_corners(cell, model, fault, tmp_path):
    copy = _patched(cell, fault, tmp_path)
    ok, reasons, results, _ = pl.gate(copy, model, tmp_path / "run", cell=cell)
    assert not ok and len(results) == 2, reasons
    b = pl.bench(cell)
    p = pl.plan(STIM, b)
    items = _items(p)
    for r in results:
        # the comparison fails, not the simulation
        assert not r.ok and "model" in r.reason and not r.reason.startswith("simulation"), r.reason
        differ = [i for i, (got, want) in enumerate(zip(r.samples, r.expected)) if got != want]
        print(fault, r.corner, r.reason, len(differ))
        if fault == "q_stuck":
            q, qn = b.data_outputs
            # Q_N is the inverse of Q in this schematic: it stays high
            assert {r.samples[i] for i, (o, _) in enumerate(items) if o == q} == {"0"}
            assert {r.samples[i] for i, (o, _) in enumerate(items) if o == qn} == {"1"}
        elif fault == "reset_ignored":
            # only the samples between a reset's assertion and the next rising
            # clock edge differ, and every pulse after the start shows
            rising = [t for t, v in STIM.clock_changes() if v == 1] + [STIM.stop_s]
            windows = [(a, min(t for t in rising if t > a)) for a, _ in STIM.resets]
            assert all(any(a <= items[i][1] < e for a, e in windows) for i in differ), differ
            for a, e in windows[1:]:
                assert any(a <= items[i][1] < e for i in differ), (a, differ)
        else:
            assert len(differ) > len(items) // 10, len(differ)


# --- inputs that cannot be used fail -----------------------------------------------

def test_missing_netlist_fails(cell, model, tmp_path):
    ok, reasons, results, _ = pl.gate(tmp_path / "absent.spice", model, tmp_path, cell=cell)
    assert not ok and not results and "missing" in reasons[0], reasons


def test_garbled_netlist_fails(cell, model, extracted, tmp_path):
    text = extracted.read_text()
    bad = tmp_path / "half.spice"
    bad.write_text(text[: len(text) // 2])
    ok, reasons, results, _ = pl.gate(bad, model, tmp_path / "run", cell=cell)
    assert not ok and len(reasons) == 2, reasons
    assert all(r.reason.startswith("simulation") for r in results), results


def test_missing_model_fails(cell, extracted, tmp_path):
    ok, reasons, _, _ = pl.gate(extracted, tmp_path / "absent.v", tmp_path, cell=cell)
    assert not ok and "missing" in reasons[0], reasons


def test_garbled_model_fails(cell, extracted, model, tmp_path):
    text = model.read_text()
    bad = tmp_path / "half.v"
    bad.write_text(text[: len(text) // 2])
    ok, reasons, _, _ = pl.gate(extracted, bad, tmp_path / "run", cell=cell)
    assert not ok and "iverilog failed" in reasons[0], reasons


def test_model_without_the_cells_module_fails(cell, extracted, model, tmp_path):
    other = tmp_path / "other.v"
    other.write_text(re.sub(r"\bmodule\s+%s\b" % re.escape(cell.name), "module axle_nokit_1",
                            model.read_text()))
    assert cell.name not in re.findall(r"^\s*module\s+(\w+)", other.read_text(), re.M)
    ok, reasons, _, _ = pl.gate(extracted, other, tmp_path / "run", cell=cell)
    assert not ok and "iverilog failed" in reasons[0] and cell.name in reasons[0], reasons


def test_model_whose_outputs_never_move_is_refused(cell, extracted, model, tmp_path):
    # the outputs tied to constants: nothing the stimulus does shows
    q, qn = pl.bench(cell).data_outputs
    text = model.read_text()
    still = re.sub(r"buf \(%s, iq\);" % q, "assign %s = 1'b0;" % q, text)
    still = re.sub(r"not \(%s, iq\);" % qn, "assign %s = 1'b1;" % qn, still)
    assert still != text
    bad = tmp_path / "still.v"
    bad.write_text(still)
    ok, reasons, results, _ = pl.gate(extracted, bad, tmp_path / "run", cell=cell)
    assert not ok and not results and "do not take both values" in reasons[0], reasons


def test_missing_reference_report_fails_the_sweep(cell, model, tmp_path):
    # the netlist absent too, so nothing runs: the printout still says why
    # the reference figure is not there, and the command fails
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        rc = pl.main(["sweep", "--cell", cell.name, "--netlist", str(tmp_path / "absent.spice"),
                      "--verilog", str(model), "--workdir", str(tmp_path / "w"),
                      "--reference-report", str(tmp_path / "absent.json")])
    text = buf.getvalue()
    assert rc == 1
    assert "NO FIGURE: sweep report %s is missing" % (tmp_path / "absent.json") in text, text
    assert not re.search(r"\b0\.00 V", text), text
    report = json.loads((tmp_path / "w" / "sweep.json").read_text())
    assert report["reference"]["minima"] is None and "missing" in report["reference"]["error"]


def test_reference_report_read_and_refused(tmp_path):
    path = tmp_path / "sweep.json"
    good = {"cell": "axle_lsup_1", "sweep": {"tt": {"least": 0.26}, "sf": {"least": 0.34}}}
    path.write_text(json.dumps(good))
    assert pl.reference_minima(path) == ("axle_lsup_1", {"tt": 0.26, "sf": 0.34})
    for bad in ("{not json", json.dumps({"cell": "x"}),
                json.dumps({"sweep": {"tt": {"least": 0.26}}}),
                json.dumps({"sweep": {"tt": {"least": 0.26}, "sf": {"least": None}}}),
                json.dumps({"sweep": {"tt": {"least": 0.26}, "sf": {"least": 0}}}),
                json.dumps({"sweep": {"tt": {"least": 0.26}, "sf": {"least": True}}})):
        path.write_text(bad)
        with pytest.raises(pl.GateError):
            pl.reference_minima(path)


# --- the stimulus ------------------------------------------------------------------

def test_stimulus_content(cell, model, tmp_path):
    """At least MIN_CYCLES cycles; the data input rises and falls, single and
    held values of both levels; reset pulses asserted and released between
    two clock edges, one in a clock-low and one in a clock-high phase; the
    outputs sampled before every clock edge; each pulse moves the outputs
    in the model."""
    b = pl.bench(cell)
    p = pl.plan(STIM, b)
    assert STIM.cycles >= pl.MIN_CYCLES == 32
    assert STIM.period_s == pytest.approx(10e-9)
    clock = p.inputs[b.clock]
    edges = [t for t, _ in clock[1]]
    assert clock[0] == 0 and [v for _, v in clock[1]] == [1, 0] * STIM.cycles
    assert len(edges) == 2 * STIM.cycles
    d0, dchanges = p.inputs[b.data_input]
    assert {v for _, v in dchanges} == {0, 1}
    # D changes only at falling clock edges, half a period before the rising one
    assert all(t in [e for e, v in clock[1] if v == 0] for t, _ in dchanges)
    runs = pl._runs(STIM.data)
    for level in (0, 1):
        assert (level, 1) in runs and any(v == level and n > 1 for v, n in runs)
    r0, rchanges = p.inputs[b.reset]
    assert r0 == 0   # held at the start: the initial state
    pulses = [(a, e) for (a, va), (e, ve) in zip(rchanges[1::2], rchanges[2::2])]
    assert all(va == 0 and ve == 1 for (a, va), (e, ve) in zip(rchanges[1::2], rchanges[2::2]))
    phases = set()
    for a, e in pulses:
        before = max(t for t in edges if t < a)
        after = min(t for t in edges + [STIM.stop_s] if t > e)
        assert before + pl.EDGE_S <= a and e + pl.EDGE_S < after - pl.CLOCKED_SAMPLE_BEFORE_S
        level = dict(clock[1])[before]
        phases.add(level)
    assert phases == {0, 1}
    assert list(p.samples) == [t - pl.CLOCKED_SAMPLE_BEFORE_S for t in edges + [STIM.stop_s]]
    # in the model, each pulse takes Q from 1 to 0
    expected = pl.verilog_expected(model, STIM, tmp_path, cell)
    q = b.data_outputs[0]
    j, n = b.data_outputs.index(q), len(b.data_outputs)
    qs = dict(zip(p.samples, expected[j::n]))
    for a, _ in pulses:
        assert qs[max(t for t in p.samples if t < a)] == "1"
        assert qs[min(t for t in p.samples if t > a)] == "0"


def test_short_stimulus_is_refused(cell, extracted, model, tmp_path):
    short = dataclasses.replace(STIM, data=STIM.data[:pl.MIN_CYCLES - 1])
    with pytest.raises(pl.GateError, match="31 clock cycles, at least 32"):
        pl.check_clocked(short)
    ok, reasons, results, _ = pl.gate(extracted, model, tmp_path, stimulus=short, cell=cell)
    assert not ok and not results and "31 clock cycles" in reasons[0], reasons
    # just at the limit it is accepted
    pl.check_clocked(dataclasses.replace(STIM, data=STIM.data[:pl.MIN_CYCLES]))


REFUSED = {
    "no high-phase pulse": "no reset pulse inside a clock-high phase",
    "no low-phase pulse": "no reset pulse inside a clock-low phase",
    "pulse across an edge": "not asserted and released between two clock edges",
    "pulse over a sample": "not asserted and released between two clock edges",
    "D never falls": "does not both rise and fall",
    "no single 0": "no single and held value 0",
}


@pytest.mark.parametrize("change", sorted(REFUSED))
def test_stimulus_without_a_required_event_is_refused(change):
    why = REFUSED[change]
    resets, data = list(STIM.resets), list(STIM.data)
    if change == "no high-phase pulse":
        resets = resets[:2]
    elif change == "no low-phase pulse":
        resets = [resets[0], resets[2]]
    elif change == "pulse across an edge":
        resets[1] = (resets[1][0], 125.5e-9)          # the rising edge at 125 ns
    elif change == "pulse over a sample":
        resets[1] = (resets[1][0], 124.45e-9)         # the sample at 124.5 ns
    elif change == "D never falls":
        data = [0] * 5 + [1] * (len(data) - 5)
    else:
        data = ([1] + [0, 0, 1, 1] * len(data))[:len(data)]   # every 0 held, a single 1
    with pytest.raises(pl.GateError, match=why):
        pl.check_clocked(dataclasses.replace(STIM, data=tuple(data), resets=tuple(resets)))


def test_stimulus_kind_must_fit_the_bench(cell, extracted, model, tmp_path):
    ok, reasons, results, _ = pl.gate(extracted, model, tmp_path, stimulus=pl.STIMULUS, cell=cell)
    assert not ok and not results and "must be clocked" in reasons[0], reasons


# --- the bench reads the description's roles ----------------------------------------

def test_pins_come_from_the_roles(cell):
    renamed = {p.name: "P%d" % i for i, p in enumerate(cell.pins)}
    pins = tuple(dataclasses.replace(p, name=renamed[p.name]) for p in cell.pins)
    other = dataclasses.replace(cell, pins=pins,
                                function={renamed[k]: v for k, v in cell.function.items()})
    b, ours = pl.bench(other), pl.bench(cell)
    assert b.clocked and b.clock == renamed[ours.clock] and b.reset == renamed[ours.reset]
    assert b.data_input == renamed[ours.data_input]
    assert b.data_outputs == tuple(renamed[o] for o in ours.data_outputs)
    assert [b.node(renamed[p]) for p in cell.ports] == [ours.node(p) for p in cell.ports]


@pytest.mark.parametrize("change", ["two clocks", "no reset", "clock in VDDL", "D in VDD"])
def test_description_outside_the_clocked_shape_fails(cell, change, tmp_path):
    pins = list(cell.pins)
    at = {p.role: i for i, p in enumerate(pins)}
    low = cell.pins_of("low supply")[0].domain
    high = cell.pins_of("power")[0].domain
    if change == "two clocks":
        pins.append(dataclasses.replace(pins[at["clock"]], name="CLK2"))
    elif change == "no reset":
        del pins[at["reset"]]
    elif change == "clock in VDDL":
        pins[at["clock"]] = dataclasses.replace(pins[at["clock"]], domain=low)
    else:
        pins[at["data input"]] = dataclasses.replace(pins[at["data input"]], domain=high)
    other = dataclasses.replace(cell, pins=tuple(pins))
    with pytest.raises(pl.GateError) as refused:
        pl.bench(other)
    ok, reasons, _, _ = pl.gate(tmp_path / "absent.spice", tmp_path / "absent.v", tmp_path,
                                cell=other)
    assert not ok and reasons == [str(refused.value)]


# --- the sweep's walk on synthetic verdicts ------------------------------------------

def _full_grid(works):
    """The shifter sweep's points: the whole coarse grid, then the fine points."""
    points = {v: works(v) for v in pl.grid(pl.VDDL_LO, pl.VDDL_HI, pl.VDDL_COARSE)}
    least = pl.least_working_vddl(points)
    points.update({v: works(v) for v in pl.fine_points(least)} if least is not None else {})
    return points


@pytest.mark.parametrize("works", [
    lambda v: v >= 0.45, lambda v: v >= 0.49, lambda v: v >= 0.50, lambda v: v >= 0.15,
    lambda v: v >= 0.81,                                  # nothing works
    lambda v: v >= 0.30 and not 0.60 < v < 0.70,          # a gap above the threshold
    lambda v: v >= 0.42 and v != 0.44,                    # a fine-grid gap
], ids=["0.45", "0.49", "0.50", "bottom", "none", "coarse gap", "fine gap"])
def test_walk_down_gives_the_full_grid_minimum(works):
    tried = []

    def run(v):
        tried.append(v)
        return works(v)

    walked = pl.walk_down(run)
    assert len(tried) == len(set(tried)) == len(walked) <= pl.MAX_SWEEP_RUNS // len(pl.CORNERS)
    assert pl.least_working_vddl(walked) == pl.least_working_vddl(_full_grid(works))
    # it stops at the first failure: nothing below a failing coarse point
    failed = [v for v, ok in walked.items() if not ok]
    assert all(v >= min(failed) for v in walked) if failed else True
