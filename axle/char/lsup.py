"""Characterisation of the level-shifter family "lsup" from a cell's description.

    python -m axle.char --cell C --netlist N --corner tt --vddl 0.6 --out C_tt.json

The family's shape: one data input in one supply domain (VDDL), one data
output in another (VDD), the output's function of the input from the
description (axle/cells.py); the function says which input edge makes which
output edge.  Pin names, supply domains and node names all come from the
description: a pin P is node n_p in the decks, a supply pin P is driven by
source VP at its domain's voltage.  The netlist is a path (the hand
schematic, or the extracted netlist); the cell is instantiated by port name
from its .subckt line.  The minimum working VDDL at 1 MHz is found on the
extracted netlist by axle.signoff.postlayout (its sweep), which uses
minimum_working_vddl below.

Figures, all from the project's own ngspice runs:
  delay      input at 50% of its supply to output at 50% of its supply
  transition output 20% to 80% of its supply (derate 1), likewise the input
             ramp: a linear ramp whose 20-80% time is the table's input transition
  internal   energy from the supplies over the edge's window, less the static
             power of the state after the edge times the window, less the
             load's C*V^2 on a rising output (the tool adds 0.5*C*V^2 on
             each edge itself, so a rise-fall pair sums to the supply energy)
  pin cap    charge the input source moves over an edge's window / its supply,
             averaged over the table (input rise and fall separately)
Each edge is a run of its own from the DC state of the level before it.
  leakage    DC static power per input state (every supply); the output level
             is checked against the function; when-strings from the input's name
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from axle.cells import SUPPLY_ROLES
from axle.char import ngspice as ng
# the record, conditions and reductions every family shares live with the
# Liberty writer that reads the record
from axle.views.liberty import (Arc, Characterisation, Conditions, check_grid, function_value,
                                mean, timing_sense)

FAMILY = "lsup"

# Thresholds (fractions of the pin's own supply), as the kit library states them.
INPUT_THRESHOLD = 0.5
OUTPUT_THRESHOLD = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8
SLEW_DERATE = 1.0
THRESHOLDS = {"input": INPUT_THRESHOLD, "output": OUTPUT_THRESHOLD, "slew_lower": SLEW_LOWER,
              "slew_upper": SLEW_UPPER, "slew_derate": SLEW_DERATE}
HIGH_FRACTION = 0.9       # a static output counts as high above 0.9 of its supply ...
LOW_FRACTION = 0.1        # ... and as low below 0.1

EDGE_START_NS = 0.2
SETTLE_NS = 10.0          # after the input ramp, before the next edge
TRAN_STEP = "1p"
TRAN_MAX_STEP = "5p"

FLIP = {"rise": "fall", "fall": "rise"}

class FamilyError(ValueError):
    """A cell that is not of this family's shape."""


@dataclass(frozen=True)
class Bench:
    """What the decks need from the description."""
    cell: str
    data_in: str
    data_out: str
    function: str
    sense: str                 # positive_unate / negative_unate
    supplies: tuple            # (pin, V) of every supply pin, description order
    v_in: float                # the input's supply
    v_out: float               # the output's supply

    def node(self, pin):
        # prefixed: ngspice takes a node named gnd for ground
        return f"n_{pin.lower()}"

    def nets(self):
        return {p: self.node(p) for p in (self.data_in, self.data_out, *dict(self.supplies))}

    def input_edge(self, out_edge):
        """The input edge that makes `out_edge` at the output."""
        return out_edge if self.sense == "positive_unate" else FLIP[out_edge]


def bench_of(cell, cond: Conditions) -> Bench:
    if cell.family != FAMILY:
        raise FamilyError(f"{cell.name}: family {cell.family}, not {FAMILY}")
    if len(cell.inputs) != 1 or len(cell.outputs) != 1:
        raise FamilyError(f"{cell.name}: {len(cell.inputs)} data inputs and {len(cell.outputs)} "
                          "outputs; the family has one of each")
    data_in, data_out = cell.inputs[0], cell.outputs[0]
    volts = cond.supplies()
    supplies = cell.supplies
    strays = [p.name for p in cell.pins if p not in (data_in, data_out, *supplies)]
    if strays:
        raise FamilyError(f"{cell.name}: pins {strays} are neither data nor supply")
    unknown = sorted({p.domain for p in cell.pins} - set(volts))
    if unknown:
        raise FamilyError(f"{cell.name}: supply domains {unknown} not in {sorted(volts)}")
    # a level-up shifter: one pin of each supply role, the input on the low
    # supply, the output on the power supply
    by_role = {role: cell.pins_of(role) for role in SUPPLY_ROLES}
    wrong = {role: [p.name for p in pins] for role, pins in by_role.items() if len(pins) != 1}
    if wrong:
        raise FamilyError(f"{cell.name}: the family has one pin of each supply role "
                          f"{list(SUPPLY_ROLES)}; roles {wrong}")
    for pin, role in ((data_in, "low supply"), (data_out, "power")):
        if pin.domain != by_role[role][0].domain:
            raise FamilyError(f"{cell.name}: {pin.name} is in domain {pin.domain}, not the "
                              f"{role}'s {by_role[role][0].domain}")
    nodes = [p.name.lower() for p in cell.pins]
    if len(set(nodes)) != len(nodes):
        raise FamilyError(f"{cell.name}: pin names {cell.ports} do not make distinct nodes")
    function = str(cell.function[data_out.name])
    return Bench(cell=cell.name, data_in=data_in.name, data_out=data_out.name,
                 function=function, sense=timing_sense(function, data_in.name),
                 supplies=tuple((p.name, volts[p.domain]) for p in supplies),
                 v_in=volts[data_in.domain], v_out=volts[data_out.domain])


