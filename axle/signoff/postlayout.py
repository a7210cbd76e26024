"""Post-extraction functional gate and VDDL sweep of a level-up shifter of the cell list.

    python -m axle.signoff.postlayout gate  --cell C --netlist N [--verilog V] [--vddl 0.6] [--workdir D]
    python -m axle.signoff.postlayout sweep --cell C --netlist N [--verilog V] [--workdir D]

The cell (axle.cells) names the subcircuit and the Verilog module and gives
the pins and their roles.  Its data input and output are the characteriser's
reading of the description (axle.char.lsup.bench_of, the lsup family's
shape); the gate further needs one power, one low supply and one ground pin,
the data input in the low supply's (VDDL) domain and the data output in the
power supply's (VDD) domain.  A description that does not fit is an error,
never a guess.

gate: the input sequence STIMULUS, one value per half-period of a 1 MHz
clock (at least 8 toggles, held values included), drives the data input from
0 V to VDDL with EDGE_S ramps from an ideal source (no driver cell); the data
output carries LOAD_F to ground.  ngspice runs the netlist (the extracted one
from axle.signoff.pex; ports joined by name, a substrate port sub! tied to
VSS as a row's tap cells tie it) at each corner of CORNERS.  The output is
sampled SAMPLE_BEFORE_S before the end of each half-period: '1' above
0.9 VDD, '0' below 0.1 VDD, otherwise 'X' (unknown, a failure).  The expected
samples come from Icarus Verilog running the cell's module (picked by the
cell's name from the model file, which may hold one module per cell) with the
same sequence, sampled at the same times.  A corner passes when every sample
equals the expected one; the gate passes when every corner passes.  A
missing netlist, model, module or tool, a crash or an unparsed output fails.

sweep: the gate at its VDDL, then per corner the minimum working VDDL at
1 MHz ("working": the gate's comparison passes at that VDDL) on a coarse grid
from VDDL_LO to VDDL_HI, then every fine step just below the least coarse
pass; the reported minimum is the least VDDL from which every tried VDDL up
to VDDL_HI works (at most MAX_SWEEP_RUNS runs per cell).  At the gate's VDDL
it also prints, per corner, the specification's Use case 1 figures: input to
output delay (rise, fall; 50% of VDDL to 50% of VDD; the greatest over the
sequence's edges), energy per transition (VDD plus VDDL supply energy over
each half-period after an edge, less the static power over that time; the
mean over rises and falls; the input source's energy is not counted) and
static power (VDD plus VDDL supply power at the DC operating point, input
low and input high, and their mean).  The printout and a JSON report go to
the workdir (sweep.txt, sweep.json; gate.txt, gate.json), by default
build/postlayout/<cell>.
"""

import argparse
import json
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, asdict
from pathlib import Path

import numpy as np

from axle import cells as cell_list
from axle.char import ngspice as ng
from axle.char import lsup
from axle.char.lsup import minimum_working_vddl
from axle.views.liberty import RecordError
from axle.signoff.pex import PexError, find_circuit, read_netlist

REPO = Path(__file__).resolve().parents[2]
# The specification's Use case 1 corners (typical; slow-NMOS/fast-PMOS at
# 1.32 V and 0 C) and the deck plumbing are shared with the characteriser.
CORNERS = ng.CORNERS

VDDL_GATE = 0.6           # the library's VDDL
LOAD_F = 2e-15
CLOCK_HZ = 1e6
HALF_PERIOD_S = 0.5 / CLOCK_HZ
EDGE_S = 100e-12          # input ramp
SAMPLE_BEFORE_S = 1e-9    # sample just before the next edge
# Fixed sequence: 8 toggles, single and held values of both levels.
STIMULUS = (0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0)
HIGH_FRACTION, LOW_FRACTION = 0.9, 0.1

VDDL_LO, VDDL_HI = 0.15, 0.80
VDDL_COARSE, VDDL_FINE = 0.05, 0.01
PARALLEL_RUNS = ng.MAX_PARALLEL
# The bench's nodes, by pin role; a pin joins the node of its role.
ROLE_NODES = {"data input": "din", "data output": "dout", "power": "vdd",
              "low supply": "vddl", "ground": "vss"}
