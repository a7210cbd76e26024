"""Post-extraction functional gate and VDDL sweep of a cell of the cell list:
a level-up shifter, or a level-shifting flip-flop (a cell with a clock pin).

    python -m axle.signoff.postlayout gate  --cell C --netlist N [--verilog V] [--vddl 0.6] [--workdir D]
    python -m axle.signoff.postlayout sweep --cell C --netlist N [--verilog V] [--workdir D]
                                            [--reference-report R]

The cell (axle.cells) names the subcircuit and the Verilog module and gives
the pins and their roles.  The model is the cell's own beside its
description (cells/<cell>/<cell>.v) when it has one, else lib/axle.v, in
which the cell's module is picked by name (--verilog overrides).  A
description that does not fit a bench below is an error, never a guess.

Shifter bench (no clock pin).  Its data input and output are the
characteriser's reading of the description (axle.char.lsup.bench_of, the
lsup family's shape); the gate further needs one power, one low supply and
one ground pin, the data input in the low supply's (VDDL) domain and the
data output in the power supply's (VDD) domain.

gate: the input sequence STIMULUS, one value per half-period of a 1 MHz
clock (at least 8 toggles, held values included), drives the data input from
0 V to VDDL with EDGE_S ramps from an ideal source (no driver cell); the data
output carries LOAD_F to ground.  ngspice runs the netlist (the extracted one
from axle.signoff.pex; ports joined by name, a substrate port sub! tied to
VSS as a row's tap cells tie it) at each corner of CORNERS.  The output is
sampled SAMPLE_BEFORE_S before the end of each half-period: '1' above
0.9 VDD, '0' below 0.1 VDD, otherwise 'X' (unknown, a failure).  The expected
samples come from Icarus Verilog running the cell's module with the same
sequence, sampled at the same times.  A corner passes when every sample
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
low and input high, and their mean).

Clocked bench (a cell with a pin of role "clock"): one data input in the low
supply's domain, one clock and one reset pin and one or more data outputs in
the power supply's domain, one pin of each supply role.  The reset role is
driven active low (as the kit's flops' RESET_B): the description has no
field for its polarity, so a model whose outputs then never take both values
is refused.  gate: the stimulus CLOCKED_STIMULUS (a Clocked; at least
MIN_CYCLES cycles of a CLOCKED_HZ clock, low for the first half of each
period), the data input taking its value for each rising clock edge at the
falling edge before (half a period of setup), single and held values of both
levels; the reset held at the start (the initial state) and pulsed, asserted
and released between two clock edges, once in a clock-low and once in a
clock-high phase (check_clocked refuses a stimulus without any of these).
The data input swings to VDDL, clock and reset to VDD, EDGE_S ramps; each
data output carries LOAD_F.  Every data output is sampled
CLOCKED_SAMPLE_BEFORE_S before every clock edge and before the end, each
output at each time one item, classified and compared with the model run on
the same events as above; both commands also print the delays the gate's
runs give (clock to output, rise and fall, and reset to output: 50% of the
input's ramp to 50% of VDD, the greatest over the edges that move the
output).  sweep: the gate at its VDDL, then per corner the minimum working
VDDL at the clocked stimulus' clock, walking the coarse grid from VDDL_HI
down to its first failure and then the fine points below the least coarse
pass down to theirs (a point below a failure cannot change the reduction
above, so it is not run; the gate's own VDDL counts as tried).  Beside it go
the minima at 1 MHz of the reference shifter REFERENCE_CELL, read from its
sweep report (default <build>/postlayout/<reference>/sweep.json, <build>
being $AXLE_BUILD or build/): a report that is missing or lacks a figure is
printed as such and fails the command.  Energy and static power are not
measured for a clocked cell.

The printout and a JSON report go to the workdir (sweep.txt, sweep.json;
gate.txt, gate.json), by default <build>/postlayout/<cell>.
"""

import argparse
import json
import math
import os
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
BUILD = Path(os.environ.get("AXLE_BUILD", REPO / "build"))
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
# The bench's nodes, by pin role; a pin joins the node of its role (the
# second pin of a role the node with a 2, and so on).
ROLE_NODES = {"data input": "din", "data output": "dout", "clock": "clk", "reset": "rst",
              "power": "vdd", "low supply": "vddl", "ground": "vss"}
# The LVS runset names the substrate sub! when no tie in the cell joins it to
# VSS; in a row the tap cells hold it at VSS, so the bench does the same.
SUBSTRATE_PORTS = {"SUB!": "vss"}
V_IN, V_OUT = "v(din)", "v(dout)"
SUPPLY_VECTORS = ("i(vdd)", "i(vddl)")
VECTORS = (V_IN, V_OUT) + SUPPLY_VECTORS     # the shifter bench's
TOOL_TIMEOUT_S = ng.HANG_GUARD_S   # hang guard only; a time-out is a failure

# The clocked bench (cells with a clock pin): a 100 MHz clock, at least 32
# cycles of it.
CLOCKED_HZ = 100e6
MIN_CYCLES = 32
CLOCKED_SAMPLE_BEFORE_S = 0.5e-9
# ngspice's step and largest step: half the input ramp
CLOCKED_TRAN = ("10p", "50p")
# The shifter whose minimum working VDDL at 1 MHz is printed beside a clocked
# cell's.
REFERENCE_CELL = "axle_lsup_1"


class GateError(RuntimeError):
    """A step of the gate could not run or its output could not be read."""


