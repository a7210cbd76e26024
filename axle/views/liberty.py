"""Liberty library of Axle's cells, in the kit library's style.

    python -m axle.views.liberty --char build/char/C1_tt.json [C2_tt.json ...] \\
        --out build/lib/axle_typ_1p20V_25C.lib

One library from per-cell characterisations (the JSON records that
`python -m axle.char` writes, format below), cells in name order.  The
library is named after the output file.  What a cell is comes from its
description (axle/cells.py): area = sites x site width x template height,
pins and their directions, each output's function, related power pins and
input signal levels from the pins' supply domains, input_voltage_range from
the description's liberty section (axle/cells.py checks the sites and the
range when it reads the description).  Every figure comes from the records
(ngspice runs of the project).  Records of different conditions (corner,
VDDL), thresholds or slew index are refused; the load index is each cell's
own (it scales with the drive, as the kit's does), and the library's table
templates and default_max_capacitance are those of the first cell by name.

Library header, units, thresholds and table templates follow the kit's
sg13g2_stdcell Liberty.  A level shifter carries the level-shifter attribute
set of sky130_fd_sc_hd's level shifters: is_level_shifter,
level_shifter_type, input_voltage_range, output_voltage_range,
input_signal_level and level_shifter_data_pin on its data inputs,
related_power_pin / related_ground_pin, pg_pin with pg_type and voltage_name,
and the library's voltage_map.

Characterisation record (JSON, one per cell and corner):
  format          "axle-char 1"
  cell, family    the cell's name and family (the characteriser module)
  netlist         the netlist characterised, as given
  conditions      {"corner", "models", "vdd", "temp_c", "vddl"}
  supplies        {supply domain: V}, e.g. {"VDD": 1.2, "VDDL": 0.6, "VSS": 0.0}
  thresholds      fractions of the pin's own supply: "input", "output",
                  "slew_lower", "slew_upper"; and "slew_derate"
  grid            {"slews_ns": index_1, "loads_pf": index_2}, both ascending
  arcs            [{"pin": output, "related_pin": input, "timing_sense",
                    "timing_type", "tables": {"cell_rise", "cell_fall",
                    "rise_transition", "fall_transition" (ns), "rise_power",
                    "fall_power" (pJ)}}]; a table is one row per slew, one
                  value per load; rise/fall name the output's edge
  capacitance_pf  {input pin: {"rise": pF, "fall": pF}}
  leakage_pw      {Liberty when-string: pW}, one per input state
  runs            ngspice runs made
"""

from __future__ import annotations

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from axle import cells as cell_list
from axle import template

FORMAT = "axle-char 1"
TIME_UNIT = "1ns"
CAP_UNIT = "pf"
LEAKAGE_UNIT = "1pW"
NOM_PROCESS = 1

# The kit library's 7x7 delay-table grid of drive 1 (input transition ns, load
# pF); a cell of drive N takes N times these loads, as the kit's cells do.
KIT_SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
KIT_LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
TABLES = DELAY_TABLES + POWER_TABLES
THRESHOLDS = ("input", "output", "slew_lower", "slew_upper", "slew_derate")
SENSES = ("positive_unate", "negative_unate")
# supply roles of the description (axle.cells.SUPPLY_ROLES) -> Liberty pg_type
PG_TYPES = {"power": "primary_power", "low supply": "primary_power", "ground": "primary_ground"}


class RecordError(ValueError):
    """A characterisation record or a set of them that cannot make a library."""


# --------------------------------------------------------------------------
# conditions and the characterisation record


@dataclass(frozen=True)
class Conditions:
    corner: object            # axle.char.ngspice.Corner
    vddl: float

    def supplies(self) -> dict:
        """Supply domain -> V, the library's voltage_map."""
        return {"VDD": float(self.corner.vdd), "VDDL": float(self.vddl), "VSS": 0.0}

    def as_dict(self) -> dict:
        c = self.corner
        return {"corner": c.name, "models": c.models, "vdd": c.vdd, "temp_c": c.temp_c,
                "vddl": self.vddl}


@dataclass
class Arc:
    pin: str
    related_pin: str
    timing_sense: str
    tables: dict                       # name -> [[value per load] per slew]
    timing_type: str = "combinational"


