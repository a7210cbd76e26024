"""Energy per clock cycle at 10% data activity: a level-shifting flip-flop of
the cell list beside the kit's sg13g2_dfrbp_1, and beside the shifter
axle_lsup_1 feeding a second sg13g2_dfrbp_1, in one ngspice run per corner.

    python -m axle.char.energy --cell C [--netlist N] [--shifter S] [--shifter-netlist N]
        [--kit-netlist N] [--kpex K] [--corner tt [--corner sf]] [--vddl 0.6] [--workdir D]

Every cell is extracted: C and the shifter S (default REFERENCE_SHIFTER) by
axle.signoff.pex, their netlists by default <build>/pex/<cell>.spice
(<build>: $AXLE_BUILD or build/); the kit flop from the kit's own layout by
the same path (pex.extract_kit, into the run folder) unless --kit-netlist
names a netlist made so.  The pins of C and S are read by role from their
descriptions; the kit flop's from the kit's views (kit_part): power and
ground from its LEF macro, outputs from its LEF, clock, data and reset from
its Liberty ff group (the LEF does not say which input clocks), its ports
from its CDL, all three agreeing.

The deck of a corner holds four cells side by side, each with supply
sources of its own (so each cell's VDD and VDDL energy is integrated apart)
and input sources of its own that all play the one stimulus: C; the kit
flop; S, whose output drives the D of a second kit flop (the composite).
The stimulus (stimulus()): a 100 MHz clock, low for the first half of each
period, WARMUP_CYCLES cycles with the reset held at the start and released
before the first rising edge, then MEASURED_CYCLES cycles in which D follows
activity_pattern(): a fixed pattern that changes on exactly ACTIVITY of the
cycles, at the falling clock edge half a period ahead of the rising one.
D swings to VDDL on C and on S, to VDD on the kit flop alone; clock and
reset to VDD; every source ramps in EDGE_S (the clock slew of every flop is
the same); every flop output that drives nothing else carries LOAD_F.

Energy of a cell per clock cycle: the integral, over the measured cycles
(from the start of the first to the start of the cycle after the last:
each holds one falling and one rising clock edge), of the power delivered
by each of the cell's supply sources (-V x I), divided by the number of
cycles; VDD and VDDL are summed apart.  The energy the ideal input sources
deliver into the cells' input pins is printed beside it and not counted in
the figures or ratios (the cell's supplies alone, as for the shifters).
Every flop's outputs are sampled before each rising clock edge and at the
end against the stimulus (Q the last value taken, Q_N its complement); a
flop that does not follow fails the run: its energy is no figure.

The printout gives per corner a row per cell or pair (VDD, VDDL, total and
the ratio to the kit flop), the composite's members, and the ratio of C to
the composite, with the target (C below the composite) met or missed.  It
and a JSON report go to the workdir (energy.txt, energy.json), by default
<build>/energy/<cell>.

With --liberty L (the flop's Liberty, repeatable), each L made at a
corner's VDD and temperature (its nom_voltage, nom_temperature) is replayed
over the same stimulus (liberty_replay: internal power and leakage) and must
lie within LIBERTY_TOLERANCE of the bench's figure, else the run fails.  The
kit's own Liberty (KIT_LIBERTY, typical corner) is replayed for the kit
flop and printed beside its bench figure, not judged.
"""

from __future__ import annotations

import argparse
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from axle import cells as cell_list
from axle import kit
from axle.char import check as libcheck
from axle.char import ngspice as ng
from axle.signoff import pex
from axle.signoff import postlayout as pl

REPO = Path(__file__).resolve().parents[2]
BUILD = Path(os.environ.get("AXLE_BUILD", REPO / "build"))

KIT_FLOP = "sg13g2_dfrbp_1"            # the kit flop the issue compares against
REFERENCE_SHIFTER = pl.REFERENCE_CELL  # the shifter of the composite
KIT_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"   # read for the kit flop's pin roles
VDDL = pl.VDDL_GATE
DEFAULT_CORNERS = ("tt",)

CLOCK_HZ = pl.CLOCKED_HZ
MEASURED_CYCLES = 100
ACTIVITY = 0.1                  # share of the measured cycles in which D changes
TOGGLE_OFFSET = 5               # D changes in cycles 5, 15, 25, ... of the measured ones
WARMUP_CYCLES = 2
RESET_PULSE = ((0.0, 2.5e-9),)  # held from the start, released before the first rising edge
LOAD_F = pl.LOAD_F
EDGE_S = pl.EDGE_S
SAMPLE_BEFORE_S = pl.CLOCKED_SAMPLE_BEFORE_S
TRAN = pl.CLOCKED_TRAN
LIBERTY_TOLERANCE = 0.15

ROLES_NEEDED_FLOP = ("data input", "data output", "clock", "reset", "power", "ground")


class EnergyError(RuntimeError):
    """The bench cannot give its figures."""


# --- stimulus -----------------------------------------------------------------

def activity_pattern(cycles=MEASURED_CYCLES, activity=ACTIVITY, offset=TOGGLE_OFFSET):
    """D's value in each measured cycle: starts at 0 and changes in cycle k
    (k >= 1) when k % period == offset, period = 1 / activity cycles; so
    exactly `activity` of the cycles change D, rising and falling in turn."""
    period = round(1 / activity)
    if not (abs(period * activity - 1) < 1e-9 and cycles % period == 0
            and 1 <= offset < period):
        raise EnergyError("activity %g over %d cycles (offset %d) is not a whole pattern"
                          % (activity, cycles, offset))
    data, value = [], 0
    for k in range(cycles):
        if k % period == offset:
            value = 1 - value
        data.append(value)
    return tuple(data)