@dataclass(frozen=True)
class Bench:
    """What the bench needs of the cell's description: the pins it drives and
    samples, by role, and the node of each pin."""
    cell: str
    data_input: str
    data_outputs: tuple
    nodes: dict               # upper-case pin name -> bench node
    clock: str = None
    reset: str = None

    @property
    def clocked(self):
        return self.clock is not None

    @property
    def data_output(self):
        """The one data output of a shifter."""
        if len(self.data_outputs) != 1:
            raise GateError("%s has data outputs %s, not one" % (self.cell, list(self.data_outputs)))
        return self.data_outputs[0]

    @property
    def inputs(self):
        return tuple(p for p in (self.data_input, self.clock, self.reset) if p is not None)

    def node(self, pin):
        return self.nodes[pin.upper()]

    @property
    def vectors(self):
        """What a transient writes: every input and output, then the supply currents."""
        return tuple("v(%s)" % self.node(p) for p in self.inputs + self.data_outputs) + SUPPLY_VECTORS

    def swing(self, pin, corner, vddl):
        """High level of an input's source: the data input is in VDDL's domain,
        clock and reset in VDD's (the benches below check it)."""
        return vddl if pin == self.data_input else corner.vdd


def clocked_cell(cell):
    """A cell with a clock pin gets the clocked bench (cell: an axle.cells.Cell)."""
    return bool(cell.pins_of("clock"))


def _role_nodes(cell):
    nodes, seen = {}, {}
    for p in cell.pins:
        seen[p.role] = seen.get(p.role, 0) + 1
        nodes[p.name.upper()] = ROLE_NODES[p.role] + ("" if seen[p.role] == 1 else str(seen[p.role]))
    return nodes


def _clocked_bench(cell):
    """The clocked bench's reading of a description: one pin of each role but
    the data outputs (one or more), the data input in the low supply's domain,
    clock, reset and outputs in the power supply's."""
    one = ("data input", "clock", "reset", "power", "low supply", "ground")
    wrong = {role: [p.name for p in cell.pins_of(role)] for role in one
             if len(cell.pins_of(role)) != 1}
    if wrong or not cell.outputs:
        raise GateError("%s: the clocked bench needs one pin of each role %s and a data output; "
                        "roles %s, data outputs %s" % (cell.name, list(one), wrong,
                                                       [p.name for p in cell.outputs]))
    (din,), (clk,), (rst,) = cell.pins_of("data input"), cell.pins_of("clock"), cell.pins_of("reset")
    high, low = cell.pins_of("power")[0].domain, cell.pins_of("low supply")[0].domain
    for pin, domain, role in [(din, low, "low supply")] + [
            (p, high, "power") for p in (clk, rst, *cell.outputs)]:
        if pin.domain != domain:
            raise GateError("%s: %s is in domain %s, not the %s's %s"
                            % (cell.name, pin.name, pin.domain, role, domain))
    return Bench(cell.name, din.name, tuple(p.name for p in cell.outputs), _role_nodes(cell),
                 clock=clk.name, reset=rst.name)


def bench(cell, vddl=VDDL_GATE, corner=None):
    """Bench of a cell (a name of the cell list, an axle.cells.Cell, or a
    Bench, returned as it is).

    A cell with a clock pin gets the clocked bench.  Otherwise the family's
    shape (one data input on the low supply, one output on the power supply,
    one pin of each supply role) is lsup.bench_of's, at the gate's conditions
    (corner: a name of CORNERS, default the first; vddl).  The gate adds its
    nodes and keeps the substrate port's name free.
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
    if clocked_cell(cell):
        b = _clocked_bench(cell)
    else:
        try:
            shape = lsup.bench_of(cell, lsup.Conditions(CORNERS[corner], vddl))
        except (lsup.FamilyError, RecordError) as exc:
            raise GateError(str(exc)) from exc
        b = Bench(shape.cell, shape.data_in, (shape.data_out,), _role_nodes(cell))
    clash = sorted(set(b.nodes) & set(SUBSTRATE_PORTS))
    if clash:
        raise GateError("%s: pins %s share the substrate port's name" % (cell.name, clash))
    return b


@dataclass(frozen=True)
class Clocked:
    """A clocked stimulus.  The clock is low for the first half of each period
    and rises in its middle; data[k] is the data input's value for the rising
    edge of cycle k, set at the falling edge before it (at 0 for cycle 0);
    resets: (assertion, release) of each reset pulse, the ramps' starts in
    seconds, an assertion at 0 meaning held from the start."""
    data: tuple
    resets: tuple
    period_s: float = 1 / CLOCKED_HZ

    @property
    def cycles(self):
        return len(self.data)

    @property
    def half_s(self):
        return self.period_s / 2

    @property
    def stop_s(self):
        """The run ends where the next cycle's rising edge would be."""
        return self.cycles * self.period_s + self.half_s

    def clock_changes(self):
        return [change for k in range(self.cycles)
                for change in ((k * self.period_s + self.half_s, 1), ((k + 1) * self.period_s, 0))]

    def data_changes(self):
        return [(k * self.period_s, self.data[k]) for k in range(1, self.cycles)
                if self.data[k] != self.data[k - 1]]

    def reset_changes(self):
        """Active low: 0 while asserted."""
        out = []
        for start, end in sorted(self.resets):
            if start > 0:
                out.append((start, 0))
            out.append((end, 1))
        return out

    def reset_initial(self):
        return 0 if any(start == 0 for start, _ in self.resets) else 1

    def sample_times(self):
        return [t - CLOCKED_SAMPLE_BEFORE_S for t, _ in self.clock_changes()] + [
            self.stop_s - CLOCKED_SAMPLE_BEFORE_S]

    def phase(self, t):
        """(start, end, clock level) of the half-period holding time t."""
        k = math.floor(t / self.half_s)
        return k * self.half_s, (k + 1) * self.half_s, k % 2