def ramp_ns(slew_ns: float) -> float:
    """Full 0-100% ramp whose lower-upper threshold time is slew_ns."""
    return slew_ns * SLEW_DERATE / (SLEW_UPPER - SLEW_LOWER)


def _supplies(b: Bench) -> str:
    return "".join(f"V{p} {b.node(p)} 0 {v:g}\n" for p, v in b.supplies)


def _supply_meas(b: Bench, kind):
    """One measurement per supply pin that is not at 0 V: (name, pin, V)."""
    return [(f"{kind}_sup_{p.lower()}", p, v) for p, v in b.supplies if v != 0]


def timing_deck(netlist_file, ports, b: Bench, cond: Conditions, slew_ns, load_pf, out_edge):
    """One edge of the output ('rise' or 'fall'), made by the input edge the
    function asks for, from the DC state of the input's other level.

    Each edge starts from DC because the shifter's inner nodes settle over
    microseconds: a fall 10 ns after a rise came out about 8% faster than one
    from the settled state, so the settled state is the slower, safe one.
    Returns (deck, required measurement names, window length in ns).
    """
    in_edge = b.input_edge(out_edge)
    ramp = ramp_ns(slew_ns)
    hold = ramp + SETTLE_NS
    t_e = EDGE_START_NS
    t_stop = t_e + hold
    v0, v1 = (0.0, b.v_in) if in_edge == "rise" else (b.v_in, 0.0)
    src = ng.pwl([(0, v0), (t_e * 1e-9, v0), ((t_e + ramp) * 1e-9, v1)])
    n_in, n_out = b.node(b.data_in), b.node(b.data_out)
    vin, vout = INPUT_THRESHOLD * b.v_in, OUTPUT_THRESHOLD * b.v_out
    lo, hi = SLEW_LOWER * b.v_out, SLEW_UPPER * b.v_out
    window = f"from={t_e:.6g}n to={t_stop:.6g}n"
    first, second = (lo, hi) if out_edge == "rise" else (hi, lo)
    deck = ng.header(cond.corner, netlist_file,
                     f"{b.cell} {b.data_out} {out_edge} slew {slew_ns} ns load {load_pf} pF")
    deck += _supplies(b)
    deck += f"V{b.data_in} {n_in} 0 {src}\n"
    deck += ng.instance("XDUT", b.cell, ports, b.nets()) + "\n"
    deck += f"CLOAD {n_out} 0 {load_pf:g}p\n"
    deck += f".tran {TRAN_STEP} {t_stop:.6g}n 0 {TRAN_MAX_STEP}\n"
    supply = _supply_meas(b, "q")
    meas = [
        f".meas tran delay trig v({n_in}) val={vin:g} {in_edge}=1 "
        f"targ v({n_out}) val={vout:g} {out_edge}=1",
        f".meas tran transition trig v({n_out}) val={first:g} {out_edge}=1 "
        f"targ v({n_out}) val={second:g} {out_edge}=1",
    ] + [f".meas tran {m} integ i(v{p.lower()}) {window}" for m, p, _ in supply] + [
        f".meas tran q_data integ i(v{b.data_in.lower()}) {window}",
    ]
    deck += "\n".join(meas) + "\n.end\n"
    return deck, ["delay", "transition", "q_data"] + [m for m, _, _ in supply], hold


def leakage_deck(netlist_file, ports, b: Bench, cond: Conditions, in_high: bool):
    """The input held at one level: the run starts from the DC operating point."""
    n_in, n_out = b.node(b.data_in), b.node(b.data_out)
    deck = ng.header(cond.corner, netlist_file, f"{b.cell} static {b.data_in}={int(in_high)}")
    deck += _supplies(b)
    deck += f"V{b.data_in} {n_in} 0 {b.v_in if in_high else 0:g}\n"
    deck += ng.instance("XDUT", b.cell, ports, b.nets()) + "\n"
    deck += ".tran 10p 1n\n"
    supply = _supply_meas(b, "i")
    deck += "\n".join([f".meas tran {m} avg i(v{p.lower()}) from=0.5n to=1n" for m, p, _ in supply]
                      + [f".meas tran v_out find v({n_out}) at=1n"]) + "\n.end\n"
    return deck, [m for m, _, _ in supply] + ["v_out"]