def toggles(data):
    """Cycles whose D differs from the cycle before."""
    return sum(1 for a, b in zip(data, data[1:]) if a != b)


def stimulus(pattern=None, warmup=WARMUP_CYCLES):
    """The clocked stimulus: warmup cycles holding the pattern's first value,
    then the pattern; the reset of RESET_PULSE."""
    pattern = activity_pattern() if pattern is None else tuple(pattern)
    stim = pl.Clocked(data=(pattern[0],) * warmup + pattern, resets=RESET_PULSE,
                      period_s=1 / CLOCK_HZ)
    first_edge = min(t for t, v in stim.clock_changes() if v == 1)
    if not all(end + EDGE_S < first_edge for _, end in stim.resets):
        raise EnergyError("the reset is not released before the first rising clock edge")
    return stim


def window(stim, warmup=WARMUP_CYCLES):
    """(start, end, cycles) of the measured cycles."""
    n = stim.cycles - warmup
    return warmup * stim.period_s, stim.cycles * stim.period_s, n


# --- the cells and their pins ---------------------------------------------------

@dataclass(frozen=True)
class Part:
    """A cell as the bench uses it: its pins by role, each output's function
    (IQ, IQN for a flop), and which inputs swing to the low supply."""
    cell: str
    roles: dict                     # role -> tuple of pin names
    functions: dict = field(default_factory=dict)
    low_inputs: tuple = ()

    def pins(self, role):
        return self.roles.get(role, ())

    @property
    def flop(self):
        return bool(self.pins("clock"))

    def role_of(self, pin):
        for role, names in self.roles.items():
            if pin.upper() in (n.upper() for n in names):
                return role
        return None


def axle_part(name, clocked):
    """Part of a cell of the list, its pins by role from its description;
    clocked: whether the bench needs a flip-flop or a shifter there (read by
    the post-layout benches' own reading of the description)."""
    try:
        cell = cell_list.load(name)
        b = pl.bench(cell)
    except (cell_list.CellError, pl.GateError) as exc:
        raise EnergyError(str(exc)) from exc
    if b.clocked != clocked:
        raise EnergyError("%s %s a clock pin: not the %s this bench needs"
                          % (name, "has" if b.clocked else "has no",
                             "flip-flop" if clocked else "shifter"))
    low = cell.pins_of("low supply")
    if len(low) != 1:
        raise EnergyError("%s: one low supply pin needed, has %s" % (name, [p.name for p in low]))
    roles = {}
    for p in cell.pins:
        roles.setdefault(p.role, ())
        roles[p.role] += (p.name,)
    return Part(name, roles, dict(cell.function),
                tuple(p.name for p in cell.inputs if p.domain == low[0].domain))


def lef_pins(lef_text, cell):
    """{pin: (DIRECTION, USE)} of one macro of a LEF text."""
    m = re.search(r"^MACRO\s+%s\s*$(.*?)^END\s+%s\s*$" % (re.escape(cell), re.escape(cell)),
                  lef_text, re.M | re.S)
    if m is None:
        raise EnergyError("no MACRO %s in the kit's LEF" % cell)
    pins = {}
    for pm in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", m.group(1), re.M | re.S):
        d = re.search(r"^\s*DIRECTION\s+(\w+)\s*;", pm.group(2), re.M)
        u = re.search(r"^\s*USE\s+(\w+)\s*;", pm.group(2), re.M)
        if d is None or u is None:
            raise EnergyError("LEF pin %s of %s lacks DIRECTION or USE" % (pm.group(1), cell))
        pins[pm.group(1)] = (d.group(1).upper(), u.group(1).upper())
    if not pins:
        raise EnergyError("LEF macro %s has no pin" % cell)
    return pins


def kit_views():
    """(LEF, Liberty, CDL) of the kit's standard cells."""
    lib = kit.stdcell()
    return (lib / "lef" / "sg13g2_stdcell.lef", lib / "lib" / KIT_LIBERTY,
            lib / "cdl" / "sg13g2_stdcell.cdl")