# 36 cycles: both edges of D, single and held values of both levels; the
# reset held at the start, then pulsed inside the low phase of cycle 12 and
# the high phase of cycle 24, each after a cycle that takes a 1 (so the
# pulse moves the outputs) and before one that takes a 1 again.
CLOCKED_STIMULUS = Clocked(
    data=(1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 1, 0, 0, 1,
          0, 1, 1, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 1, 0, 1),
    resets=((0.0, 2.5e-9), (121.5e-9, 123.5e-9), (246.5e-9, 248.5e-9)))


def _runs(values):
    """Lengths of the runs of equal values: [(value, length)]."""
    out = []
    for v in values:
        if out and out[-1][0] == v:
            out[-1] = (v, out[-1][1] + 1)
        else:
            out.append((v, 1))
    return out


def check_clocked(stim):
    """GateError unless the clocked stimulus has MIN_CYCLES cycles or more, the
    data input rising and falling with single and held values of both
    levels, and reset pulses asserted and released between two clock edges
    (before the next sample), one in a clock-low and one in a clock-high
    phase after the start."""
    problems = []
    if stim.cycles < MIN_CYCLES:
        problems.append("%d clock cycles, at least %d needed" % (stim.cycles, MIN_CYCLES))
    if set(stim.data) - {0, 1}:
        problems.append("data values %s are not 0 or 1" % sorted(set(stim.data) - {0, 1}))
    edges = {v for _, v in stim.data_changes()}
    if edges != {0, 1}:
        problems.append("the data input does not both rise and fall")
    runs = _runs(stim.data)
    for level in (0, 1):
        lengths = [n for v, n in runs if v == level]
        if 1 not in lengths or not any(n > 1 for n in lengths):
            problems.append("the data input has no single and held value %d" % level)
    phases = set()
    last_end = -1.0
    for start, end in sorted(stim.resets):
        lo, hi, level = stim.phase(start)
        if not (start > last_end and end > start and (start == 0 or start >= lo + EDGE_S)
                and end + EDGE_S <= hi - CLOCKED_SAMPLE_BEFORE_S and hi <= stim.stop_s):
            problems.append("reset pulse %.2f-%.2f ns is not asserted and released between two "
                            "clock edges before the next sample" % (start * 1e9, end * 1e9))
        elif start > 0:
            phases.add(level)
        last_end = end
    for level, name in ((0, "clock-low"), (1, "clock-high")):
        if level not in phases:
            problems.append("no reset pulse inside a %s phase" % name)
    if problems:
        raise GateError("clocked stimulus refused: " + "; ".join(problems))


@dataclass(frozen=True)
class Plan:
    """One bench run's events: each input pin's level at 0 and its changes
    [(start of the ramp s, 0 or 1)], the sample times, the outputs sampled,
    the run's length and ngspice's transient line."""
    inputs: dict
    samples: tuple
    outputs: tuple
    stop_s: float
    tran: str

    def labels(self):
        """One per item, in the order of the sample lists: each sample time,
        each output."""
        if len(self.outputs) == 1:
            return ["sample %d" % k for k in range(len(self.samples))]
        return ["sample %d of %s (%.2f ns)" % (k, out, t * 1e9)
                for k, t in enumerate(self.samples) for out in self.outputs]


def default_stimulus(b):
    return CLOCKED_STIMULUS if b.clocked else STIMULUS


def plan(stimulus, b):
    """The events of `stimulus` on bench b (a shifter's tuple or a Clocked)."""
    if b.clocked != isinstance(stimulus, Clocked):
        raise GateError("%s %s a clock pin: the stimulus must %sbe clocked"
                        % (b.cell, "has" if b.clocked else "has no", "" if b.clocked else "not "))
    if b.clocked:
        return Plan({b.data_input: (stimulus.data[0], tuple(stimulus.data_changes())),
                     b.clock: (0, tuple(stimulus.clock_changes())),
                     b.reset: (stimulus.reset_initial(), tuple(stimulus.reset_changes()))},
                    tuple(stimulus.sample_times()), b.data_outputs, stimulus.stop_s,
                    "tran %s %.12g 0 %s" % (CLOCKED_TRAN[0], stimulus.stop_s, CLOCKED_TRAN[1]))
    stop = len(stimulus) * HALF_PERIOD_S
    return Plan({b.data_input: (stimulus[0], tuple(edge_times(stimulus)))},
                tuple(sample_times(len(stimulus))), b.data_outputs, stop, "tran 1n %.12g" % stop)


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


def default_verilog(cell=None):
    """The cell's own model beside its description (cells/<cell>/<cell>.v)
    when it has one, else the library's lib/axle.v."""
    if cell is not None:
        own = cell_list.CELLS_DIR / cell / ("%s.v" % cell)
        if own.is_file():
            return own
    model = REPO / "lib" / "axle.v"
    if not model.is_file():
        raise GateError("Verilog model %s is missing (pass --verilog)" % model)
    return model


def _steps_ns(times):
    """Delays in ns from each time to the next (the first from 0), on whole
    picoseconds so that they add up to the times exactly."""
    ps = [round(t * 1e12) for t in times]
    return ["%.3f" % ((b - a) / 1000) for a, b in zip([0] + ps, ps)]