def supply_energy(b: Bench, meas, kind) -> float:
    """Energy (kind 'q') or power (kind 'i') drawn from every supply: -sum V*x."""
    return -sum(v * meas[m] for m, _, v in _supply_meas(b, kind))


def static_power_w(b: Bench, meas, in_high: bool) -> float:
    """Static power from a leakage run; an output at the wrong level is an error."""
    want = function_value(b.function, {b.data_in: in_high})
    v = meas["v_out"]
    level_ok = v > HIGH_FRACTION * b.v_out if want else v < LOW_FRACTION * b.v_out
    if not level_ok:
        raise ng.NgspiceError(f"static state {b.data_in}={int(in_high)}: {b.data_out} at "
                              f"{v:.3g} V, the function wants {int(want)}")
    return supply_energy(b, meas, "i")


def when(pin: str, high: bool) -> str:
    """Liberty when-string of one input state."""
    return pin if high else f"!{pin}"


def characterise(cell, netlist: Path, cond: Conditions, workdir: Path, slews_ns, loads_pf,
                 max_runs: int | None = None, parallel: int = ng.MAX_PARALLEL) -> Characterisation:
    """Tables, input capacitance and leakage per input state of one cell (axle.cells.Cell)
    on the grid slews_ns x loads_pf (axle.char gives the kit's, loads times the drive)."""
    b = bench_of(cell, cond)
    check_grid(slews_ns, loads_pf)
    workdir = Path(workdir)
    netlist_file = ng.prepare_workdir(workdir, netlist)
    ports = ng.subckt_ports((workdir / netlist_file).read_text(), cell.name)
    n_runs = 2 * len(slews_ns) * len(loads_pf) + 2
    budget = ng.RunBudget(max_runs if max_runs is not None else n_runs)

    jobs, keys = [], []
    for i, s in enumerate(slews_ns):
        for j, c in enumerate(loads_pf):
            for edge in ("rise", "fall"):           # the output's edge
                deck, req, hold = timing_deck(netlist_file, ports, b, cond, s, c, edge)
                jobs.append((f"{edge}_{i}_{j}", deck, req))
                keys.append((i, j, edge, hold))
    for high in (False, True):
        deck, req = leakage_deck(netlist_file, ports, b, cond, high)
        jobs.append((f"static_{b.data_in.lower()}{int(high)}", deck, req))
    results = ng.run_decks(workdir, jobs, budget=budget, parallel=parallel)

    static = {False: static_power_w(b, results[-2], False),
              True: static_power_w(b, results[-1], True)}
    names = ["cell_rise", "cell_fall", "rise_transition", "fall_transition",
             "rise_power", "fall_power"]
    tables = {n: [[None] * len(loads_pf) for _ in slews_ns] for n in names}
    caps = {"rise": [], "fall": []}
    for (i, j, edge, hold), m in zip(keys, results[:-2]):
        in_edge = b.input_edge(edge)
        load_f = loads_pf[j] * 1e-12
        tables[f"cell_{edge}"][i][j] = m["delay"] * 1e9                 # ns
        tables[f"{edge}_transition"][i][j] = m["transition"] * 1e9
        # static power of the state the edge leads to, over the window
        energy = supply_energy(b, m, "q") - static[in_edge == "rise"] * hold * 1e-9
        if edge == "rise":
            energy -= load_f * b.v_out * b.v_out
        tables[f"{edge}_power"][i][j] = energy * 1e12                     # pJ
        # the source gives charge on a rise (i < 0) and takes it back on a fall
        cap = (-m["q_data"] if in_edge == "rise" else m["q_data"]) / b.v_in
        if not cap > 0:
            raise ng.NgspiceError(f"{edge}_{i}_{j}: input charge {m['q_data']:.3g} C has the "
                                  "wrong sign")
        caps[in_edge].append(cap * 1e12)                                  # pF
    return Characterisation(
        cell=cell.name, family=FAMILY, cond=cond, thresholds=dict(THRESHOLDS),
        slews_ns=tuple(slews_ns), loads_pf=tuple(loads_pf),
        arcs=[Arc(pin=b.data_out, related_pin=b.data_in, timing_sense=b.sense, tables=tables)],
        capacitance_pf={b.data_in: {"rise": mean(caps["rise"]), "fall": mean(caps["fall"])}},
        leakage_pw={when(b.data_in, False): static[False] * 1e12,
                    when(b.data_in, True): static[True] * 1e12},
        runs=budget.used, netlist=str(netlist))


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