@dataclass
class Characterisation:
    cell: str
    family: str
    cond: Conditions
    thresholds: dict
    slews_ns: tuple
    loads_pf: tuple
    arcs: list = field(default_factory=list)
    capacitance_pf: dict = field(default_factory=dict)   # input -> {"rise", "fall"}
    leakage_pw: dict = field(default_factory=dict)       # when-string -> pW
    runs: int = 0
    netlist: str = ""

    def key(self):
        """What every cell of one library shares.  The load index is each
        cell's own: as in the kit's library, it scales with the drive."""
        return (self.cond.as_dict(), self.cond.supplies(), self.thresholds,
                tuple(self.slews_ns))

    def to_json(self) -> str:
        d = {
            "format": FORMAT,
            "cell": self.cell,
            "family": self.family,
            "netlist": self.netlist,
            "conditions": self.cond.as_dict(),
            "supplies": self.cond.supplies(),
            "thresholds": dict(self.thresholds),
            "grid": {"slews_ns": list(self.slews_ns), "loads_pf": list(self.loads_pf)},
            "arcs": [{"pin": a.pin, "related_pin": a.related_pin, "timing_sense": a.timing_sense,
                      "timing_type": a.timing_type, "tables": a.tables} for a in self.arcs],
            "capacitance_pf": self.capacitance_pf,
            "leakage_pw": self.leakage_pw,
            "runs": self.runs,
        }
        text = json.dumps(d, indent=1)
        # innermost lists (grid, table rows) on one line each
        return re.sub(r"\[[^\[\]{}]*\]", lambda m: " ".join(m.group(0).split()), text) + "\n"


def _need(d, key, where, kind=None):
    if not isinstance(d, dict) or key not in d:
        raise RecordError(f"{where}: '{key}' missing")
    v = d[key]
    if kind is not None and not isinstance(v, kind):
        raise RecordError(f"{where}: '{key}' is {type(v).__name__}, not {kind}")
    return v


def _number(v, where) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise RecordError(f"{where}: {v!r} is not a finite number")
    return float(v)


def _rows(rows, n, m, where):
    if not isinstance(rows, list) or len(rows) != n:
        raise RecordError(f"{where}: not {n} rows")
    out = []
    for k, r in enumerate(rows):
        if not isinstance(r, list) or len(r) != m:
            raise RecordError(f"{where}[{k}]: not {m} values")
        out.append([_number(v, f"{where}[{k}]") for v in r])
    return out


def check_grid(slews_ns, loads_pf):
    """Table indices must be positive and strictly ascending (Liberty's order)."""
    for name, idx in (("slews", slews_ns), ("loads", loads_pf)):
        idx = list(idx)
        if not idx or idx[0] <= 0 or any(b <= a for a, b in zip(idx, idx[1:])):
            raise ValueError(f"{name} {idx}: not positive and strictly ascending")