def kit_part(cell, lef=None, liberty=None, cdl=None):
    """Part of a kit flip-flop: power and ground by the LEF's USE, outputs by
    its DIRECTION, the inputs' roles from the Liberty ff group (clocked_on
    the clock, next_state the data, clear the reset, which must be active
    low as the bench drives it), output functions from the Liberty; the
    CDL's .SUBCKT ports must be the LEF's pins."""
    d_lef, d_lib, d_cdl = kit_views()
    lef, liberty, cdl = Path(lef or d_lef), Path(liberty or d_lib), Path(cdl or d_cdl)
    for path in (lef, liberty, cdl):
        if not path.is_file():
            raise EnergyError("kit view %s is missing" % path)
    pins = lef_pins(lef.read_text(), cell)
    try:
        ports = ng.subckt_ports(cdl.read_text(), cell)
    except ng.NgspiceError as exc:
        raise EnergyError("kit CDL: %s" % exc) from exc
    if sorted(p.upper() for p in ports) != sorted(p.upper() for p in pins):
        raise EnergyError("%s: CDL ports %s, LEF pins %s" % (cell, ports, sorted(pins)))
    try:
        g = libcheck.lib_cell(libcheck.read_library(liberty), cell)
    except libcheck.CheckError as exc:
        raise EnergyError("kit Liberty %s: %s" % (liberty, exc)) from exc
    ffs = g.get_groups("ff")
    if len(ffs) != 1:
        raise EnergyError("%s: %d ff groups in the kit Liberty, one needed" % (cell, len(ffs)))
    ff = {k: str(libcheck._text(ffs[0].get(k)) or "").strip()
          for k in ("clocked_on", "next_state", "clear")}
    clear = ff["clear"]
    if not clear.startswith("!"):
        raise EnergyError("%s: clear %r is not an active-low pin" % (cell, clear))
    by_name = {"clock": ff["clocked_on"], "data input": ff["next_state"], "reset": clear[1:]}
    roles = {}
    for pin, (direction, use) in pins.items():
        if use == "POWER":
            role = "power"
        elif use == "GROUND":
            role = "ground"
        elif direction == "OUTPUT":
            role = "data output"
        else:
            role = next((r for r, n in by_name.items() if n == pin), None)
            if role is None:
                raise EnergyError("%s: input %s is none of the ff group's %s"
                                  % (cell, pin, by_name))
        roles.setdefault(role, ())
        roles[role] += (pin,)
    functions = {}
    for p in g.get_groups("pin"):
        name = str(p.args[0])
        if name in roles.get("data output", ()):
            functions[name] = str(libcheck._text(p.get("function")) or "").strip().strip('"')
    return Part(cell, roles, functions, ())


# --- the deck -----------------------------------------------------------------

@dataclass(frozen=True)
class Member:
    """One cell instance of the deck: label (its nodes' and sources' prefix),
    its Part, its netlist and the ports the netlist gives, and the inputs
    another member's output drives ({pin: node})."""
    label: str
    part: Part
    netlist: Path
    ports: tuple
    driven: dict = field(default_factory=dict)
    note: str = ""              # told apart from another instance of its cell

    @property
    def title(self):
        return "%s%s" % (self.part.cell, " " + self.note if self.note else "")

    def node(self, pin):
        return "%s_%s" % (self.label, pin.lower())

    def source(self, pin):
        return "v%s_%s" % (self.label, pin.lower())


def netlist_ports(netlist, part):
    """Ports of the part's subcircuit in the netlist; each a pin of the part
    (or the substrate port), every pin present."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise EnergyError("netlist of %s missing: %s" % (part.cell, netlist))
    try:
        read = pex.read_netlist(netlist)     # kept alive while its circuit is used
        ports = tuple(p.name() for p in pex.find_circuit(read, part.cell).each_pin())
    except pex.PexError as exc:
        raise EnergyError("%s: %s" % (netlist, exc)) from exc
    pins = {p.upper() for names in part.roles.values() for p in names}
    unknown = [p for p in ports if p.upper() not in pins and p.upper() not in pl.SUBSTRATE_PORTS]
    missing = sorted(pins - {p.upper() for p in ports})
    if unknown or missing:
        raise EnergyError("ports of %s in %s: unknown %s, missing %s"
                          % (part.cell, netlist, unknown, missing))
    return ports


def member(label, part, netlist, driven=None, note=""):
    return Member(label, part, Path(netlist), netlist_ports(netlist, part), dict(driven or {}),
                  note)


def _changes(m, pin, stim):
    role = m.part.role_of(pin)
    if role == "clock":
        return 0, stim.clock_changes()
    if role == "reset":
        return stim.reset_initial(), stim.reset_changes()
    if role == "data input":
        return stim.data[0], stim.data_changes()
    raise EnergyError("%s: input %s has role %s, which the bench does not drive"
                      % (m.part.cell, pin, role))


def connections(members):
    """{label: {port: node}}, the sources {name: (node, volts or PWL pin)}
    and the loaded outputs."""
    fed = {node for m in members for node in m.driven.values()}
    nets, loads = {}, []
    for m in members:
        nets[m.label] = {}
        for port in m.ports:
            role = m.part.role_of(port)
            if port.upper() in pl.SUBSTRATE_PORTS or role == "ground":
                nets[m.label][port] = "0"
            elif port in m.driven:
                nets[m.label][port] = m.driven[port]
            else:
                nets[m.label][port] = m.node(port)
            if role == "data output" and m.node(port) not in fed:
                loads.append(m.node(port))
    return nets, loads


def vectors(members):
    """What the run writes: per member its supply currents, each input
    source's voltage and current, each output's voltage."""
    out = []
    for m in members:
        for role in ("power", "low supply"):
            out += ["i(%s)" % m.source(p) for p in m.part.pins(role)]
        for role in ("clock", "reset", "data input"):
            for p in m.part.pins(role):
                if p not in m.driven:
                    out += ["v(%s)" % m.node(p), "i(%s)" % m.source(p)]
        out += ["v(%s)" % m.node(p) for p in m.part.pins("data output")]
    return tuple(out)


def deck(netlist_files, members, corner, vddl, stim):
    """The corner's deck: netlist_files, the ngspice copies beside it
    ({netlist path: file name}); one source per supply pin and per input pin
    not driven by another member."""
    nets, loads = connections(members)
    lines = []
    for m in members:
        for p in m.part.pins("power"):
            lines.append("%s %s 0 %g" % (m.source(p), m.node(p), corner.vdd))
        for p in m.part.pins("low supply"):
            lines.append("%s %s 0 %g" % (m.source(p), m.node(p), vddl))
        for role in ("clock", "reset", "data input"):
            for p in m.part.pins(role):
                if p in m.driven:
                    continue
                high = vddl if p in m.part.low_inputs else corner.vdd
                initial, changes = _changes(m, p, stim)
                lines.append("%s %s 0 PWL(%s)" % (m.source(p), m.node(p),
                                                   pl.pwl_points(initial, changes, high)))
        lines.append(ng.instance("x%s" % m.label, m.part.cell, list(m.ports), nets[m.label]))
    lines += ["c%s %s 0 %g" % (node, node, LOAD_F) for node in loads]
    title = "energy per clock: %s; corner %s, VDD %g V, VDDL %g V" % (
        ", ".join(m.part.cell for m in members), corner.name, corner.vdd, vddl)
    files = list(dict.fromkeys(netlist_files[m.netlist] for m in members))
    return ng.header(corner, files, title) + "\n".join(lines + [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "tran %s %.12g 0 %s" % (TRAN[0], stim.stop_s, TRAN[1]),
        "wrdata out.txt %s" % " ".join(vectors(members)),
        "quit",
        ".endc",
        ".end",
        ""])


def simulate(rundir, members, corner, vddl, stim):
    """Runs the corner's deck with the post-layout bench's runner; returns the
    waveforms {vector: array}."""
    rundir = Path(rundir)
    netlists = list(dict.fromkeys(m.netlist for m in members))
    files = {}

    def make(first_file):
        # the runner copies the first netlist; the others go beside it
        files[netlists[0]] = first_file
        for k, path in enumerate(netlists[1:], 1):
            try:
                files[path] = ng.prepare_workdir(rundir, path, "cell%d.sp" % k)
            except ng.NgspiceError as exc:
                raise pl.GateError(str(exc)) from exc
        return deck(files, members, corner, vddl, stim)

    try:
        wave = pl.run_ngspice(rundir, netlists[0], make, vectors(members))
    except pl.GateError as exc:
        raise EnergyError("%s: %s" % (corner.name, exc)) from exc
    t = wave.get("time")
    if t is None or np.any(np.diff(t) <= 0) or t[0] > 0 or t[-1] < stim.stop_s * (1 - 1e-9):
        raise EnergyError("%s: the transient in %s does not cover 0..%g s"
                          % (corner.name, rundir, stim.stop_s))
    return wave


# --- figures ------------------------------------------------------------------

def integral(t, y, t0, t1):
    """Trapezoidal integral of y(t) over [t0, t1], the ends interpolated."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise EnergyError("the window %g..%g s is not inside the run 0..%g s" % (t0, t1, t[-1]))
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    return float(np.trapezoid(np.interp(tw, t, y), tw))