def testbench(p, b):
    """Icarus bench of Plan p: the module named as the cell, joined by its
    pin names; each input's changes in an initial block of its own, one
    SAMPLE line per sample time with every sampled output's value."""
    ins, outs = [b.node(pin) for pin in p.inputs], [b.node(pin) for pin in p.outputs]
    lines = ["`timescale 1ns/1ps", "module %s;" % TB_TOP,
             "  reg %s;" % ", ".join(ins), "  wire %s;" % ", ".join(outs),
             "  %s dut (%s);" % (b.cell, ", ".join(".%s(%s)" % (pin, b.node(pin))
                                                  for pin in list(p.inputs) + list(p.outputs)))]
    for pin, (initial, changes) in p.inputs.items():
        steps = ["%s = 1'b%d;" % (b.node(pin), initial)]
        steps += ["#%s %s = 1'b%d;" % (dt, b.node(pin), v)
                  for dt, (_, v) in zip(_steps_ns([t for t, _ in changes]), changes)]
        lines.append("  initial begin %s end" % " ".join(steps))
    shown = (" ".join(["%b"] * len(outs)), ", ".join(outs))
    steps = ['#%s $display("SAMPLE %d %s", %s);' % ((dt, k) + shown)
             for k, dt in enumerate(_steps_ns(p.samples))]
    lines += ["  initial begin %s $finish; end" % " ".join(steps), "endmodule", ""]
    return "\n".join(lines)


def verilog_expected(model, stimulus, workdir, cell):
    """Samples of the cell's outputs from its module in the Verilog model: a
    list of '0', '1', 'x' or 'z', one per item (each sample time, each
    sampled output).  cell: a name, an axle.cells.Cell or a Bench."""
    b = bench(cell)
    p = plan(stimulus, b)
    model, workdir = Path(model), Path(workdir)
    if not model.is_file():
        raise GateError("Verilog model %s is missing" % model)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise GateError("%s not found" % tool)
    workdir.mkdir(parents=True, exist_ok=True)
    tb = workdir / "tb.v"
    tb.write_text(testbench(p, b))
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
            values = [v.lower() for v in parts[2:]]
            if len(parts) != 2 + len(p.outputs) or not set(values) <= {"0", "1", "x", "z"}:
                raise GateError("unparsed Verilog sample line %r" % line)
            samples[int(parts[1])] = values
    if sorted(samples) != list(range(len(p.samples))):
        raise GateError("Verilog gave samples %s for %d sample times"
                        % (sorted(samples), len(p.samples)))
    return [v for k in range(len(p.samples)) for v in samples[k]]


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


def pwl_points(initial, changes, high):
    """ngspice PWL points of a source from `initial` (0 or 1) through each
    (ramp start s, value) change, EDGE_S ramps, levels 0 and `high` volts."""
    points, level = [(0.0, initial * high)], initial
    for start, value in changes:
        if value == level:
            raise GateError("a change at %g s to the level the input already has" % start)
        points += [(start, level * high), (start + EDGE_S, value * high)]
        level = value
    return " ".join("%.12g %.6g" % p for p in points)


def pwl(stimulus, vddl):
    """The shifter's data input."""
    return pwl_points(stimulus[0], edge_times(stimulus), vddl)


def deck(netlist_file, d, corner, vddl, sources, analysis):
    """netlist_file: the ngspice copy that ng.prepare_workdir put beside the deck;
    d: the Dut; sources: {input pin: ngspice source}.  Sources VDD, VDDL
    (their currents are the supply currents); LOAD_F on every data output."""
    b = d.bench
    nodes = {**b.nodes, **SUBSTRATE_PORTS}
    return ng.header(corner, netlist_file, "%s post-layout: corner %s, VDD %g V, VDDL %g V"
                     % (d.cell, corner.name, corner.vdd, vddl)) + "\n".join([
        "VDD vdd 0 %g" % corner.vdd,
        "VDDL vddl 0 %g" % vddl,
        "VSS vss 0 0"] + [
        "VIN_%s %s 0 %s" % (b.node(pin), b.node(pin), src) for pin, src in sources.items()] + [
        ng.instance("XDUT", d.cell, list(d.ports), {p: nodes[p.upper()] for p in d.ports})] + [
        "CLOAD_%s %s 0 %g" % (b.node(pin), b.node(pin), LOAD_F) for pin in b.data_outputs] + [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        # 12 digits: at 9, two time points beside an input breakpoint print
        # alike and the strictly increasing time check refuses a good run
        "set numdgt=12",
        analysis,
        "wrdata out.txt %s" % " ".join(b.vectors),
        "quit",
        ".endc",
        ".end",
        ""])


def run_ngspice(rundir, netlist, make_deck, vectors=VECTORS):
    """Prepares rundir, runs make_deck(netlist_file) with the shared runner
    (axle.char.ngspice.run_deck); returns out.txt's columns (vectors)."""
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
    return read_wrdata(rundir / "out.txt", vectors)