def from_dict(d, where="record") -> Characterisation:
    """A record from its JSON form; anything missing or malformed is an error."""
    from axle.char import ngspice as ng
    if _need(d, "format", where) != FORMAT:
        raise RecordError(f"{where}: format {d.get('format')!r}, expected {FORMAT!r}")
    cond = _need(d, "conditions", where, dict)
    name = _need(cond, "corner", where, str)
    if name not in ng.CORNERS:
        raise RecordError(f"{where}: unknown corner {name!r}")
    corner = ng.CORNERS[name]
    if (cond.get("models"), cond.get("vdd"), cond.get("temp_c")) != (
            corner.models, corner.vdd, corner.temp_c):
        raise RecordError(f"{where}: conditions {cond} are not corner {name}'s")
    conditions = Conditions(corner, _number(_need(cond, "vddl", where), f"{where}: vddl"))
    supplies = _need(d, "supplies", where, dict)
    if supplies != conditions.supplies():
        raise RecordError(f"{where}: supplies {supplies} do not follow the conditions")
    th = _need(d, "thresholds", where, dict)
    if sorted(th) != sorted(THRESHOLDS):
        raise RecordError(f"{where}: thresholds {sorted(th)}, expected {sorted(THRESHOLDS)}")
    thresholds = {k: _number(th[k], f"{where}: threshold {k}") for k in THRESHOLDS}
    grid = _need(d, "grid", where, dict)
    slews = tuple(_number(v, f"{where}: slew") for v in _need(grid, "slews_ns", where, list))
    loads = tuple(_number(v, f"{where}: load") for v in _need(grid, "loads_pf", where, list))
    try:
        check_grid(slews, loads)
    except ValueError as exc:
        raise RecordError(f"{where}: {exc}") from None
    arcs = []
    for k, a in enumerate(_need(d, "arcs", where, list)):
        w = f"{where}: arc {k}"
        sense = _need(a, "timing_sense", w, str)
        if sense not in SENSES:
            raise RecordError(f"{w}: timing_sense {sense!r}")
        tables = _need(a, "tables", w, dict)
        if sorted(tables) != sorted(TABLES):
            raise RecordError(f"{w}: tables {sorted(tables)}, expected {sorted(TABLES)}")
        arcs.append(Arc(_need(a, "pin", w, str), _need(a, "related_pin", w, str), sense,
                        {t: _rows(tables[t], len(slews), len(loads), f"{w} {t}") for t in TABLES},
                        _need(a, "timing_type", w, str)))
    if not arcs:
        raise RecordError(f"{where}: no timing arcs")
    caps = {}
    for pin, c in _need(d, "capacitance_pf", where, dict).items():
        caps[pin] = {e: _number(_need(c, e, f"{where}: capacitance {pin}"), f"{where}: {pin} {e}")
                     for e in ("rise", "fall")}
        if not all(v > 0 for v in caps[pin].values()):
            raise RecordError(f"{where}: capacitance of {pin} not positive")
    leakage = {str(w): _number(v, f"{where}: leakage {w}")
               for w, v in _need(d, "leakage_pw", where, dict).items()}
    if not leakage:
        raise RecordError(f"{where}: no leakage states")
    runs = _need(d, "runs", where, int)
    return Characterisation(
        cell=_need(d, "cell", where, str), family=_need(d, "family", where, str), cond=conditions,
        thresholds=thresholds, slews_ns=slews, loads_pf=loads, arcs=arcs, capacitance_pf=caps,
        leakage_pw=leakage, runs=runs, netlist=_need(d, "netlist", where, str))


def read_record(path) -> Characterisation:
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such characterisation")
    try:
        d = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise RecordError(f"{path}: unreadable JSON ({exc})") from None
    return from_dict(d, str(path))


# --------------------------------------------------------------------------
# the description's Boolean functions (Liberty syntax), read with liberty-parser


def parse_function(text: str):
    """A Liberty function string as a sympy expression."""
    from liberty.boolean_functions import parse_boolean_function
    try:
        return parse_boolean_function(str(text))
    except Exception as exc:              # lark raises several kinds
        raise RecordError(f"function {text!r} unreadable ({exc.__class__.__name__})") from None


def function_value(text: str, values: dict) -> bool:
    """The function at the given input values {pin: bool}; every input must be given."""
    import sympy
    expr = parse_function(text)
    names = {s.name for s in expr.free_symbols}
    missing = names - set(values)
    if missing:
        raise RecordError(f"function {text!r}: no value for {sorted(missing)}")
    out = expr.subs({sympy.Symbol(n): bool(values[n]) for n in names})
    if out not in (sympy.true, sympy.false):
        raise RecordError(f"function {text!r} does not reduce to a constant")
    return bool(out)


def timing_sense(text: str, pin: str, others=None) -> str:
    """positive_unate or negative_unate of the function in `pin`, other inputs held
    at `others`; an output that does not follow `pin` is an error."""
    others = dict(others or {})
    low = function_value(text, {**others, pin: False})
    high = function_value(text, {**others, pin: True})
    if (low, high) == (False, True):
        return "positive_unate"
    if (low, high) == (True, False):
        return "negative_unate"
    raise RecordError(f"function {text!r} does not depend on {pin}")


# --------------------------------------------------------------------------
# writing


def area_um2(cell) -> float:
    """sites x site width x template height, from the description."""
    return template.cell_width(cell.layout["sites"]) * template.CELL_HEIGHT