def source_energy(t, volts, amps, t0, t1):
    """Energy a source delivers over [t0, t1]: ngspice's branch current flows
    into the source's + node, so a source delivering power has a negative
    current; volts: a number or the node's waveform."""
    return -integral(t, np.asarray(volts) * amps if np.ndim(volts) else volts * amps, t0, t1)


def member_energy(wave, m, corner, vddl, t0, t1, cycles):
    """{"VDD", "VDDL", "inputs"}: energy per cycle of the member's power pins,
    low supply pins and of the input sources driving it."""
    t = wave["time"]
    out = {"VDD": 0.0, "VDDL": 0.0, "inputs": 0.0}
    for role, key, volts in (("power", "VDD", corner.vdd), ("low supply", "VDDL", vddl)):
        for p in m.part.pins(role):
            out[key] += source_energy(t, volts, wave["i(%s)" % m.source(p)], t0, t1) / cycles
    for role in ("clock", "reset", "data input"):
        for p in m.part.pins(role):
            if p not in m.driven:
                out["inputs"] += source_energy(t, wave["v(%s)" % m.node(p)],
                                               wave["i(%s)" % m.source(p)], t0, t1) / cycles
    return out


def total(parts):
    """Sum of member energies (dicts of member_energy); "total" = VDD + VDDL."""
    out = {k: sum(p[k] for p in parts) for k in ("VDD", "VDDL", "inputs")}
    out["total"] = out["VDD"] + out["VDDL"]
    return out


def ratio(a, b):
    """a / b of two energies; a non-positive b gives no ratio (an error)."""
    if not b > 0:
        raise EnergyError("ratio to a non-positive energy %g J" % b)
    return a / b


def flop_followed(wave, m, stim, vdd):
    """(ok, reason): each output of flop m sampled before every rising clock
    edge and at the end is the value the stimulus left (IQ: D at the last
    rising edge, 0 before the first, the reset holding it; IQN: the
    complement)."""
    rising = sorted(t for t, v in stim.clock_changes() if v == 1)
    times = [t - SAMPLE_BEFORE_S for t in rising] + [stim.stop_s - SAMPLE_BEFORE_S]
    state = [0] + list(stim.data)   # before edge k: the value edge k-1 took
    for out in m.part.pins("data output"):
        fn = m.part.functions.get(out, "").replace(" ", "")
        if fn not in ("IQ", "IQN"):
            raise EnergyError("%s: output %s has function %r, not IQ or IQN"
                              % (m.part.cell, out, fn))
        want = [str(s if fn == "IQ" else 1 - s) for s in state]
        got = pl.classify_at(wave, "v(%s)" % m.node(out), times, vdd)
        bad = [k for k, (g, w) in enumerate(zip(got, want)) if g != w]
        if bad:
            k = bad[0]
            return False, ("%s %s at %.2f ns is %s, %s expected (%d of %d samples differ)"
                           % (m.title, out, times[k] * 1e9, got[k], want[k], len(bad),
                              len(times)))
    return True, "every output of %s follows (%d samples each)" % (m.title, len(times))