# The LVS runset names the substrate sub! when no tie in the cell joins it to
# VSS; in a row the tap cells hold it at VSS, so the bench does the same.
SUBSTRATE_PORTS = {"SUB!": "vss"}
V_IN, V_OUT = "v(din)", "v(dout)"
VECTORS = (V_IN, V_OUT, "i(vdd)", "i(vddl)")
TOOL_TIMEOUT_S = ng.HANG_GUARD_S   # hang guard only; a time-out is a failure


class GateError(RuntimeError):
    """A step of the gate could not run or its output could not be read."""


@dataclass(frozen=True)
class Bench:
    """What the bench needs of the cell's description: the characteriser's
    reading of it (data input and output) and the node of each pin."""
    shape: lsup.Bench
    nodes: dict               # upper-case pin name -> bench node

    @property
    def cell(self):
        return self.shape.cell

    @property
    def data_input(self):
        return self.shape.data_in

    @property
    def data_output(self):
        return self.shape.data_out


def bench(cell, vddl=VDDL_GATE, corner=None):
    """Bench of a cell (a name of the cell list, an axle.cells.Cell, or a
    Bench, returned as it is).

    The family's shape (one data input on the low supply, one output on the
    power supply, one pin of each supply role) is lsup.bench_of's, at the
    gate's conditions (corner: a name of CORNERS, default the first; vddl);
    the gate adds its nodes and keeps the substrate port's name free.
    """
    if isinstance(cell, Bench):
        return cell
    if not isinstance(cell, cell_list.Cell):
        try:
            cell = cell_list.load(cell)
        except cell_list.CellError as exc:
            raise GateError(str(exc)) from exc
    corner = next(iter(CORNERS)) if corner is None else corner
    if corner not in CORNERS:
        raise GateError("unknown corner %r, not one of %s" % (corner, sorted(CORNERS)))
    try:
        shape = lsup.bench_of(cell, lsup.Conditions(CORNERS[corner], vddl))
    except (lsup.FamilyError, RecordError) as exc:
        raise GateError(str(exc)) from exc
    nodes = {p.name.upper(): ROLE_NODES[p.role] for p in cell.pins}
    clash = sorted(set(nodes) & set(SUBSTRATE_PORTS))
    if clash:
        raise GateError("%s: pins %s share the substrate port's name" % (cell.name, clash))
    return Bench(shape, nodes)


@dataclass(frozen=True)
class Dut:
    """The cell as the netlist has it: its bench and its ports in file order."""
    bench: Bench
    ports: tuple

    @property
    def cell(self):
        return self.bench.cell


def toggles(stimulus):
    return sum(1 for a, b in zip(stimulus, stimulus[1:]) if a != b)


def sample_times(n):
    return [(k + 1) * HALF_PERIOD_S - SAMPLE_BEFORE_S for k in range(n)]


def edge_times(stimulus):
    """[(start time of the input's ramp, new value)] for each toggle."""
    return [(k * HALF_PERIOD_S, stimulus[k])
            for k in range(1, len(stimulus)) if stimulus[k] != stimulus[k - 1]]


# --- expected values: Icarus Verilog on the Verilog model --------------------

TB_TOP = "axle_postlayout_tb"


def default_verilog():
    model = REPO / "lib" / "axle.v"
    if not model.is_file():
        raise GateError("Verilog model %s is missing (pass --verilog)" % model)
    return model