def num(x: float) -> str:
    """Six significant digits, as the kit library writes its figures."""
    s = f"{x:.6g}"
    return "0" if s in ("-0", "0") else s


def _row(values) -> str:
    return '"' + ", ".join(num(v) for v in values) + '"'


def _table(name, template_name, slews, loads, rows, ind):
    pad = " " * ind
    out = [f"{pad}{name} ({template_name}) {{",
           f'{pad}  index_1 ({_row(slews)});',
           f'{pad}  index_2 ({_row(loads)});',
           f"{pad}  values ( \\"]
    for k, r in enumerate(rows):
        out.append(f"{pad}    {_row(r)}{', ' if k < len(rows) - 1 else ' '}\\")
    out.append(f"{pad}  );")
    out.append(f"{pad}}}")
    return out


def _templates(slews, loads):
    n, m = len(slews), len(loads)
    return (f"TIMING_DELAY_{n}x{m}", f"POWER_{n}x{m}", [
        f"  lu_table_template (TIMING_DELAY_{n}x{m}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_row(slews)});",
        f"    index_2 ({_row(loads)});",
        "  }",
        f"  power_lut_template (POWER_{n}x{m}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_row(slews)});",
        f"    index_2 ({_row(loads)});",
        "  }",
    ])


def worst_state_leakage(leakage_pw: dict) -> float:
    """cell_leakage_power: the worst (greatest) state, so a power budget never comes out low."""
    if not leakage_pw:
        raise ValueError("no leakage states")
    return max(leakage_pw.values())


def mean(values) -> float:
    values = list(values)
    if not values:
        raise ValueError("mean of nothing")
    return sum(values) / len(values)


def _power_pin(cell, domain):
    found = [p for p in cell.supplies if PG_TYPES[p.role] == "primary_power" and p.domain == domain]
    if len(found) != 1:
        raise RecordError(f"{cell.name}: {len(found)} power pins in domain {domain}")
    return found[0].name


def _ground_pin(cell):
    found = [p.name for p in cell.pins_of("ground")]
    if len(found) != 1:
        raise RecordError(f"{cell.name}: {len(found)} ground pins")
    return found[0]


def check_against_description(char: Characterisation, cell):
    """The record must describe the cell its description gives."""
    if char.family != cell.family:
        raise RecordError(f"{cell.name}: record of family {char.family}, description {cell.family}")
    inputs = [p.name for p in cell.inputs]
    outputs = [p.name for p in cell.outputs]
    seen = set()
    for a in char.arcs:
        if a.pin not in outputs or a.related_pin not in inputs:
            raise RecordError(f"{cell.name}: arc {a.related_pin}->{a.pin} is not input->output")
        if (a.pin, a.related_pin) in seen:
            raise RecordError(f"{cell.name}: arc {a.related_pin}->{a.pin} twice")
        seen.add((a.pin, a.related_pin))
        # a function that reads other inputs too has no one sense: refused
        try:
            sense = timing_sense(cell.function[a.pin], a.related_pin)
        except RecordError as exc:
            raise RecordError(f"{cell.name}: arc {a.related_pin}->{a.pin}: {exc}") from None
        if a.timing_sense != sense:
            raise RecordError(f"{cell.name}: arc {a.related_pin}->{a.pin} is {a.timing_sense}, "
                              f"the function {cell.function[a.pin]!r} says otherwise")
    for out in outputs:
        if not any(a.pin == out for a in char.arcs):
            raise RecordError(f"{cell.name}: no timing arc to {out}")
    if sorted(char.capacitance_pf) != sorted(inputs):
        raise RecordError(f"{cell.name}: capacitance of {sorted(char.capacitance_pf)}, "
                          f"inputs are {sorted(inputs)}")
    supplies = char.cond.supplies()
    unknown = sorted({p.domain for p in cell.pins} - set(supplies))
    if unknown:
        raise RecordError(f"{cell.name}: supply domains {unknown} not in {sorted(supplies)}")