@dataclass(frozen=True)
class Bench:
    """The members of the deck and the rows of the table: (row name, labels)."""
    members: tuple
    rows: tuple

    def by_label(self, label):
        return next(m for m in self.members if m.label == label)


def make_bench(flop, shifter, kit, netlists):
    """The bench of flop (an Axle flip-flop), kit (the kit flop) and the
    composite shifter -> kit flop; netlists: {cell: path}."""
    for cell in (flop.cell, shifter.cell, kit.cell):
        if cell not in netlists:
            raise EnergyError("no netlist for %s" % cell)
    (s_out,) = shifter.pins("data output") or (None,)
    if s_out is None or len(shifter.pins("data output")) != 1 or len(kit.pins("data input")) != 1:
        raise EnergyError("the composite needs one shifter output and one kit flop D")
    members = (
        member("f", flop, netlists[flop.cell]),
        member("k", kit, netlists[kit.cell]),
        member("s", shifter, netlists[shifter.cell]),
        member("c", kit, netlists[kit.cell], {kit.pins("data input")[0]: "s_%s" % s_out.lower()},
               "after %s" % shifter.cell),
    )
    rows = ((flop.cell, ("f",)), (kit.cell, ("k",)),
            ("%s + %s" % (shifter.cell, kit.cell), ("s", "c")))
    for m in members:
        if m.part.flop:
            missing = [r for r in ROLES_NEEDED_FLOP if not m.part.pins(r)]
            if missing:
                raise EnergyError("%s has no pin of role %s" % (m.part.cell, missing))
    return Bench(members, rows)


def corner_figures(wave, bench, corner, vddl, stim):
    """{"members": {label: energies}, "rows": {row: energies}, "checks": [...],
    "ratios": {...}}, energies per cycle in J."""
    t0, t1, cycles = window(stim)
    members = {m.label: member_energy(wave, m, corner, vddl, t0, t1, cycles)
               for m in bench.members}
    rows = {name: total([members[l] for l in labels]) for name, labels in bench.rows}
    checks = [flop_followed(wave, m, stim, corner.vdd) for m in bench.members if m.part.flop]
    (flop_row, _), (kit_row, _), (pair_row, _) = bench.rows
    return {"members": members, "rows": rows, "checks": checks,
            "ratio_to_kit": {n: ratio(r["total"], rows[kit_row]["total"]) for n, r in rows.items()},
            "flop_to_composite": ratio(rows[flop_row]["total"], rows[pair_row]["total"])}


def table(bench, figs, corner, vddl, stim):
    """The printout's lines for one corner."""
    t0, t1, cycles = window(stim)
    data = stim.data[WARMUP_CYCLES:]
    lines = ["energy per clock cycle at %s (%s, VDD %.2f V, VDDL %.2f V, %g C): %d cycles of "
             "%g MHz after %d of warm-up, D changing in %d of them (%g%%), %g fF on each free "
             "output, %g ps ramps" % (corner.name, corner.models, corner.vdd, vddl, corner.temp_c,
                                      cycles, CLOCK_HZ / 1e6, WARMUP_CYCLES, toggles(data),
                                      100.0 * toggles(data) / cycles, LOAD_F * 1e15, EDGE_S * 1e12)]
    fmt = "  %-38s %10s %10s %10s %10s %12s"
    lines.append(fmt % ("cell", "VDD fJ", "VDDL fJ", "total fJ", "/ %s" % bench.rows[1][0],
                        "inputs fJ"))
    for name, labels in bench.rows:
        r = figs["rows"][name]
        lines.append(fmt % (name, "%.3f" % (r["VDD"] * 1e15), "%.3f" % (r["VDDL"] * 1e15),
                            "%.3f" % (r["total"] * 1e15), "%.3f" % figs["ratio_to_kit"][name],
                            "%.3f" % (r["inputs"] * 1e15)))
        if len(labels) > 1:
            for label in labels:
                m = bench.by_label(label)
                e = figs["members"][label]
                lines.append(fmt % ("    %s" % m.title,
                    "%.3f" % (e["VDD"] * 1e15), "%.3f" % (e["VDDL"] * 1e15),
                    "%.3f" % ((e["VDD"] + e["VDDL"]) * 1e15), "", "%.3f" % (e["inputs"] * 1e15)))
    r = figs["flop_to_composite"]
    lines.append("  %s / (%s): %.3f; target below 1: %s" % (
        bench.rows[0][0], bench.rows[2][0], r, "met" if r < 1 else "MISSED"))
    lines.append("  inputs: energy of the ideal input sources into the cell's pins, not counted")
    for ok, reason in figs["checks"]:
        lines.append("  %s: %s" % ("pass" if ok else "FAIL", reason))
    return lines


# --- Liberty replay ---------------------------------------------------------------

_LEAKAGE_UNITS = {"1pw": 1e-12, "1nw": 1e-9, "1uw": 1e-6, "1mw": 1e-3}
_VOLTAGE_UNITS = {"1v": 1.0, "1mv": 1e-3}