def read_wrdata(out, vectors=VECTORS):
    """Columns of an ngspice wrdata file (one scale column, then `vectors`)."""
    out = Path(out)
    if not out.is_file():
        raise GateError("ngspice wrote no data in %s" % out.parent)
    lines = out.read_text().splitlines()
    header = lines[0].split() if lines else []
    # first column: the plot's scale (time for a transient, a source for op)
    if len(header) != 1 + len(vectors) or header[1:] != list(vectors):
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
    b = d.bench
    p = plan(stimulus, b)
    sources = {pin: "PWL(%s)" % pwl_points(initial, changes, b.swing(pin, corner, vddl))
               for pin, (initial, changes) in p.inputs.items()}
    wave = run_ngspice(rundir, netlist, lambda nf: deck(nf, d, corner, vddl, sources, p.tran),
                       b.vectors)
    t = wave.get("time")
    if t is None:
        raise GateError("transient data without time in %s" % rundir)
    if np.any(np.diff(t) <= 0) or t[0] > 0 or t[-1] < p.stop_s * (1 - 1e-9):
        raise GateError("transient in %s does not cover 0..%g s" % (rundir, p.stop_s))
    return wave


def classify(volts, vdd):
    """'1' above 0.9 VDD, '0' below 0.1 VDD, else 'X' (unknown)."""
    if volts > HIGH_FRACTION * vdd:
        return "1"
    if volts < LOW_FRACTION * vdd:
        return "0"
    return "X"


def classify_at(wave, vector, times, vdd):
    return [classify(float(np.interp(t, wave["time"], wave[vector])), vdd) for t in times]


def spice_samples(wave, vdd, n):
    """The shifter's output at its n sample times."""
    return classify_at(wave, V_OUT, sample_times(n), vdd)


def sampled(wave, vdd, p, b):
    """Every item of Plan p (each sample time, each output), classified."""
    per_output = [classify_at(wave, "v(%s)" % b.node(o), p.samples, vdd) for o in p.outputs]
    return [v for at_time in zip(*per_output) for v in at_time]


def compare(samples, expected, labels=None):
    """(ok, reason): every sample is known and equals the model's.  labels:
    the items' names for the reason (default sample 0, 1, ...)."""
    if len(samples) != len(expected) or not expected:
        return False, "%d samples against %d expected" % (len(samples), len(expected))
    labels = labels or ["sample %d" % k for k in range(len(expected))]
    for k, want in enumerate(expected):
        if want not in ("0", "1"):
            return False, "model %s is %r" % (labels[k], want)
    bad = [k for k, (got, want) in enumerate(zip(samples, expected)) if got != want]
    if bad:
        k = bad[0]
        more = "" if len(bad) == 1 else " (%d of %d samples differ)" % (len(bad), len(expected))
        return False, "%s: output %s, model %s%s" % (labels[k], samples[k], expected[k], more)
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
        p = plan(stimulus, d.bench)
        wave = transient(netlist, d, corner, vddl, rundir, stimulus)
    except GateError as exc:
        return CornerResult(corner.name, vddl, False, "simulation: %s" % exc, [], list(expected)), None
    samples = sampled(wave, corner.vdd, p, d.bench)
    ok, reason = compare(samples, expected, p.labels())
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
            nf, d, corner, vddl, {d.bench.data_input: "DC %g" % (value * vddl)}, "op"))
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


def clocked_figures(wave, corner, stimulus, b):
    """Delays the clocked gate's run gives: {output: {"clock_rise_s",
    "clock_fall_s", and "reset_rise_s" or "reset_fall_s"}}, each the greatest
    over the edges that move the output (50% of the input's ramp, its
    middle, to 50% of VDD): clock, the rising clock edges with no reset
    change before the next clock edge; reset, the assertions after the start."""
    t = wave["time"]
    edges = sorted(te for te, _ in stimulus.clock_changes()) + [stimulus.stop_s]
    resets = [te for te, _ in stimulus.reset_changes()]
    asserted = [te for te, v in stimulus.reset_changes() if v == 0]
    rising = [te for te, v in stimulus.clock_changes() if v == 1]
    out = {}
    for o in b.data_outputs:
        v = wave["v(%s)" % b.node(o)]
        found = {}
        for kind, starts in (("clock", [te for te in rising
                                        if not any(te <= r < min(x for x in edges if x > te)
                                                   for r in resets)]),
                             ("reset", asserted)):
            for start in starts:
                end = min(x for x in edges if x > start)
                before = classify(float(np.interp(start, t, v)), corner.vdd)
                after = classify(float(np.interp(end - CLOCKED_SAMPLE_BEFORE_S, t, v)), corner.vdd)
                if "X" in (before, after):
                    raise GateError("%s is unknown around the %s edge at %g s" % (o, kind, start))
                if before == after:
                    continue
                edge = "rise" if after == "1" else "fall"
                t_out = crossing(t, v, corner.vdd / 2, start, rising=(edge == "rise"))
                if t_out is None or t_out > end:
                    raise GateError("%s does not cross 50%% of VDD after the %s edge at %g s"
                                    % (o, kind, start))
                found.setdefault("%s_%s_s" % (kind, edge), []).append(t_out - (start + EDGE_S / 2))
        missing = [k for k in ("clock_rise_s", "clock_fall_s") if k not in found]
        if missing or not any(k.startswith("reset_") for k in found):
            raise GateError("%s: the stimulus gives no %s edge" % (
                o, ", ".join(missing) or "reset"))
        order = ("clock_rise_s", "clock_fall_s", "reset_rise_s", "reset_fall_s")
        out[o] = {k: greatest(found[k]) for k in order if k in found}
    return out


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