def _level_shifter_type(cell, supplies):
    vin = {supplies[p.domain] for p in cell.inputs}
    vout = {supplies[p.domain] for p in cell.outputs}
    if max(vin) < min(vout):
        return "LH"
    if min(vin) > max(vout):
        return "HL"
    raise RecordError(f"{cell.name}: input supplies {sorted(vin)} V and output supplies "
                      f"{sorted(vout)} V make no level shift")


def cell_group(char: Characterisation, cell, tmpl_delay: str, tmpl_power: str) -> list[str]:
    check_against_description(char, cell)
    supplies = char.cond.supplies()
    s, c = char.slews_ns, char.loads_pf
    shifter = cell.kind == "level shifter"
    ground = _ground_pin(cell)
    out = [f"  cell ({cell.name}) {{",
           f"    area : {num(area_um2(cell))};",
           f'    cell_footprint : "{cell.family}";']
    if shifter:
        rng = cell.liberty["input_voltage_range"]
        vout = sorted({supplies[p.domain] for p in cell.outputs})
        out += ["    is_level_shifter : true;",
                f"    level_shifter_type : {_level_shifter_type(cell, supplies)};",
                f"    input_voltage_range ({num(rng[0])}, {num(rng[1])});",
                f"    output_voltage_range ({num(vout[0])}, {num(vout[-1])});"]
    # worst input state, so a power budget never comes out low
    out.append(f"    cell_leakage_power : {num(worst_state_leakage(char.leakage_pw))};")
    for when in sorted(char.leakage_pw):
        out += ["    leakage_power () {",
                f"      value : {num(char.leakage_pw[when])};",
                f'      when : "{when}";',
                "    }"]
    supply_pins = cell.supplies
    for p in supply_pins:
        out += [f"    pg_pin ({p.name}) {{", f"      pg_type : {PG_TYPES[p.role]};",
                f"      voltage_name : {p.domain};", "    }"]
    power_down = " + ".join(p.name if p.role == "ground" else f"!{p.name}" for p in supply_pins)
    for p in cell.outputs:
        out += [
            f"    pin ({p.name}) {{",
            "      direction : output;",
            f'      function : "{cell.function[p.name]}";',
            f'      power_down_function : "({power_down})";',
            f"      related_power_pin : {_power_pin(cell, p.domain)};",
            f"      related_ground_pin : {ground};",
            f"      min_capacitance : {num(c[0])};",
            f"      max_capacitance : {num(c[-1])};",
        ]
        arcs = sorted((a for a in char.arcs if a.pin == p.name), key=lambda a: a.related_pin)
        for a in arcs:
            out += ["      timing () {",
                    f'        related_pin : "{a.related_pin}";',
                    f"        timing_sense : {a.timing_sense};",
                    f"        timing_type : {a.timing_type};"]
            for name in DELAY_TABLES:
                out += _table(name, tmpl_delay, s, c, a.tables[name], 8)
            out.append("      }")
        for a in arcs:
            out += ["      internal_power () {",
                    f'        related_pin : "{a.related_pin}";']
            for name in POWER_TABLES:
                out += _table(name, tmpl_power, s, c, a.tables[name], 8)
            out.append("      }")
        out.append("    }")
    for p in cell.inputs:
        cap = char.capacitance_pf[p.name]
        out += [f"    pin ({p.name}) {{",
                "      direction : input;",
                f"      max_transition : {num(s[-1])};",
                f"      capacitance : {num(mean([cap['rise'], cap['fall']]))};",
                f"      rise_capacitance : {num(cap['rise'])};",
                f"      fall_capacitance : {num(cap['fall'])};"]
        if shifter:
            out += [f"      input_signal_level : {p.domain};",
                    "      level_shifter_data_pin : true;"]
        out += [f"      related_power_pin : {_power_pin(cell, p.domain)};",
                f"      related_ground_pin : {ground};",
                "    }"]
    out.append("  }")
    return out