def when_holds(expr, state):
    """A Liberty `when` expression (pins; ! or a trailing ' for not, * & or
    space for and, + | for or, ^ for xor, parentheses) on state {pin: 0/1}."""
    tokens = re.findall(r"[A-Za-z_][\w\[\]]*|[!*&|+^()']|\S", expr)
    out, prev_operand = [], False
    for tok in tokens:
        if tok in ("*", "&"):
            out.append(" and "); prev_operand = False
        elif tok in ("+", "|"):
            out.append(" or "); prev_operand = False
        elif tok == "^":
            out.append(" != "); prev_operand = False
        elif tok == "!":
            if prev_operand:
                out.append(" and ")
            out.append(" not "); prev_operand = False
        elif tok == "'":
            out.insert(len(out) - 1, " not ")
        elif tok == "(":
            if prev_operand:
                out.append(" and ")
            out.append("("); prev_operand = False
        elif tok == ")":
            out.append(")"); prev_operand = True
        elif tok in state:
            if prev_operand:
                out.append(" and ")
            out.append("(%d == 1)" % state[tok]); prev_operand = True
        else:
            raise EnergyError("when %r: %r is no pin of the state %s" % (expr, tok, sorted(state)))
    try:
        return bool(eval("".join(out), {"__builtins__": {}}, {}))
    except SyntaxError:
        raise EnergyError("when %r is not understood" % expr) from None


def _table_at(group, x, y=None):
    """A power table at (x, y) or (x), linear within the index and from its two
    last points beyond it; a scalar table is its value."""
    rows = [libcheck.numbers(r) for r in (group.get("values") or [])]
    i1 = group.get_attributes("index_1")
    if not i1:
        if len(rows) != 1 or len(rows[0]) != 1:
            raise EnergyError("a power table without index is not one value")
        return rows[0][0]
    idx1 = libcheck.numbers(i1[0])
    i2 = group.get_attributes("index_2")
    if not i2:
        return float(_interp(idx1, rows[0] if len(rows) == 1 else [r[0] for r in rows], x))
    idx2 = libcheck.numbers(i2[0])
    if y is None:
        raise EnergyError("a two-index power table needs a load")
    column = [_interp(idx2, row, y) for row in rows]
    return float(_interp(idx1, column, x))


def _interp(index, values, x):
    if len(index) != len(values) or not index:
        raise EnergyError("power table: %d index points, %d values" % (len(index), len(values)))
    if len(index) == 1:
        return values[0]
    k = int(np.clip(np.searchsorted(index, x) - 1, 0, len(index) - 2))
    x0, x1, v0, v1 = index[k], index[k + 1], values[k], values[k + 1]
    return v0 + (v1 - v0) * (x - x0) / (x1 - x0)


def _lib_text(g, name, default=""):
    return str(libcheck._text(g.get(name)) if g.get_attributes(name) else default).strip().strip('"')


def liberty_replay(lib_path, part, stim, vdd, load_f=LOAD_F, slew_s=EDGE_S,
                   warmup=WARMUP_CYCLES):
    """Energy per measured cycle that the cell's Liberty gives for the bench's
    stimulus: {"VDD", "VDDL"} in J, to set beside the bench's (within
    LIBERTY_TOLERANCE).  part: the cell's Part (pins by role); vdd: the VDD
    of the Liberty's corner.

    Read from the Liberty (liberty-parser): internal_power groups of the
    input pins (CLK, D: rise_power/fall_power over the pin's transition, the
    group whose `when` holds in the state just before the edge, else one
    without `when`), of the outputs (related_pin the clock, over the clock's
    transition and load_f), leakage_power per state (`when`, else
    cell_leakage_power), each charged to its related_pg_pin (power role:
    VDD, low supply: VDDL; without it, the cell's one power pin); units from
    the library; the ramps' 0-100% time converted to the library's slew
    thresholds and derate.  The replay sums over the measured cycles each
    clock edge's energy, each D change's, each output change's, load_f x
    VDD^2 per output rise (the load's charge comes from VDD and the bench
    counts it), and the leakage of the state held over each half-period.
    The flop's Liberty must give these at the bench's corner; a cell absent
    from it, a table it cannot read or a `when` it cannot evaluate fails.
    """
    lib = libcheck.read_library(lib_path)
    try:
        g = libcheck.lib_cell(lib, part.cell)
        cap_f = libcheck.cap_unit_f(lib)
        time_s = libcheck.time_unit_s(lib)
    except libcheck.CheckError as exc:
        raise EnergyError("%s: %s" % (lib_path, exc)) from exc
    volt = _VOLTAGE_UNITS.get(_lib_text(lib, "voltage_unit", "1V").lower())
    leak_w = _LEAKAGE_UNITS.get(_lib_text(lib, "leakage_power_unit").lower())
    if volt is None or leak_w is None:
        raise EnergyError("%s: voltage_unit or leakage_power_unit not understood" % lib_path)
    energy_j = volt * cap_f
    lo = float(lib.get("slew_lower_threshold_pct_rise") or 20)
    hi = float(lib.get("slew_upper_threshold_pct_rise") or 80)
    derate = float(lib.get("slew_derate_from_library") or 1)
    slew = slew_s * (hi - lo) / 100 / derate / time_s
    load = load_f / cap_f
    (clock,), (data,) = part.pins("clock"), part.pins("data input")
    (reset,) = part.pins("reset")
    power = part.pins("power")
    if len(power) != 1:
        raise EnergyError("%s: one power pin needed, has %s" % (part.cell, power))
    supply_of = {p: "VDD" for p in power}
    supply_of.update({p: "VDDL" for p in part.pins("low supply")})
    totals = {"VDD": 0.0, "VDDL": 0.0}
    pins = {str(p.args[0]): p for p in g.get_groups("pin")}
    missing = [p for p in (clock, data) + part.pins("data output") if p not in pins]
    if missing:
        raise EnergyError("%s: no Liberty pin %s" % (part.cell, missing))

    def charge(grp, joules):
        pg = _lib_text(grp, "related_pg_pin") or power[0]
        if pg not in supply_of:
            raise EnergyError("%s: related_pg_pin %s is no supply pin" % (part.cell, pg))
        totals[supply_of[pg]] += joules

    def outputs_of(q):
        return {o: (q if part.functions[o].replace(" ", "") == "IQ" else 1 - q)
                for o in part.pins("data output")}

    def pin_event(pin, rising, state, related=None, y=None):
        groups = [x for x in pins[pin].get_groups("internal_power")
                  if _lib_text(x, "related_pin") == (related or "")]
        chosen = [x for x in groups if _lib_text(x, "when") and when_holds(_lib_text(x, "when"), state)]
        chosen = chosen or [x for x in groups if not _lib_text(x, "when")]
        if len(chosen) > 1 and len({_lib_text(x, "related_pg_pin") for x in chosen}) != len(chosen):
            raise EnergyError("%s pin %s: %d internal_power groups hold in %s"
                              % (part.cell, pin, len(chosen), state))
        for x in chosen:
            tables = x.get_groups("rise_power" if rising else "fall_power")
            if len(tables) != 1:
                raise EnergyError("%s pin %s: no %s_power" % (part.cell, pin,
                                                               "rise" if rising else "fall"))
            charge(x, _table_at(tables[0], slew, y) * energy_j)

    leak = [(x, _lib_text(x, "when")) for x in g.get_groups("leakage_power")]
    cell_leak = g.get("cell_leakage_power")
    half = stim.period_s / 2
    n = stim.cycles - warmup
    for k in range(warmup, stim.cycles):
        q_old, q_new, d_old, d_new = (stim.data[k - 1], stim.data[k], stim.data[k - 1],
                                      stim.data[k])
        st = {clock: 1, data: d_old, reset: 1, **outputs_of(q_old)}
        pin_event(clock, False, st)
        st[clock] = 0
        if d_new != d_old:
            pin_event(data, bool(d_new), st)
            st[data] = d_new
        low_state = dict(st)
        pin_event(clock, True, st)
        st[clock] = 1
        if q_new != q_old:
            for o, v in outputs_of(q_new).items():
                pin_event(o, bool(v), st, related=clock, y=load)
                if v:
                    totals["VDD"] += load_f * vdd ** 2
            st.update(outputs_of(q_new))
        for held in (low_state, st):
            hits = [x for x, w in leak if w and when_holds(w, held)]
            if hits:
                for x in hits:
                    charge(x, float(x.get("value")) * leak_w * half)
            elif cell_leak is not None:
                totals["VDD"] += float(cell_leak) * leak_w * half
            else:
                raise EnergyError("%s: no leakage for state %s" % (part.cell, held))
    return {key: value / n for key, value in totals.items()}