def walk_down(works):
    """The clocked sweep's points of one corner: works(vddl) -> bool for the
    coarse grid from VDDL_HI down to its first failure, then for the fine
    points below the least coarse pass down to theirs.  A point below a
    failure cannot change least_working_vddl, so it is not tried.
    Returns {vddl: works}."""
    points = {}

    def tried(v):
        if v not in points:
            points[v] = bool(works(v))
        return points[v]

    for v in sorted(grid(VDDL_LO, VDDL_HI, VDDL_COARSE), reverse=True):
        if not tried(v):
            break
    least = least_working_vddl(points)
    if least is not None:
        for v in fine_points(least):
            if not tried(v):
                break
    return points


# --- drivers -----------------------------------------------------------------

def _prepare(netlist, verilog, workdir, stimulus, cell):
    """(Dut, expected samples); GateError when an input cannot be used.
    stimulus: the bench's kind (a shifter's tuple or a Clocked), None for
    the bench's default."""
    netlist = Path(netlist)
    b = bench(cell)
    stimulus = default_stimulus(b) if stimulus is None else stimulus
    if not netlist.is_file():
        raise GateError("netlist %s is missing" % netlist)
    p = plan(stimulus, b)
    if b.clocked:
        check_clocked(stimulus)
    elif toggles(stimulus) < 8:
        raise GateError("stimulus has %d toggles, at least 8 needed" % toggles(stimulus))
    d = dut(netlist, b)
    expected = verilog_expected(verilog, stimulus, Path(workdir) / "verilog", b)
    n = len(p.outputs)
    still = [o for j, o in enumerate(p.outputs) if not {"0", "1"} <= set(expected[j::n])]
    if still:
        raise GateError("the model's samples of %s do not take both values: the stimulus "
                        "does not exercise them" % ", ".join(still))
    return d, expected


def _first(corners):
    return next(iter(corners), None)


def gate(netlist, verilog, workdir, vddl=VDDL_GATE, corners=tuple(CORNERS), stimulus=None,
         with_figures=False, *, cell):
    """Runs the functional gate on `cell` (a name of the cell list, an
    axle.cells.Cell or a Bench); returns (ok, reasons, results, figures by
    corner).  stimulus: None for the bench's default."""
    workdir = Path(workdir)
    try:
        b = bench(cell, vddl, _first(corners))
        stimulus = default_stimulus(b) if stimulus is None else stimulus
        d, expected = _prepare(netlist, verilog, workdir, stimulus, b)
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
                figs = (clocked_figures(wave, corner, stimulus, d.bench) if d.bench.clocked
                        else figures(netlist, d, corner, vddl, wave, rundir, stimulus))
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


def sweep(netlist, verilog, workdir, corners=tuple(CORNERS), stimulus=None, *, cell):
    """Minimum working VDDL per corner; returns ({corner: {"points", "least"}}, runs)."""
    b = bench(cell, corner=_first(corners))
    stimulus = default_stimulus(b) if stimulus is None else stimulus
    d, expected = _prepare(netlist, verilog, workdir, stimulus, b)
    return _sweep(netlist, d, expected, workdir, corners, stimulus)


def _sweep(netlist, d, expected, workdir, corners, stimulus, known=()):
    """The sweep on a prepared Dut and its expected samples.  known:
    CornerResults of the same bench already run (the gate's), which the
    clocked sweep's walk counts as tried."""
    workdir = Path(workdir)
    if d.bench.clocked:
        return _walk_sweep(netlist, d, expected, workdir, corners, stimulus, known)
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


def _walk_sweep(netlist, d, expected, workdir, corners, stimulus, known):
    """walk_down at each corner, the corners side by side."""
    known = {(r.corner, round(r.vddl, 6)): r for r in known}

    def one_corner(name):
        results, ran = {}, []

        def works(vddl):
            r = known.get((name, vddl))
            if r is None:
                rundir = workdir / ("%s_vddl%03d" % (name, round(vddl * 1000)))
                r, _ = run_corner(netlist, d, CORNERS[name], vddl, expected, rundir, stimulus)
                ran.append(r)
            results[vddl] = r
            return r.ok

        walk_down(works)
        return name, results, len(ran)

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        done = list(pool.map(one_corner, corners))
    runs = sum(n for _, _, n in done)
    if runs > MAX_SWEEP_RUNS:
        raise GateError("sweep ran %d simulations, limit %d" % (runs, MAX_SWEEP_RUNS))
    return {name: {"points": results,
                   "least": least_working_vddl({v: r.ok for v, r in results.items()})}
            for name, results, _ in done}, runs


def reference_minima(path):
    """(cell, {corner: minimum working VDDL}) of a shifter's sweep report
    (sweep.json of the sweep command); GateError when the report is
    missing or unreadable or lacks a corner's minimum."""
    path = Path(path)
    if not path.is_file():
        raise GateError("sweep report %s is missing" % path)
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as exc:
        raise GateError("sweep report %s is unreadable: %s" % (path, exc)) from exc
    swept = report.get("sweep") if isinstance(report, dict) else None
    minima = {}
    for name in CORNERS:
        least = swept.get(name, {}).get("least") if isinstance(swept, dict) and isinstance(
            swept.get(name), dict) else None
        if isinstance(least, bool) or not isinstance(least, (int, float)) or not least > 0:
            raise GateError("sweep report %s has no minimum VDDL for %s" % (path, name))
        minima[name] = float(least)
    return report.get("cell", "?"), minima


def _least_text(least):
    if least is None:
        return "none"
    return ("<=%.2f V" if least <= VDDL_LO + 1e-9 else "%.2f V") % least


