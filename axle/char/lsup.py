"""Characterisation of the level-up shifter family (axle_lsup_*), ports X A VDD VDDL VSS.

Liberty:
    python -m axle.char.lsup --netlist N --vddl 0.6 --width W --out L.lib
The minimum working VDDL at 1 MHz is found on the extracted netlist by
axle.signoff.postlayout (its sweep), which uses minimum_working_vddl below.

The netlist is a path (the hand schematic, or the extracted netlist later);
the cell is instantiated by port name from its .subckt line.

Figures, all from the project's own ngspice runs:
  delay      input at 50% of VDDL to output at 50% of VDD
  transition output 20% to 80% of VDD (derate 1), likewise the input ramp:
             a linear ramp whose 20-80% time is the table's input transition
  internal   energy from VDD and VDDL over the edge's window, less the static
             power of the state after the edge times the window, less the
             load's C*VDD^2 on a rising output (the tool adds 0.5*C*VDD^2 on
             each edge itself, so a rise-fall pair sums to the supply energy)
  pin cap    charge the input source moves over an edge's window / VDDL,
             averaged over the table (rise and fall separately)
Each edge is a run of its own from the DC state of the level before it.
  leakage    DC static power per input state (VDD and VDDL supplies); the
             output level is checked against the state
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from axle.char import ngspice as ng

CELL = "axle_lsup_1"

# The kit library's 7x7 delay-table grid (input transition ns, load pF).
DEFAULT_SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
DEFAULT_LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# Thresholds (fractions of the pin's own supply), as the kit library states them.
INPUT_THRESHOLD = 0.5
OUTPUT_THRESHOLD = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8
SLEW_DERATE = 1.0
HIGH_FRACTION = 0.9       # a static output counts as high above 0.9 VDD ...
LOW_FRACTION = 0.1        # ... and as low below 0.1 VDD

EDGE_START_NS = 0.2
SETTLE_NS = 10.0          # after the input ramp, before the next edge
TRAN_STEP = "1p"
TRAN_MAX_STEP = "5p"


@dataclass(frozen=True)
class Conditions:
    corner: ng.Corner
    vddl: float


@dataclass
class Characterisation:
    cell: str
    cond: Conditions
    slews_ns: tuple
    loads_pf: tuple
    tables: dict = field(default_factory=dict)   # name -> [[value per load] per slew]
    rise_capacitance_pf: float = 0.0
    fall_capacitance_pf: float = 0.0
    leakage_pw: dict = field(default_factory=dict)  # when-string -> pW
    runs: int = 0


def check_grid(slews_ns, loads_pf):
    """Table indices must be positive and strictly ascending (Liberty's order)."""
    for name, idx in (("slews", slews_ns), ("loads", loads_pf)):
        idx = list(idx)
        if not idx or idx[0] <= 0 or any(b <= a for a, b in zip(idx, idx[1:])):
            raise ValueError(f"{name} {idx}: not positive and strictly ascending")


def worst_state_leakage(leakage_pw: dict) -> float:
    """cell_leakage_power: the worst (greatest) state."""
    if not leakage_pw:
        raise ValueError("no leakage states")
    return max(leakage_pw.values())


def mean(values) -> float:
    values = list(values)
    if not values:
        raise ValueError("mean of nothing")
    return sum(values) / len(values)


def ramp_ns(slew_ns: float) -> float:
    """Full 0-100% ramp whose lower-upper threshold time is slew_ns."""
    return slew_ns * SLEW_DERATE / (SLEW_UPPER - SLEW_LOWER)


def _supplies(cond: Conditions) -> str:
    return (f"VVDD vdd 0 {cond.corner.vdd:g}\n"
            f"VVDDL vddl 0 {cond.vddl:g}\n"
            f"VVSS vss 0 0\n")


def timing_deck(netlist_file, ports, cond: Conditions, slew_ns, load_pf, edge, cell=CELL):
    """One edge of A ('rise' or 'fall') from the DC state of the other level.

    Each edge starts from DC because the shifter's inner nodes settle over
    microseconds: a fall 10 ns after a rise came out about 8% faster than one
    from the settled state, so the settled state is the slower, safe one.
    Returns (deck, required measurement names, window length in ns).
    """
    vdd, vddl = cond.corner.vdd, cond.vddl
    ramp = ramp_ns(slew_ns)
    hold = ramp + SETTLE_NS
    t_e = EDGE_START_NS
    t_stop = t_e + hold
    v0, v1 = (0.0, vddl) if edge == "rise" else (vddl, 0.0)
    a = ng.pwl([(0, v0), (t_e * 1e-9, v0), ((t_e + ramp) * 1e-9, v1)])
    vin, vout = INPUT_THRESHOLD * vddl, OUTPUT_THRESHOLD * vdd
    lo, hi = SLEW_LOWER * vdd, SLEW_UPPER * vdd
    window = f"from={t_e:.6g}n to={t_stop:.6g}n"
    first, second = (lo, hi) if edge == "rise" else (hi, lo)
    deck = ng.header(cond.corner, netlist_file,
                     f"{cell} {edge} slew {slew_ns} ns load {load_pf} pF")
    deck += _supplies(cond)
    deck += f"VA a 0 {a}\n"
    deck += ng.instance("XDUT", cell, ports,
                        {"X": "x", "A": "a", "VDD": "vdd", "VDDL": "vddl", "VSS": "vss"}) + "\n"
    deck += f"CLOAD x 0 {load_pf:g}p\n"
    deck += f".tran {TRAN_STEP} {t_stop:.6g}n 0 {TRAN_MAX_STEP}\n"
    deck += "\n".join([
        f".meas tran delay trig v(a) val={vin:g} {edge}=1 targ v(x) val={vout:g} {edge}=1",
        f".meas tran transition trig v(x) val={first:g} {edge}=1 targ v(x) val={second:g} {edge}=1",
        f".meas tran q_vdd integ i(vvdd) {window}",
        f".meas tran q_vddl integ i(vvddl) {window}",
        f".meas tran q_a integ i(va) {window}",
    ]) + "\n.end\n"
    return deck, ["delay", "transition", "q_vdd", "q_vddl", "q_a"], hold


def leakage_deck(netlist_file, ports, cond: Conditions, a_high: bool, cell=CELL):
    """A held at one level: the run starts from the DC operating point."""
    vddl = cond.vddl
    deck = ng.header(cond.corner, netlist_file, f"{cell} static A={int(a_high)}")
    deck += _supplies(cond)
    deck += f"VA a 0 {vddl if a_high else 0:g}\n"
    deck += ng.instance("XDUT", cell, ports,
                        {"X": "x", "A": "a", "VDD": "vdd", "VDDL": "vddl", "VSS": "vss"}) + "\n"
    deck += ".tran 10p 1n\n"
    deck += "\n".join([
        ".meas tran i_vdd avg i(vvdd) from=0.5n to=1n",
        ".meas tran i_vddl avg i(vvddl) from=0.5n to=1n",
        ".meas tran v_x find v(x) at=1n",
    ]) + "\n.end\n"
    return deck, ["i_vdd", "i_vddl", "v_x"]


def static_power_w(meas, cond: Conditions, a_high: bool) -> float:
    """Static power from a leakage run; an output at the wrong level is an error."""
    vdd = cond.corner.vdd
    level_ok = meas["v_x"] > HIGH_FRACTION * vdd if a_high else meas["v_x"] < LOW_FRACTION * vdd
    if not level_ok:
        raise ng.NgspiceError(f"static state A={int(a_high)}: X at {meas['v_x']:.3g} V")
    return -(vdd * meas["i_vdd"] + cond.vddl * meas["i_vddl"])


def characterise(netlist: Path, cond: Conditions, workdir: Path, cell: str = CELL,
                 slews_ns=DEFAULT_SLEWS_NS, loads_pf=DEFAULT_LOADS_PF,
                 max_runs: int | None = None, parallel: int = ng.MAX_PARALLEL) -> Characterisation:
    workdir = Path(workdir)
    netlist_file = ng.prepare_workdir(workdir, netlist)
    ports = ng.subckt_ports((workdir / netlist_file).read_text(), cell)
    check_grid(slews_ns, loads_pf)
    n_runs = 2 * len(slews_ns) * len(loads_pf) + 2
    budget = ng.RunBudget(max_runs if max_runs is not None else n_runs)

    jobs, keys = [], []
    for i, s in enumerate(slews_ns):
        for j, c in enumerate(loads_pf):
            for edge in ("rise", "fall"):
                deck, req, hold = timing_deck(netlist_file, ports, cond, s, c, edge, cell)
                jobs.append((f"{edge}_{i}_{j}", deck, req))
                keys.append((i, j, edge, hold))
    for a_high in (False, True):
        deck, req = leakage_deck(netlist_file, ports, cond, a_high, cell)
        jobs.append((f"static_a{int(a_high)}", deck, req))
    results = ng.run_decks(workdir, jobs, budget=budget, parallel=parallel)

    static = {False: static_power_w(results[-2], cond, False),
              True: static_power_w(results[-1], cond, True)}
    vdd, vddl = cond.corner.vdd, cond.vddl
    names = ["cell_rise", "cell_fall", "rise_transition", "fall_transition",
             "rise_power", "fall_power"]
    tables = {n: [[None] * len(loads_pf) for _ in slews_ns] for n in names}
    caps = {"rise": [], "fall": []}
    for (i, j, edge, hold), m in zip(keys, results[:-2]):
        load_f = loads_pf[j] * 1e-12
        tables[f"cell_{edge}"][i][j] = m["delay"] * 1e9                 # ns
        tables[f"{edge}_transition"][i][j] = m["transition"] * 1e9
        # static power of the state the edge leads to, over the window
        energy = (-(vdd * m["q_vdd"] + vddl * m["q_vddl"])
                  - static[edge == "rise"] * hold * 1e-9)
        if edge == "rise":
            energy -= load_f * vdd * vdd
        tables[f"{edge}_power"][i][j] = energy * 1e12                     # pJ
        # the source gives charge on a rise (i(va) < 0) and takes it back on a fall
        cap = (-m["q_a"] if edge == "rise" else m["q_a"]) / vddl
        if not cap > 0:
            raise ng.NgspiceError(f"{edge}_{i}_{j}: input charge {m['q_a']:.3g} C has the wrong sign")
        caps[edge].append(cap * 1e12)                                     # pF
    return Characterisation(
        cell=cell, cond=cond, slews_ns=tuple(slews_ns), loads_pf=tuple(loads_pf),
        tables=tables, rise_capacitance_pf=mean(caps["rise"]),
        fall_capacitance_pf=mean(caps["fall"]),
        leakage_pw={"!A": static[False] * 1e12, "A": static[True] * 1e12},
        runs=budget.used)


# --------------------------------------------------------------------------
# reductions shared with the post-layout sweep


def minimum_working_vddl(results: dict):
    """Least VDDL that works with every higher sampled VDDL working too.

    results: {vddl: bool}.  None when the highest sampled VDDL fails.
    """
    if not results:
        raise ValueError("no sweep results")
    least = None
    for vddl in sorted(results, reverse=True):
        if not results[vddl]:
            break
        least = vddl
    return least


def worst(values) -> float:
    """Greatest value (worst delay, worst static power)."""
    values = list(values)
    if not values:
        raise ValueError("worst of nothing")
    return max(values)


@dataclass
class SweepResult:
    corner: ng.Corner
    tried: dict
    min_vddl: float | None
    delay_rise_s: float | None = None
    delay_fall_s: float | None = None
    energy_per_transition_j: float | None = None
    static_w: dict = field(default_factory=dict)
    runs: int = 0


def _floats(text):
    return tuple(float(x) for x in text.split(","))


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m axle.char.lsup", description=__doc__.split("\n")[0])
    p.add_argument("--netlist", required=True, type=Path)
    p.add_argument("--cell", default=CELL)
    p.add_argument("--corner", default="tt", choices=sorted(ng.CORNERS))
    p.add_argument("--vddl", type=float, default=0.6)
    p.add_argument("--width", type=float, help="cell width in um (area = width x cell height)")
    p.add_argument("--out", type=Path)
    p.add_argument("--workdir", type=Path, help="decks and logs (default: beside --out)")
    p.add_argument("--slews", type=_floats, default=DEFAULT_SLEWS_NS, help="ns, comma-separated")
    p.add_argument("--loads", type=_floats, default=DEFAULT_LOADS_PF, help="pF, comma-separated")
    p.add_argument("--max-runs", type=int)
    p.add_argument("--input-voltage-range", type=_floats,
                   help="lo,hi V for the level-shifter attribute (default: VDDL,VDDL)")
    args = p.parse_args(argv)

    from axle.views import liberty
    if args.out is None or args.width is None:
        p.error("--out and --width are needed for Liberty")
    workdir = args.workdir or args.out.parent / f"{args.out.stem}_runs"
    cond = Conditions(ng.CORNERS[args.corner], args.vddl)
    char = characterise(args.netlist, cond, workdir, args.cell, args.slews, args.loads,
                        args.max_runs)
    text = liberty.write_library(
        [char], library_name=args.out.stem, areas={args.cell: liberty.area_um2(args.width)},
        input_voltage_range=args.input_voltage_range)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"{args.out}: {args.cell} {len(args.slews)}x{len(args.loads)} tables, "
          f"{char.runs} ngspice runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