def liberty_within(replayed, measured, tolerance=LIBERTY_TOLERANCE):
    """(ok, relative difference) of the replayed total against the bench's."""
    a, b = sum(replayed.values()), measured
    if not b > 0:
        raise EnergyError("bench energy %g J is not positive" % b)
    rel = (a - b) / b
    return abs(rel) <= tolerance, rel


def liberty_corner(lib_path):
    """(nom_voltage V, nom_temperature C) of a Liberty file."""
    lib = libcheck.read_library(lib_path)
    try:
        return float(lib.get("nom_voltage")), float(lib.get("nom_temperature"))
    except (TypeError, ValueError):
        raise EnergyError("%s: nom_voltage or nom_temperature missing" % lib_path) from None


def for_corner(libs, corner):
    """The Liberty files of `libs` made at the corner's VDD and temperature."""
    return [lib for lib in libs if all(abs(a - b) < 1e-6 for a, b in zip(
        liberty_corner(lib), (corner.vdd, corner.temp_c)))]


def replay_lines(bench, figs, corner, stim, flop_libs, kit_lib):
    """(ok, lines): the flop's Liberty files of this corner replayed against
    the bench (each within LIBERTY_TOLERANCE), and the kit flop's Liberty,
    printed beside its bench figure with no verdict.  A Liberty file that
    cannot be replayed fails."""
    ok, lines = True, []
    (flop_row, (flop_label,)), (kit_row, (kit_label,)), _ = bench.rows
    pairs = [(lib, flop_row, flop_label, True) for lib in flop_libs]
    if kit_lib is not None:
        pairs.append((kit_lib, kit_row, kit_label, False))
    for lib, row, label, judged in pairs:
        part = bench.by_label(label).part
        try:
            r = liberty_replay(lib, part, stim, corner.vdd)
            within, rel = liberty_within(r, figs["rows"][row]["total"])
        except (EnergyError, libcheck.CheckError) as exc:
            ok = False
            lines.append("  FAIL: %s's Liberty %s cannot be replayed: %s" % (row, lib, exc))
            continue
        verdict = (("within %g%%: %s" % (LIBERTY_TOLERANCE * 100, "pass" if within else "FAIL"))
                   if judged else "not judged")
        lines.append("  %s from its Liberty %s: VDD %.3f fJ, VDDL %.3f fJ, total %.3f fJ; bench "
                     "%.3f fJ, %+.1f%%, %s" % (row, Path(lib).name, r["VDD"] * 1e15,
                                               r["VDDL"] * 1e15, sum(r.values()) * 1e15,
                                               figs["rows"][row]["total"] * 1e15, rel * 100,
                                               verdict))
        ok = ok and (within or not judged)
    return ok, lines