def _print_gate(say, ok, reasons, results, vddl, b):
    for r in results:
        if len(b.data_outputs) == 1:
            say("  %-3s VDDL %.3f V: %s  out=%s  model=%s  (%s)" % (
                r.corner, vddl, "pass" if r.ok else "FAIL", "".join(r.samples) or "-",
                "".join(r.expected), r.reason))
            continue
        say("  %-3s VDDL %.3f V: %s  (%s)" % (r.corner, vddl, "pass" if r.ok else "FAIL", r.reason))
        n = len(b.data_outputs)
        for j, o in enumerate(b.data_outputs):
            say("      %-5s out=%s" % (o, "".join(r.samples[j::n]) or "-"))
            say("      %-5s mod=%s" % ("", "".join(r.expected[j::n])))
    say("GATE %s %s at VDDL %.3f V%s" % ("PASS" if ok else "FAIL", b.cell, vddl,
                                         "" if ok else ": " + "; ".join(reasons)))


def describe(b, stimulus, netlist, verilog):
    """The printout's first line: what the gate runs."""
    if not b.clocked:
        return ("cell %s: netlist %s, model %s, stimulus %s on %s (%d toggles), %g MHz, load %g fF "
                "on %s" % (b.cell, netlist, verilog, "".join(map(str, stimulus)), b.data_input,
                           toggles(stimulus), CLOCK_HZ / 1e6, LOAD_F * 1e15, b.data_output))
    pulses = ", ".join("%.1f-%.1f ns%s" % (a * 1e9, e * 1e9, "" if a == 0 else
                                          " (clock %s)" % ("low", "high")[stimulus.phase(a)[2]])
                       for a, e in sorted(stimulus.resets))
    return ("cell %s: netlist %s, model %s, clocked stimulus: %d cycles of %g MHz on %s; %s %s "
            "set at the falling edge before each rising one; %s low %s; %s sampled %g ns before "
            "every clock edge and the end, load %g fF each"
            % (b.cell, netlist, verilog, stimulus.cycles, 1e-6 / stimulus.period_s, b.clock,
               b.data_input, "".join(map(str, stimulus.data)), b.reset, pulses,
               " ".join(b.data_outputs), CLOCKED_SAMPLE_BEFORE_S * 1e9, LOAD_F * 1e15))


def _print_clocked_figures(say, b, figs, vddl):
    say("delays of %s from the gate's runs at VDDL %g V (50%% of the input's ramp to 50%% of VDD, "
        "the greatest over the edges that move the output; %g fF on each output):"
        % (b.cell, vddl, LOAD_F * 1e15))
    for name in CORNERS:
        f = figs.get(name)
        if not f:
            say("  %-3s (no delays: the gate did not pass there)" % name)
            continue
        say("  %-3s %s" % (name, "  ".join(
            "%s->%s %s %.1f ps" % (b.clock if k.startswith("clock") else b.reset, o,
                                   k.split("_")[1], v * 1e12)
            for o in b.data_outputs for k, v in f[o].items())))