def testbench(stimulus, b):
    """Icarus bench: the module named as the cell, joined by its pin names."""
    half_ns = HALF_PERIOD_S * 1e9
    before_ns = SAMPLE_BEFORE_S * 1e9
    lines = ["`timescale 1ns/1ps", "module %s;" % TB_TOP, "  reg din;", "  wire dout;",
             "  %s dut (.%s(din), .%s(dout));" % (b.cell, b.data_input, b.data_output),
             "  initial begin"]
    for k, value in enumerate(stimulus):
        lead = "" if k == 0 else "#%g " % before_ns
        lines.append("    %sdin = 1'b%d;" % (lead, value))
        lines.append('    #%g $display("SAMPLE %d %%b", dout);' % (half_ns - before_ns, k))
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def verilog_expected(model, stimulus, workdir, cell):
    """Samples of the cell's output from its module in the Verilog model:
    list of '0', '1', 'x' or 'z'.  cell: a name, an axle.cells.Cell or a Bench."""
    b = bench(cell)
    model, workdir = Path(model), Path(workdir)
    if not model.is_file():
        raise GateError("Verilog model %s is missing" % model)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise GateError("%s not found" % tool)
    workdir.mkdir(parents=True, exist_ok=True)
    tb = workdir / "tb.v"
    tb.write_text(testbench(stimulus, b))
    vvp = workdir / "tb.vvp"
    # -s: the bench is the only root, whatever other cells' modules the model holds
    comp = subprocess.run(["iverilog", "-g2012", "-gspecify", "-s", TB_TOP, "-o", str(vvp),
                           str(tb), str(model)],
                          capture_output=True, text=True, timeout=TOOL_TIMEOUT_S)
    if comp.returncode != 0:
        raise GateError("iverilog failed: %s" % (comp.stderr.strip() or comp.stdout.strip()))
    sim = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True,
                         timeout=TOOL_TIMEOUT_S, cwd=workdir)
    (workdir / "vvp.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise GateError("vvp exited %d" % sim.returncode)
    samples = {}
    for line in sim.stdout.splitlines():
        if line.startswith("SAMPLE "):
            parts = line.split()
            if len(parts) != 3 or parts[2].lower() not in ("0", "1", "x", "z"):
                raise GateError("unparsed Verilog sample line %r" % line)
            samples[int(parts[1])] = parts[2].lower()
    if sorted(samples) != list(range(len(stimulus))):
        raise GateError("Verilog gave samples %s for %d values" % (sorted(samples), len(stimulus)))
    return [samples[k] for k in range(len(stimulus))]


# --- ngspice -----------------------------------------------------------------

def netlist_ports(netlist_path, cell):
    """Port names of the cell's subcircuit, in the file's order; each one a
    pin of the description or the substrate port, and every pin present."""
    return list(dut(netlist_path, cell).ports)


def dut(netlist_path, cell):
    b = bench(cell)
    try:
        netlist = read_netlist(netlist_path)
        circuit = find_circuit(netlist, b.cell)
        ports = [p.name() for p in circuit.each_pin()]
    except PexError as exc:
        raise GateError(str(exc)) from exc
    unknown = [p for p in ports if p.upper() not in b.nodes and p.upper() not in SUBSTRATE_PORTS]
    missing = sorted(set(b.nodes) - {p.upper() for p in ports})
    if unknown or missing:
        raise GateError("ports of %s: unknown %s, missing %s" % (b.cell, unknown, missing))
    return Dut(b, tuple(ports))


def pwl(stimulus, vddl):
    points = [(0.0, stimulus[0] * vddl)]
    for start, value in edge_times(stimulus):
        points += [(start, (1 - value) * vddl), (start + EDGE_S, value * vddl)]
    return " ".join("%.12g %.6g" % p for p in points)


def deck(netlist_file, d, corner, vddl, source_in, analysis):
    """netlist_file: the ngspice copy that ng.prepare_workdir put beside the deck;
    d: the Dut.  Sources VDD, VDDL (their currents are the supply currents)."""
    nodes = {**d.bench.nodes, **SUBSTRATE_PORTS}
    return ng.header(corner, netlist_file, "%s post-layout: corner %s, VDD %g V, VDDL %g V"
                     % (d.cell, corner.name, corner.vdd, vddl)) + "\n".join([
        "VDD vdd 0 %g" % corner.vdd,
        "VDDL vddl 0 %g" % vddl,
        "VSS vss 0 0",
        "VIN din 0 %s" % source_in,
        ng.instance("XDUT", d.cell, list(d.ports), {p: nodes[p.upper()] for p in d.ports}),
        "CLOAD dout 0 %g" % LOAD_F,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        # 12 digits: at 9, two time points beside an input breakpoint print
        # alike and the strictly increasing time check refuses a good run
        "set numdgt=12",
        analysis,
        "wrdata out.txt %s" % " ".join(VECTORS),
        "quit",
        ".endc",
        ".end",
        ""])


def run_ngspice(rundir, netlist, make_deck):
    """Prepares rundir, runs make_deck(netlist_file) with the shared runner
    (axle.char.ngspice.run_deck); returns out.txt's columns."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    for stale in ("out.txt", "deck.log"):
        if (rundir / stale).exists():
            (rundir / stale).unlink()
    try:
        netlist_file = ng.prepare_workdir(rundir, Path(netlist))
        ng.run_deck(rundir, "deck", make_deck(netlist_file), required=())
    except ng.NgspiceError as exc:
        raise GateError("%s in %s" % (exc, rundir)) from exc
    # these decks have no .meas, so any error line at all is a failure
    log = (rundir / "deck.log").read_text()
    bad = [l for l in log.splitlines() if l.lower().startswith(("error", "fatal"))]
    if bad:
        raise GateError("ngspice reported %r in %s" % (bad[0], rundir))
    return read_wrdata(rundir / "out.txt")


def read_wrdata(out):
    """Columns of an ngspice wrdata file (one scale column, then VECTORS)."""
    out = Path(out)
    if not out.is_file():
        raise GateError("ngspice wrote no data in %s" % out.parent)
    lines = out.read_text().splitlines()
    header = lines[0].split() if lines else []
    # first column: the plot's scale (time for a transient, a source for op)
    if len(header) != 1 + len(VECTORS) or header[1:] != list(VECTORS):
        raise GateError("unexpected ngspice columns %s in %s" % (header, out))
    if not any(l.strip() for l in lines[1:]):
        raise GateError("ngspice data in %s has no rows" % out)
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as exc:
        raise GateError("unparsed ngspice data in %s: %s" % (out, exc)) from exc
    if data.shape[0] == 0 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise GateError("ngspice data in %s is empty or not finite" % out)
    return {name: data[:, i] for i, name in enumerate(header)}


def transient(netlist, d, corner, vddl, rundir, stimulus=STIMULUS):
    stop = len(stimulus) * HALF_PERIOD_S
    wave = run_ngspice(rundir, netlist, lambda nf: deck(
        nf, d, corner, vddl, "PWL(%s)" % pwl(stimulus, vddl), "tran 1n %.12g" % stop))
    t = wave.get("time")
    if t is None:
        raise GateError("transient data without time in %s" % rundir)
    if np.any(np.diff(t) <= 0) or t[0] > 0 or t[-1] < stop * (1 - 1e-9):
        raise GateError("transient in %s does not cover 0..%g s" % (rundir, stop))
    return wave


def classify(volts, vdd):
    """'1' above 0.9 VDD, '0' below 0.1 VDD, else 'X' (unknown)."""
    if volts > HIGH_FRACTION * vdd:
        return "1"
    if volts < LOW_FRACTION * vdd:
        return "0"
    return "X"


def spice_samples(wave, vdd, n):
    return [classify(float(np.interp(t, wave["time"], wave[V_OUT])), vdd)
            for t in sample_times(n)]


def compare(samples, expected):
    """(ok, reason): every sample is known and equals the model's."""
    if len(samples) != len(expected) or not expected:
        return False, "%d samples against %d expected" % (len(samples), len(expected))
    for k, (got, want) in enumerate(zip(samples, expected)):
        if want not in ("0", "1"):
            return False, "model sample %d is %r" % (k, want)
        if got != want:
            return False, "sample %d: output %s, model %s" % (k, got, want)
    return True, "all %d samples equal" % len(samples)


@dataclass
class CornerResult:
    corner: str
    vddl: float
    ok: bool
    reason: str
    samples: list = field(default_factory=list)
    expected: list = field(default_factory=list)


def run_corner(netlist, d, corner, vddl, expected, rundir, stimulus=STIMULUS):
    """Functional comparison at one corner and VDDL; returns (CornerResult, wave)."""
    try:
        wave = transient(netlist, d, corner, vddl, rundir, stimulus)
    except GateError as exc:
        return CornerResult(corner.name, vddl, False, "simulation: %s" % exc, [], list(expected)), None
    samples = spice_samples(wave, corner.vdd, len(stimulus))
    ok, reason = compare(samples, expected)
    return CornerResult(corner.name, vddl, ok, reason, samples, list(expected)), wave


def gate_verdict(results, corners=tuple(CORNERS)):
    """(ok, reasons): passes only if every named corner has a passing result."""
    by_name = {r.corner: r for r in results}
    reasons = []
    for name in corners:
        r = by_name.get(name)
        if r is None:
            reasons.append("%s: no result" % name)
        elif not r.ok:
            reasons.append("%s: %s" % (name, r.reason))
    return not reasons and bool(corners), reasons


# --- figures ----------------------------------------------------------------

def greatest(values):
    """Worst (largest) value; an empty list cannot be judged."""
    values = list(values)
    if not values:
        raise GateError("no value to judge")
    return max(values)


def crossing(t, v, level, after, rising):
    """First time after `after` where v crosses level in the given direction."""
    idx = np.nonzero(t > after)[0]
    if idx.size == 0:
        return None
    start = max(idx[0] - 1, 0)
    tt, vv = t[start:], v[start:]
    above = vv > level
    hits = np.nonzero(above[1:] & ~above[:-1])[0] if rising else np.nonzero(~above[1:] & above[:-1])[0]
    for i in hits:
        t0, t1, v0, v1 = tt[i], tt[i + 1], vv[i], vv[i + 1]
        tc = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if tc > after:
            return float(tc)
    return None


def supply_power(wave, corner, vddl):
    # sources deliver power when their branch current is negative
    return -(corner.vdd * wave["i(vdd)"] + vddl * wave["i(vddl)"])


def edge_figures(wave, corner, vddl, stimulus, static_w):
    """Per-edge delay and energy: {'rise': [(delay s, energy J)], 'fall': [...]}."""
    t = wave["time"]
    power = supply_power(wave, corner, vddl)
    out = {"rise": [], "fall": []}
    for start, value in edge_times(stimulus):
        t_in = start + EDGE_S / 2
        t_out = crossing(t, wave[V_OUT], corner.vdd / 2, start, rising=bool(value))
        if t_out is None or t_out > start + HALF_PERIOD_S:
            raise GateError("the output does not cross 50%% of VDD after the edge at %g s" % start)
        t0, t1 = start, start + HALF_PERIOD_S - SAMPLE_BEFORE_S
        window = (t >= t0) & (t <= t1)
        tw = np.concatenate(([t0], t[window], [t1]))
        pw = np.interp(tw, t, power)
        energy = float(np.trapezoid(pw, tw)) - static_w[value] * (t1 - t0)
        out["rise" if value else "fall"].append((t_out - t_in, energy))
    if not out["rise"] or not out["fall"]:
        raise GateError("the sequence needs rising and falling edges")
    return out


def static_power(netlist, d, corner, vddl, rundir):
    """{0: watts with the input low, 1: with it high} at the DC operating point."""
    watts = {}
    for value in (0, 1):
        op = run_ngspice(Path(rundir) / ("op_in%d" % value), netlist, lambda nf: deck(
            nf, d, corner, vddl, "DC %g" % (value * vddl), "op"))
        if any(len(v) != 1 for v in op.values()):
            raise GateError("operating point data is not one row")
        state = classify(float(op[V_OUT][0]), corner.vdd)
        if state != str(value):
            raise GateError("DC operating point with %s=%d gives %s=%s"
                            % (d.bench.data_input, value, d.bench.data_output, state))
        watts[value] = float(supply_power(op, corner, vddl)[0])
    return watts


def figures(netlist, d, corner, vddl, wave, rundir, stimulus=STIMULUS):
    static_w = static_power(netlist, d, corner, vddl, rundir)
    edges = edge_figures(wave, corner, vddl, stimulus, static_w)
    e_rise = float(np.mean([e for _, e in edges["rise"]]))
    e_fall = float(np.mean([e for _, e in edges["fall"]]))
    return {
        "delay_rise_s": greatest(d for d, _ in edges["rise"]),
        "delay_fall_s": greatest(d for d, _ in edges["fall"]),
        "energy_rise_J": e_rise,
        "energy_fall_J": e_fall,
        "energy_per_transition_J": (e_rise + e_fall) / 2,
        "static_power_a0_W": static_w[0],
        "static_power_a1_W": static_w[1],
        "static_power_W": (static_w[0] + static_w[1]) / 2,
    }


# --- minimum VDDL ------------------------------------------------------------

def least_working_vddl(points):
    """Least VDDL from which every tried VDDL up to the greatest works.

    points: {vddl: works}.  None when the greatest tried VDDL does not work
    or nothing was tried.  The reduction is the characteriser's.
    """
    if not points:
        return None
    return minimum_working_vddl(points)


def worst_minimum(minima):
    """The corner minimum that limits the library: the greatest (None wins)."""
    values = list(minima.values())
    if not values or any(v is None for v in values):
        return None
    return max(values)


def grid(lo, hi, step):
    n = int(round((hi - lo) / step))
    return [round(lo + k * step, 6) for k in range(n + 1)]


def fine_points(least_coarse, coarse=VDDL_COARSE, fine=VDDL_FINE, lo=VDDL_LO):
    """Fine VDDLs strictly between the coarse point below and least_coarse."""
    n = int(round(coarse / fine))
    return [round(least_coarse - k * fine, 6) for k in range(1, n)
            if least_coarse - k * fine > lo - 1e-9]


MAX_SWEEP_RUNS = len(CORNERS) * (len(grid(VDDL_LO, VDDL_HI, VDDL_COARSE))
                                 + int(round(VDDL_COARSE / VDDL_FINE)) - 1)


# --- drivers -----------------------------------------------------------------

def _prepare(netlist, verilog, workdir, stimulus, cell):
    """(Dut, expected samples); GateError when an input cannot be used."""
    netlist = Path(netlist)
    b = bench(cell)
    if not netlist.is_file():
        raise GateError("netlist %s is missing" % netlist)
    if toggles(stimulus) < 8:
        raise GateError("stimulus has %d toggles, at least 8 needed" % toggles(stimulus))
    d = dut(netlist, b)
    expected = verilog_expected(verilog, stimulus, Path(workdir) / "verilog", b)
    return d, expected


def _first(corners):
    return next(iter(corners), None)


def gate(netlist, verilog, workdir, vddl=VDDL_GATE, corners=tuple(CORNERS), stimulus=STIMULUS,
         with_figures=False, *, cell):
    """Runs the functional gate on `cell` (a name of the cell list, an
    axle.cells.Cell or a Bench); returns (ok, reasons, results, figures by corner)."""
    workdir = Path(workdir)
    try:
        d, expected = _prepare(netlist, verilog, workdir, stimulus,
                               bench(cell, vddl, _first(corners)))
    except GateError as exc:
        return False, [str(exc)], [], {}
    return _gate(netlist, d, expected, workdir, vddl, corners, stimulus, with_figures)


def _gate(netlist, d, expected, workdir, vddl, corners, stimulus, with_figures):
    """The gate on a prepared Dut and its expected samples."""
    workdir = Path(workdir)

    def one(name):
        corner = CORNERS[name]
        rundir = workdir / ("%s_vddl%03d" % (name, round(vddl * 1000)))
        result, wave = run_corner(netlist, d, corner, vddl, expected, rundir, stimulus)
        figs = None
        if with_figures and result.ok:
            try:
                figs = figures(netlist, d, corner, vddl, wave, rundir, stimulus)
            except GateError as exc:
                result = CornerResult(name, vddl, False, "figures: %s" % exc,
                                      result.samples, result.expected)
        return result, figs

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        done = list(pool.map(one, corners))
    results = [r for r, _ in done]
    figs = {r.corner: f for r, f in done if f is not None}
    ok, reasons = gate_verdict(results, corners)
    return ok, reasons, results, figs


def sweep(netlist, verilog, workdir, corners=tuple(CORNERS), stimulus=STIMULUS, *, cell):
    """Minimum working VDDL per corner; returns ({corner: {"points", "least"}}, runs)."""
    d, expected = _prepare(netlist, verilog, workdir, stimulus,
                           bench(cell, corner=_first(corners)))
    return _sweep(netlist, d, expected, workdir, corners, stimulus)


def _sweep(netlist, d, expected, workdir, corners, stimulus):
    """The sweep on a prepared Dut and its expected samples."""
    workdir = Path(workdir)
    runs = []

    def one(job):
        name, vddl = job
        rundir = workdir / ("%s_vddl%03d" % (name, round(vddl * 1000)))
        result, _ = run_corner(netlist, d, CORNERS[name], vddl, expected, rundir, stimulus)
        return name, vddl, result

    points = {name: {} for name in corners}
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        coarse = [(n, v) for n in corners for v in grid(VDDL_LO, VDDL_HI, VDDL_COARSE)]
        for name, vddl, result in pool.map(one, coarse):
            points[name][vddl] = result
            runs.append(result)
        fine = []
        for name in corners:
            least = least_working_vddl({v: r.ok for v, r in points[name].items()})
            if least is not None:
                fine += [(name, v) for v in fine_points(least)]
        for name, vddl, result in pool.map(one, fine):
            points[name][vddl] = result
            runs.append(result)
    if len(runs) > MAX_SWEEP_RUNS:
        raise GateError("sweep ran %d simulations, limit %d" % (len(runs), MAX_SWEEP_RUNS))
    return {name: {"points": points[name],
                   "least": least_working_vddl({v: r.ok for v, r in points[name].items()})}
            for name in corners}, len(runs)


def _print_gate(say, ok, reasons, results, vddl, cell):
    for r in results:
        say("  %-3s VDDL %.3f V: %s  out=%s  model=%s  (%s)" % (
            r.corner, vddl, "pass" if r.ok else "FAIL", "".join(r.samples) or "-",
            "".join(r.expected), r.reason))
    say("GATE %s %s at VDDL %.3f V%s" % ("PASS" if ok else "FAIL", cell, vddl,
                                         "" if ok else ": " + "; ".join(reasons)))


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m axle.signoff.postlayout",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("command", choices=("gate", "sweep"))
    ap.add_argument("--cell", required=True, help="a cell of the cell list (cells/<cell>)")
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--verilog", help="default lib/axle.v (the cell's module is picked by name)")
    ap.add_argument("--vddl", type=float, default=VDDL_GATE)
    ap.add_argument("--workdir", help="default build/postlayout/<cell>")
    args = ap.parse_args(argv)
    workdir = Path(args.workdir) if args.workdir else REPO / "build" / "postlayout" / args.cell
    start = time.monotonic()
    printout = []

    def say(line):
        print(line)
        printout.append(line)

    def finish(report, status):
        say("%s %s took %.1f s" % (args.command, args.cell, time.monotonic() - start))
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / ("%s.json" % args.command)).write_text(
            json.dumps(report, indent=1, sort_keys=True) + "\n")
        (workdir / ("%s.txt" % args.command)).write_text("\n".join(printout) + "\n")
        return status

    try:
        b = bench(args.cell, args.vddl)
        verilog = Path(args.verilog) if args.verilog else default_verilog()
    except GateError as exc:
        say("GATE FAIL %s: %s" % (args.cell, exc))
        return finish({"cell": args.cell, "gate": {"ok": False, "reasons": [str(exc)]}}, 1)
    say("cell %s: netlist %s, model %s, stimulus %s on %s (%d toggles), %g MHz, load %g fF on %s"
        % (b.cell, args.netlist, verilog, "".join(map(str, STIMULUS)), b.data_input,
           toggles(STIMULUS), CLOCK_HZ / 1e6, LOAD_F * 1e15, b.data_output))
    # the netlist read and the model run once, for the gate and the sweep
    try:
        d, expected = _prepare(args.netlist, verilog, workdir, STIMULUS, b)
    except GateError as exc:
        d, expected = None, None
        ok, reasons, results, figs = False, [str(exc)], [], {}
    else:
        tied = [p for p in d.ports if p.upper() in SUBSTRATE_PORTS]
        say("ports by name: %s%s" % (" ".join(d.ports),
                                     "; %s tied to VSS" % ", ".join(tied) if tied else ""))
        ok, reasons, results, figs = _gate(args.netlist, d, expected, workdir, args.vddl,
                                           tuple(CORNERS), STIMULUS,
                                           with_figures=(args.command == "sweep"))
    _print_gate(say, ok, reasons, results, args.vddl, b.cell)
    report = {"cell": b.cell,
              "gate": {"ok": ok, "reasons": reasons, "vddl": args.vddl,
                       "results": [asdict(r) for r in results]}}
    status = 0 if ok else 1
    if args.command == "sweep":
        try:
            if d is None:
                raise GateError(reasons[0])
            swept, nruns = _sweep(args.netlist, d, expected, workdir, tuple(CORNERS), STIMULUS)
        except GateError as exc:
            say("SWEEP FAIL %s: %s" % (b.cell, exc))
            swept, nruns, status = {}, 0, 1
        minima = {n: s["least"] for n, s in swept.items()}
        say("Use case 1 figures of %s (%d sweep runs, limit %d, VDDL %g..%g V, step %g V near "
            "the minimum):" % (b.cell, nruns, MAX_SWEEP_RUNS, VDDL_LO, VDDL_HI, VDDL_FINE))
        fmt = "  %-3s %-7s %-5s %-5s %-10s %-10s %-10s %-9s %-10s %-10s"
        say(fmt % ("cor", "models", "VDD", "T", "min VDDL", "delay r", "delay f",
                   "E/trans", "Pstat %s=0" % b.data_input, "Pstat %s=1" % b.data_input))
        for name, corner in CORNERS.items():
            least = minima.get(name)
            f = figs.get(name)
            at_lo = least is not None and least <= VDDL_LO + 1e-9
            least_txt = "none" if least is None else ("<=%.2f V" if at_lo else "%.2f V") % least
            cols = (name, corner.models, "%.2f" % corner.vdd, "%gC" % corner.temp_c, least_txt)
            if f:
                say(fmt % (cols + ("%.1f ps" % (f["delay_rise_s"] * 1e12),
                                   "%.1f ps" % (f["delay_fall_s"] * 1e12),
                                   "%.2f fJ" % (f["energy_per_transition_J"] * 1e15),
                                   "%.1f pW" % (f["static_power_a0_W"] * 1e12),
                                   "%.1f pW" % (f["static_power_a1_W"] * 1e12))))
            else:
                say(fmt % (cols + ("(no figures at VDDL %g V)" % args.vddl, "", "", "", "")))
            if least is None:
                status = 1
        say("  delay %s->%s and energy at VDDL %g V; the limiting corner's minimum VDDL: %s"
            % (b.data_input, b.data_output, args.vddl, worst_minimum(minima)))
        if len(figs) != len(CORNERS):
            status = 1
        report["sweep"] = {n: {"least": s["least"],
                               "points": {"%.3f" % v: r.ok for v, r in sorted(s["points"].items())}}
                           for n, s in swept.items()}
        report["sweep_runs"] = nruns
        report["figures"] = figs
        cell = cell_list.load(b.cell)
        if cell.targets:
            verdicts = judge_targets(cell, figs, minima)
            say("targets of %s's drawing (%s):" % (b.cell, "tt" if "tt" in figs else "no tt figures"))
            for name, value, limit, met in verdicts:
                say("  %-14s %-12s limit %-10s %s" % (name, "none" if value is None else "%.4g" % value,
                                                      "%.4g" % limit, "met" if met else "MISSED"))
            report["targets"] = [{"target": n, "value": v, "limit": lim, "met": m}
                                 for n, v, lim, m in verdicts]
    return finish(report, status)


def target_figures(cell, figs, minima):
    """{target: measured value or None} of the cell's drawing: its area, the
    greater of the two delays and the energy per transition at mos_tt, and the
    minimum working VDDL at each corner."""
    from axle.views.liberty import area_um2
    tt = figs.get("tt") or {}
    delays = [tt.get("delay_rise_s"), tt.get("delay_fall_s")]
    return {"area_um2": area_um2(cell),
            "delay_s": None if None in delays else greatest(delays),
            "energy_J": tt.get("energy_per_transition_J"),
            "min_vddl_tt_V": minima.get("tt"), "min_vddl_sf_V": minima.get("sf")}


def judge_targets(cell, figs, minima):
    """[(target, value, limit, met)] for each of the cell's targets: met when the
    figure is at most the limit; a figure that was not measured is not met."""
    got = target_figures(cell, figs, minima)
    return [(name, got[name], limit, got[name] is not None and got[name] <= limit)
            for name, limit in sorted(cell.targets.items())]


if __name__ == "__main__":
    sys.exit(main())