def write_library(chars, library_name: str, descriptions: dict | None = None) -> str:
    """Liberty text for records that share conditions, thresholds and slew index.

    descriptions: {cell name: axle.cells.Cell}; by default each cell's own
    description under cells/.
    """
    if not chars:
        raise RecordError("no cells")
    # name order, so the header (first cell's load index) does not follow --char's order
    chars = sorted(chars, key=lambda ch: ch.cell)
    names = [ch.cell for ch in chars]
    if len(set(names)) != len(names):
        raise RecordError(f"a cell repeats among {names}")
    first = chars[0]
    for ch in chars[1:]:
        if ch.key() != first.key():
            raise RecordError(f"{ch.cell} and {first.cell}: cells of one library must share "
                              "corner, VDDL, thresholds and slew index")
    descriptions = dict(descriptions or {})
    for n in names:
        if n not in descriptions:
            try:
                descriptions[n] = cell_list.load(n)
            except cell_list.CellError as exc:
                raise RecordError(str(exc)) from None
    corner, vddl = first.cond.corner, first.cond.vddl
    th = first.thresholds
    pct = lambda f: num(100 * f)  # noqa: E731
    tmpl_delay, tmpl_power, tmpl_lines = _templates(first.slews_ns, first.loads_pf)
    out = [
        f"library ({library_name}) {{",
        '  comment : "Axle level-up shifters; figures from ngspice runs of the project";',
        f'  revision : "{corner.models} VDD {num(corner.vdd)} V VDDL {num(vddl)} V '
        f'{num(corner.temp_c)} C";',
        "  delay_model : table_lookup;",
        f"  capacitive_load_unit (1,{CAP_UNIT});",
        '  current_unit : "1uA";',
        f'  leakage_power_unit : "{LEAKAGE_UNIT}";',
        '  pulling_resistance_unit : "1kohm";',
        f'  time_unit : "{TIME_UNIT}";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_leakage_power_density : 0;",
        f"  default_max_capacitance : {num(first.loads_pf[-1])};",
        "  default_max_fanout : 8;",
        f"  default_max_transition : {num(first.slews_ns[-1])};",
        "  default_output_pin_cap : 0;",
        "  in_place_swap_mode : match_footprint;",
        f"  input_threshold_pct_fall : {pct(th['input'])};",
        f"  input_threshold_pct_rise : {pct(th['input'])};",
        f"  nom_process : {NOM_PROCESS};",
        f"  nom_temperature : {num(corner.temp_c)};",
        f"  nom_voltage : {num(corner.vdd)};",
        f"  output_threshold_pct_fall : {pct(th['output'])};",
        f"  output_threshold_pct_rise : {pct(th['output'])};",
        f"  slew_derate_from_library : {num(th['slew_derate'])};",
        f"  slew_lower_threshold_pct_fall : {pct(th['slew_lower'])};",
        f"  slew_lower_threshold_pct_rise : {pct(th['slew_lower'])};",
        f"  slew_upper_threshold_pct_fall : {pct(th['slew_upper'])};",
        f"  slew_upper_threshold_pct_rise : {pct(th['slew_upper'])};",
    ]
    out += [f"  voltage_map ({d}, {num(v)});" for d, v in first.cond.supplies().items()]
    out += [
        f"  operating_conditions ({library_name}) {{",
        f"    process : {NOM_PROCESS};",
        f"    temperature : {num(corner.temp_c)};",
        f"    voltage : {num(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {library_name};",
    ] + tmpl_lines
    for ch in chars:
        out += cell_group(ch, descriptions[ch.cell], tmpl_delay, tmpl_power)
    out.append("}")
    return "\n".join(out) + "\n"


def write(char_paths, out_path, library_name=None) -> str:
    """Read the records, write the library; returns its text."""
    chars = [read_record(p) for p in char_paths]
    out_path = Path(out_path)
    text = write_library(chars, library_name or out_path.stem)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return text


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m axle.views.liberty",
                                description=__doc__.split("\n")[0])
    p.add_argument("--char", required=True, nargs="+", type=Path,
                   help="per-cell characterisation JSON (python -m axle.char)")
    p.add_argument("--out", required=True, type=Path)
    p.add_argument("--name", help="library name (default: the output file's stem)")
    a = p.parse_args(argv)
    try:
        write(a.char, a.out, a.name)
    except ValueError as exc:                   # RecordError among them
        print(f"liberty: {exc}", file=sys.stderr)
        return 1
    print(f"{a.out}: {len(a.char)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