def _print_clocked_sweep(say, b, swept, nruns, figs, vddl, reference):
    """The clocked sweep's printout; returns 1 when a figure is missing."""
    status = 0
    minima = {n: s["least"] for n, s in swept.items()}
    try:
        ref_cell, ref = reference_minima(reference)
        ref_note = "%s's sweep report %s" % (ref_cell, reference)
    except GateError as exc:
        ref_cell, ref, ref_note = REFERENCE_CELL, None, "NO FIGURE: %s" % exc
        status = 1
    stim = CLOCKED_STIMULUS
    say("minimum working VDDL of %s at %g MHz on %s (%s set half a period ahead of each rising "
        "edge; %d sweep runs, limit %d; VDDL %g..%g V walked down, step %g V near the minimum), "
        "beside %s at %g MHz (%s):" % (b.cell, 1e-6 / stim.period_s, b.clock, b.data_input,
                                        nruns, MAX_SWEEP_RUNS, VDDL_LO, VDDL_HI, VDDL_FINE,
                                        ref_cell, CLOCK_HZ / 1e6, ref_note))
    fmt = "  %-3s %-7s %-5s %-5s %-16s %-16s"
    say(fmt % ("cor", "models", "VDD", "T", "%s" % b.cell, "%s" % ref_cell))
    for name, corner in CORNERS.items():
        least = minima.get(name)
        say(fmt % (name, corner.models, "%.2f" % corner.vdd, "%gC" % corner.temp_c,
                   _least_text(least), "-" if ref is None else _least_text(ref[name])))
        if least is None:
            status = 1
    say("  the limiting corner's minimum VDDL: %s %s, %s %s" % (
        b.cell, _least_text(worst_minimum(minima)), ref_cell,
        "-" if ref is None else _least_text(worst_minimum(ref))))
    _print_clocked_figures(say, b, figs, vddl)
    say("  not measured for a clocked cell: energy per transition, static power")
    if len(figs) != len(CORNERS):
        status = 1
    return status, {"report": str(reference), "cell": ref_cell, "minima": ref,
                    "error": None if ref is not None else ref_note}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m axle.signoff.postlayout",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("command", choices=("gate", "sweep"))
    ap.add_argument("--cell", required=True, help="a cell of the cell list (cells/<cell>)")
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--verilog", help="default the cell's own cells/<cell>/<cell>.v, else "
                    "lib/axle.v (the cell's module is picked by name)")
    ap.add_argument("--vddl", type=float, default=VDDL_GATE)
    ap.add_argument("--workdir", help="default <build>/postlayout/<cell>")
    ap.add_argument("--reference-report", help="a clocked cell's sweep: the reference shifter's "
                    "sweep.json (default <build>/postlayout/%s/sweep.json)" % REFERENCE_CELL)
    args = ap.parse_args(argv)
    workdir = Path(args.workdir) if args.workdir else BUILD / "postlayout" / args.cell
    reference = Path(args.reference_report or BUILD / "postlayout" / REFERENCE_CELL / "sweep.json")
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
        verilog = Path(args.verilog) if args.verilog else default_verilog(b.cell)
    except GateError as exc:
        say("GATE FAIL %s: %s" % (args.cell, exc))
        return finish({"cell": args.cell, "gate": {"ok": False, "reasons": [str(exc)]}}, 1)
    stimulus = default_stimulus(b)
    say(describe(b, stimulus, args.netlist, verilog))
    # the netlist read and the model run once, for the gate and the sweep
    try:
        d, expected = _prepare(args.netlist, verilog, workdir, stimulus, b)
    except GateError as exc:
        d, expected = None, None
        ok, reasons, results, figs = False, [str(exc)], [], {}
    else:
        tied = [p for p in d.ports if p.upper() in SUBSTRATE_PORTS]
        say("ports by name: %s%s" % (" ".join(d.ports),
                                     "; %s tied to VSS" % ", ".join(tied) if tied else ""))
        # a clocked gate's delays come from its own runs, so both commands give them
        ok, reasons, results, figs = _gate(args.netlist, d, expected, workdir, args.vddl,
                                           tuple(CORNERS), stimulus,
                                           with_figures=(args.command == "sweep" or b.clocked))
    _print_gate(say, ok, reasons, results, args.vddl, b)
    report = {"cell": b.cell,
              "gate": {"ok": ok, "reasons": reasons, "vddl": args.vddl,
                       "results": [asdict(r) for r in results]}}
    status = 0 if ok else 1
    if b.clocked and args.command == "gate":
        _print_clocked_figures(say, b, figs, args.vddl)
        report["figures"] = figs
    if args.command == "sweep":
        try:
            if d is None:
                raise GateError(reasons[0])
            swept, nruns = _sweep(args.netlist, d, expected, workdir, tuple(CORNERS), stimulus,
                                  known=results)
        except GateError as exc:
            say("SWEEP FAIL %s: %s" % (b.cell, exc))
            swept, nruns, status = {}, 0, 1
        report["sweep"] = {n: {"least": s["least"],
                               "points": {"%.3f" % v: r.ok for v, r in sorted(s["points"].items())}}
                           for n, s in swept.items()}
        report["sweep_runs"] = nruns
        report["figures"] = figs
        if b.clocked:
            bad, report["reference"] = _print_clocked_sweep(say, b, swept, nruns, figs, args.vddl,
                                                            reference)
            status = status or bad
        else:
            status = _print_shifter_sweep(say, b, swept, nruns, figs, args.vddl, report) or status
    return finish(report, status)


def _print_shifter_sweep(say, b, swept, nruns, figs, vddl, report):
    """The shifter sweep's printout (Use case 1 figures, the drawing's
    targets); returns 1 when a figure is missing."""
    status = 0
    minima = {n: s["least"] for n, s in swept.items()}
    say("Use case 1 figures of %s (%d sweep runs, limit %d, VDDL %g..%g V, step %g V near "
        "the minimum):" % (b.cell, nruns, MAX_SWEEP_RUNS, VDDL_LO, VDDL_HI, VDDL_FINE))
    fmt = "  %-3s %-7s %-5s %-5s %-10s %-10s %-10s %-9s %-10s %-10s"
    say(fmt % ("cor", "models", "VDD", "T", "min VDDL", "delay r", "delay f",
               "E/trans", "Pstat %s=0" % b.data_input, "Pstat %s=1" % b.data_input))
    for name, corner in CORNERS.items():
        least = minima.get(name)
        f = figs.get(name)
        cols = (name, corner.models, "%.2f" % corner.vdd, "%gC" % corner.temp_c,
                _least_text(least))
        if f:
            say(fmt % (cols + ("%.1f ps" % (f["delay_rise_s"] * 1e12),
                               "%.1f ps" % (f["delay_fall_s"] * 1e12),
                               "%.2f fJ" % (f["energy_per_transition_J"] * 1e15),
                               "%.1f pW" % (f["static_power_a0_W"] * 1e12),
                               "%.1f pW" % (f["static_power_a1_W"] * 1e12))))
        else:
            say(fmt % (cols + ("(no figures at VDDL %g V)" % vddl, "", "", "", "")))
        if least is None:
            status = 1
    say("  delay %s->%s and energy at VDDL %g V; the limiting corner's minimum VDDL: %s"
        % (b.data_input, b.data_output, vddl, worst_minimum(minima)))
    if len(figs) != len(CORNERS):
        status = 1
    cell = cell_list.load(b.cell)
    if cell.targets:
        verdicts = judge_targets(cell, figs, minima)
        say("targets of %s's drawing (%s):" % (b.cell, "tt" if "tt" in figs else "no tt figures"))
        for name, value, limit, met in verdicts:
            say("  %-14s %-12s limit %-10s %s" % (name, "none" if value is None else "%.4g" % value,
                                                  "%.4g" % limit, "met" if met else "MISSED"))
        report["targets"] = [{"target": n, "value": v, "limit": lim, "met": m}
                             for n, v, lim, m in verdicts]
    return status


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