# --- driver -------------------------------------------------------------------

def kit_netlist(workdir, kpex_path, cell=KIT_FLOP):
    """The kit flop extracted from the kit's layout into workdir/pex."""
    out = Path(workdir) / "pex" / ("%s.spice" % cell)
    try:
        pex.extract_kit(cell, out, kpex=kpex_path)
    except pex.PexError as exc:
        raise EnergyError("extraction of %s: %s" % (cell, exc)) from exc
    return out


def run(cell, netlist, shifter, shifter_netlist, kit_cell, kit_netlist_path, workdir,
        corners=DEFAULT_CORNERS, vddl=VDDL, stim=None):
    """Builds the bench, runs each corner (at most ng.MAX_PARALLEL at once);
    returns (bench, {corner: figures})."""
    stim = stimulus() if stim is None else stim
    unknown = [c for c in corners if c not in ng.CORNERS]
    if unknown or not corners:
        raise EnergyError("corners %s, known %s" % (list(corners), sorted(ng.CORNERS)))
    flop, s, k = axle_part(cell, True), axle_part(shifter, False), kit_part(kit_cell)
    b = make_bench(flop, s, k, {cell: netlist, shifter: shifter_netlist,
                                kit_cell: kit_netlist_path})

    def one(name):
        corner = ng.CORNERS[name]
        wave = simulate(Path(workdir) / name, b.members, corner, vddl, stim)
        return name, corner_figures(wave, b, corner, vddl, stim)

    with ThreadPoolExecutor(max_workers=min(len(corners), ng.MAX_PARALLEL)) as pool:
        return b, dict(pool.map(one, corners))


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m axle.char.energy",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("--cell", required=True, help="a flip-flop of the cell list")
    ap.add_argument("--netlist", help="its extracted netlist (default <build>/pex/<cell>.spice)")
    ap.add_argument("--shifter", default=REFERENCE_SHIFTER)
    ap.add_argument("--shifter-netlist", help="default <build>/pex/<shifter>.spice")
    ap.add_argument("--kit-netlist", help="%s extracted by axle.signoff.pex (default: extracted "
                    "here from the kit's layout)" % KIT_FLOP)
    ap.add_argument("--kpex", default=str(pex.DEFAULT_KPEX))
    ap.add_argument("--corner", action="append", choices=sorted(ng.CORNERS))
    ap.add_argument("--vddl", type=float, default=VDDL)
    ap.add_argument("--workdir", help="default <build>/energy/<cell>")
    ap.add_argument("--liberty", action="append", default=[],
                    help="the cell's Liberty, replayed at the corner of its nom_voltage and "
                    "nom_temperature (repeatable)")
    args = ap.parse_args(argv)
    workdir = Path(args.workdir) if args.workdir else BUILD / "energy" / args.cell
    corners = tuple(args.corner or DEFAULT_CORNERS)
    start = time.monotonic()
    printout = []

    def say(line):
        print(line, flush=True)
        printout.append(line)

    report = {"cell": args.cell, "shifter": args.shifter, "kit": KIT_FLOP, "vddl": args.vddl,
              "corners": {}}
    status = 0
    try:
        netlist = Path(args.netlist or BUILD / "pex" / ("%s.spice" % args.cell))
        s_netlist = Path(args.shifter_netlist or BUILD / "pex" / ("%s.spice" % args.shifter))
        k_netlist = (Path(args.kit_netlist) if args.kit_netlist
                     else kit_netlist(workdir, args.kpex))
        stim = stimulus()
        say("cell %s (%s), kit flop %s (%s), composite %s (%s) -> %s; stimulus D %s"
            % (args.cell, netlist, KIT_FLOP, k_netlist, args.shifter, s_netlist, KIT_FLOP,
               "".join(map(str, stim.data[WARMUP_CYCLES:]))))
        b, figs = run(args.cell, netlist, args.shifter, s_netlist, KIT_FLOP, k_netlist, workdir,
                      corners, args.vddl, stim)
    except EnergyError as exc:
        say("ENERGY FAIL %s: %s" % (args.cell, exc))
        status = 1
    else:
        for name in corners:
            f = figs[name]
            for line in table(b, f, ng.CORNERS[name], args.vddl, stim):
                say(line)
            if not all(ok for ok, _ in f["checks"]):
                status = 1
            corner = ng.CORNERS[name]
            try:
                mine = for_corner(args.liberty, corner)
                kit_lib = next(iter(for_corner([kit_views()[1]], corner)), None)
            except (EnergyError, libcheck.CheckError) as exc:
                say("  FAIL: Liberty: %s" % exc)
                status, mine, kit_lib = 1, [], None
            replay_ok, lines = replay_lines(b, f, corner, stim, mine, kit_lib)
            for line in lines:
                say(line)
            status = status if replay_ok else 1
            report["corners"][name] = {
                "rows": f["rows"], "members": {m.title: f["members"][m.label]
                                               for m in b.members},
                "ratio_to_kit": f["ratio_to_kit"], "flop_to_composite": f["flop_to_composite"],
                "target_met": f["flop_to_composite"] < 1,
                "checks": [{"ok": ok, "reason": r} for ok, r in f["checks"]]}
    say("energy %s took %.1f s" % (args.cell, time.monotonic() - start))
    report["ok"] = status == 0
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "energy.json").write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")
    (workdir / "energy.txt").write_text("\n".join(printout) + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
