"""Checks of the library's Liberty file against ngspice.

  regen  over the whole library: every figure of the committed file lies
         within 1% of the one regenerated from the current build's per-cell
         records (or within 0.5 ps for times); the structure (cells, pins,
         groups, attributes, text values) must match exactly.
  resim  per cell and per arc: cell_rise and cell_fall of each output's
         timing arc at an interior table point, re-simulated on a bench
         written here (not the characteriser's: topology from the cell's
         description, voltages and thresholds from the library itself), lie
         within 5% or 2 ps of the table value, whichever is larger.

    python -m axle.char.check regen --lib lib/L.lib --char build/char/*_tt.json
    python -m axle.char.check resim --lib L --netlist build/pex/C.spice --cell C

Files are read with liberty-parser.  Anything that stops a check (missing or
garbled file, failed run, missing measurement) is a failure.
"""

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from axle.char import ngspice as ng

REGEN_REL = 0.01
REGEN_ABS_TIME_S = 0.5e-12
RESIM_REL = 0.05
RESIM_ABS_S = 2e-12

TIME_TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
TIME_ATTRS = {"max_transition", "default_max_transition"}

_TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
_CAP_UNITS = {"ff": 1e-15, "pf": 1e-12}


class CheckError(Exception):
    pass


@dataclass
class Result:
    ok: bool
    lines: list = field(default_factory=list)
    table_s: float | None = None        # resim: the table value, seconds
    measured_s: float | None = None     # resim: the re-simulated value, seconds
    bad_cells: list = field(default_factory=list)   # regen: cells with a figure off

    def __str__(self):
        return "\n".join(self.lines + ["PASS" if self.ok else "FAIL"])


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    try:
        lib = parse_liberty(path.read_text())
    except Exception as exc:                      # the parser raises several kinds
        raise CheckError(f"{path}: unreadable Liberty ({exc.__class__.__name__}: {exc})") from None
    if lib.group_name != "library":
        raise CheckError(f"{path}: top group is {lib.group_name}")
    return lib


def _text(v):
    return v.value if isinstance(v, EscapedString) else v


def time_unit_s(lib) -> float:
    unit = str(_text(lib.get("time_unit", ""))).strip()
    if unit not in _TIME_UNITS:
        raise CheckError(f"time_unit '{unit}' not understood")
    return _TIME_UNITS[unit]


def cap_unit_f(lib) -> float:
    v = lib.get("capacitive_load_unit")
    if not isinstance(v, list) or len(v) != 2 or str(v[1]).lower() not in _CAP_UNITS:
        raise CheckError(f"capacitive_load_unit {v} not understood")
    return float(v[0]) * _CAP_UNITS[str(v[1]).lower()]


def numbers(v):
    """A row string of a table/index as floats; anything else is an error."""
    if isinstance(v, list):
        return [x for item in v for x in numbers(item)]
    try:
        return [float(x) for x in str(_text(v)).replace("\\", "").split(",")]
    except ValueError:
        raise CheckError(f"non-numeric table entry '{_text(v)}'") from None


# --------------------------------------------------------------------------
# regenerate and compare

def _key(g):
    when = _text(g.get("when", "")) if g.get_attributes("when") else ""
    rel = _text(g.get("related_pin", "")) if g.get_attributes("related_pin") else ""
    return (g.group_name, tuple(str(a) for a in g.args), str(when), str(rel))


def _is_number(x):
    return isinstance(x, (int, float)) and not isinstance(x, bool)


def regen_within(committed, regenerated, is_time, abs_time) -> bool:
    """Within 1% of the regenerated figure, or (times only) within abs_time."""
    d = abs(committed - regenerated)
    return d <= REGEN_REL * abs(regenerated) or (is_time and d <= abs_time)


def _cell_of(where):
    """The cell a mismatch line belongs to, from its path (None: library level)."""
    m = re.match(r"library/cell\(([^)]*)\)", where)
    return m.group(1) if m else None


def compare_libraries(committed, regenerated, abs_time, cells=None) -> tuple[list, int]:
    """(mismatch lines, figures compared).  abs_time: 0.5 ps in the library's time unit.

    cells: compare only these cells' groups (and the library level); each of
    them must be in both files.  None: every cell, and the same cells in both.
    """
    bad, count = [], [0]

    def close(c, r, is_time):
        count[0] += 1
        return regen_within(c, r, is_time, abs_time)

    def values(c, r, where, is_time):
        if _is_number(c) and _is_number(r):
            if not close(float(c), float(r), is_time):
                bad.append(f"{where}: {c} vs regenerated {r}")
            return
        if isinstance(c, list) and isinstance(r, list):
            if len(c) != len(r):
                bad.append(f"{where}: {len(c)} items vs regenerated {len(r)}")
                return
            for k, (a, b) in enumerate(zip(c, r)):
                values(a, b, f"{where}[{k}]", is_time)
            return
        ta, tb = str(_text(c)), str(_text(r))
        if "," in ta or "," in tb or re.fullmatch(r"[-+.\deE ]+", ta.strip() or "x"):
            na, nb = numbers(c), numbers(r)
            if len(na) != len(nb):
                bad.append(f"{where}: {len(na)} numbers vs regenerated {len(nb)}")
                return
            for k, (a, b) in enumerate(zip(na, nb)):
                if not close(a, b, is_time):
                    bad.append(f"{where}[{k}]: {a} vs regenerated {b}")
            return
        if ta != tb:
            bad.append(f"{where}: '{ta}' vs regenerated '{tb}'")

    def chosen(groups):
        if cells is None:
            return list(groups)
        return [g for g in groups if g.group_name != "cell" or str(g.args[0]) in cells]

    def walk(gc, gr, where):
        names_c = [a.name for a in gc.attributes]
        names_r = [a.name for a in gr.attributes]
        if sorted(names_c) != sorted(names_r):
            bad.append(f"{where}: attributes {sorted(set(names_c) ^ set(names_r))} differ")
        for name in dict.fromkeys(names_c):
            vc, vr = gc.get_attributes(name), gr.get_attributes(name)
            if len(vc) != len(vr):
                bad.append(f"{where}.{name}: {len(vc)} vs regenerated {len(vr)}")
                continue
            is_time = name in TIME_ATTRS or name == "index_1" or (
                name == "values" and gc.group_name in TIME_TABLES)
            for k, (a, b) in enumerate(zip(vc, vr)):
                values(a, b, f"{where}.{name}" + (f"#{k}" if len(vc) > 1 else ""), is_time)
        groups_c = chosen(gc.groups) if where == "library" else gc.groups
        groups_r = chosen(gr.groups) if where == "library" else gr.groups
        kc = [_key(g) for g in groups_c]
        kr = [_key(g) for g in groups_r]
        if sorted(kc) != sorted(kr):
            bad.append(f"{where}: groups {sorted(set(kc) ^ set(kr))} differ")
            return
        used = set()
        for g in groups_c:
            k = _key(g)
            idx = next(i for i, h in enumerate(groups_r) if i not in used and _key(h) == k)
            used.add(idx)
            walk(g, groups_r[idx], f"{where}/{g.group_name}({','.join(map(str, g.args))})")

    if cells is not None:
        for name in cells:
            for label, lib in (("committed", committed), ("regenerated", regenerated)):
                if not [g for g in lib.get_groups("cell") if g.args and str(g.args[0]) == name]:
                    bad.append(f"library/cell({name}): not in the {label} library")
    walk(committed, regenerated, "library")
    return bad, count[0]


def regen_check(committed_path, regenerated_path, cells=None) -> Result:
    """Every figure of the committed library within 1% (times: or 0.5 ps) of the
    regenerated one, structure exact; `cells` narrows it to those cells."""
    try:
        committed = read_library(committed_path)
        regenerated = read_library(regenerated_path)
        abs_time = REGEN_ABS_TIME_S / time_unit_s(regenerated)
        if time_unit_s(committed) != time_unit_s(regenerated):
            raise CheckError("time units differ")
        bad, n = compare_libraries(committed, regenerated, abs_time, cells)
    except CheckError as exc:
        return Result(False, [f"regen: {exc}"])
    if n == 0:
        return Result(False, ["regen: no figures compared"])
    off = sorted({c for c in map(_cell_of, bad) if c is not None})
    lines = [f"regen: {n} figures compared, {len(bad)} outside 1% / 0.5 ps"
             + (f"; cells off: {', '.join(off)}" if off else "")] + bad[:50]
    return Result(not bad, lines, bad_cells=off)


def regenerate(char_paths, library_name, out) -> Path:
    """The library written again from per-cell records by the same writer as the
    committed one (axle.views.liberty)."""
    from axle.views import liberty
    try:
        liberty.write(char_paths, out, library_name)
    except ValueError as exc:                     # liberty.RecordError among them
        raise CheckError(str(exc)) from None
    return Path(out)


def library_name(path) -> str:
    lib = read_library(path)
    return str(lib.args[0]) if lib.args else Path(path).stem


# --------------------------------------------------------------------------
# independent re-simulation of one arc

ARCS = {"cell_rise": "rise", "cell_fall": "fall"}
FLIP = {"rise": "fall", "fall": "rise"}


def _lib_float(group, name):
    v = group.get(name)
    if not _is_number(v):
        raise CheckError(f"{name} missing or not a number")
    return float(v)


def _voltage_map(lib):
    out = {}
    for v in lib.get_attributes("voltage_map"):
        if not isinstance(v, list) or len(v) != 2 or not _is_number(v[1]):
            raise CheckError(f"voltage_map {v} not understood")
        out[str(v[0])] = float(v[1])
    return out


def _one(groups, what):
    if len(groups) != 1:
        raise CheckError(f"{what}: {len(groups)} found")
    return groups[0]


def lib_cell(lib, cell):
    return _one([g for g in lib.get_groups("cell") if g.args and str(g.args[0]) == cell],
                f"cell {cell}")


def timing_group(lib, cell, pin, related_pin):
    """The timing group of the arc related_pin -> pin of one cell."""
    g = lib_cell(lib, cell)
    p = _one([x for x in g.get_groups("pin") if x.args and str(x.args[0]) == pin],
             f"{cell} pin {pin}")
    return _one([t for t in p.get_groups("timing")
                 if str(_text(t.get("related_pin"))) == related_pin],
                f"{cell} timing {related_pin}->{pin}")


def arc_table(lib, cell, arc, pin, related_pin):
    """(index_1, index_2, rows) of one table of the arc related_pin -> pin."""
    t = _one(timing_group(lib, cell, pin, related_pin).get_groups(arc), f"{cell} {arc} table")
    idx1 = numbers(t.get_attributes("index_1")[0]) if t.get_attributes("index_1") else None
    idx2 = numbers(t.get_attributes("index_2")[0]) if t.get_attributes("index_2") else None
    if idx1 is None or idx2 is None:
        raise CheckError(f"{arc}: index missing")
    rows = [numbers(r) for r in (t.get("values") or [])]
    if len(rows) != len(idx1) or any(len(r) != len(idx2) for r in rows):
        raise CheckError(f"{arc}: values do not match the index shape")
    return idx1, idx2, rows


def library_arcs(lib, cell):
    """[(output pin, related pin)] of every timing group of the cell."""
    out = []
    for p in lib_cell(lib, cell).get_groups("pin"):
        for t in p.get_groups("timing"):
            out.append((str(p.args[0]), str(_text(t.get("related_pin")))))
    return out


def interior_point(n1, n2):
    if n1 < 3 or n2 < 3:
        raise CheckError(f"table {n1}x{n2} has no interior point")
    return n1 // 2, n2 // 2


def _pin_volts(lib, g_cell, vmap, pin):
    """A pin's supply voltage by the library's own chain: related_power_pin ->
    pg_pin voltage_name -> voltage_map."""
    p = _one([x for x in g_cell.get_groups("pin") if x.args and str(x.args[0]) == pin],
             f"pin {pin}")
    return _pg_volts(g_cell, vmap, str(_text(p.get("related_power_pin"))))


def _pg_volts(g_cell, vmap, pg):
    g = _one([x for x in g_cell.get_groups("pg_pin") if x.args and str(x.args[0]) == pg],
             f"pg_pin {pg}")
    name = str(_text(g.get("voltage_name")))
    if name not in vmap:
        raise CheckError(f"voltage_map {name} missing")
    return vmap[name]


def resim_deck(lib, cell, ports, netlist_file, corner, slew_s, load_f, arc, pin, related_pin):
    """Hand-built bench: one PWL edge of the related input from its DC state, the
    delay to the output by .meas.  Topology from the description (cell), every
    voltage and threshold from the library."""
    if abs(_lib_float(lib, "nom_voltage") - corner.vdd) > 1e-9:
        raise CheckError(f"library nom_voltage is not corner {corner.name}'s {corner.vdd}")
    temp = _lib_float(lib, "nom_temperature")
    if abs(temp - corner.temp_c) > 1e-9:
        raise CheckError(f"library temperature {temp} is not corner {corner.name}'s")
    vmap = _voltage_map(lib)
    g_cell = lib_cell(lib, cell.name)
    supply = cell.supplies
    data = [p.name for p in cell.pins if p not in supply]
    if sorted(data) != sorted([pin, related_pin]):
        raise CheckError(f"{cell.name}: data pins {data}; the bench drives one input, "
                         "watches one output")
    if sorted(ports) != sorted(cell.ports):
        raise CheckError(f"netlist ports {ports} are not the description's {cell.ports}")
    out_edge = ARCS[arc]
    sense = str(_text(timing_group(lib, cell.name, pin, related_pin).get("timing_sense")))
    if sense == "positive_unate":
        in_edge = out_edge
    elif sense == "negative_unate":
        in_edge = FLIP[out_edge]
    else:
        raise CheckError(f"timing_sense {sense!r} has no single input edge")
    v_in = _pin_volts(lib, g_cell, vmap, related_pin)
    v_out = _pin_volts(lib, g_cell, vmap, pin)
    in_pct = _lib_float(lib, f"input_threshold_pct_{in_edge}") / 100
    out_pct = _lib_float(lib, f"output_threshold_pct_{out_edge}") / 100
    lo = _lib_float(lib, f"slew_lower_threshold_pct_{in_edge}") / 100
    hi = _lib_float(lib, f"slew_upper_threshold_pct_{in_edge}") / 100
    derate = _lib_float(lib, "slew_derate_from_library")
    full = slew_s * derate / (hi - lo)           # 0-100% time of the linear ramp
    t0 = 0.5e-9
    v0, v1 = (0.0, v_in) if in_edge == "rise" else (v_in, 0.0)
    conn = {pin: "out", related_pin: "in"}
    sources = []
    for p in supply:
        conn[p.name] = f"s_{p.name.lower()}"
        sources.append(f"Vs_{p.name.lower()} s_{p.name.lower()} ground "
                       f"{_pg_volts(g_cell, vmap, p.name)}")
    stop = t0 + full + 20e-9
    return "\n".join([
        f"* independent re-simulation of {cell.name} {related_pin}->{pin} {arc}",
        f".lib {ng.MOS_LIB} {corner.models}",
        f".include {netlist_file}",
        f".temp {corner.temp_c}",
        ng.OPTIONS,
        *sources,
        "Vground ground 0 0",
        f"Vin in ground PWL(0 {v0} {t0} {v0} {t0 + full} {v1})",
        f"Xcell {' '.join(conn[p] for p in ports)} {cell.name}",
        f"Cl out ground {load_f}",
        ".control",
        f"tran 2p {stop}",
        f"meas tran resim_delay trig v(in) val={in_pct * v_in} {in_edge}=1 "
        f"targ v(out) val={out_pct * v_out} {out_edge}=1",
        'echo "RESIM_DELAY $&resim_delay"',
        "quit",
        ".endc",
        ".end",
        ""])


def resim_within(table_s, sim_s):
    """(verdict, limit): the table value within 5% of the re-simulated one or 2 ps."""
    limit = max(RESIM_REL * abs(sim_s), RESIM_ABS_S)
    return abs(table_s - sim_s) <= limit, limit


def _description(cell):
    if isinstance(cell, str):
        from axle import cells
        try:
            return cells.load(cell)
        except cells.CellError as exc:
            raise CheckError(str(exc)) from None
    return cell


def _only(pins, what, cell):
    if len(pins) != 1:
        raise CheckError(f"{cell.name}: {len(pins)} {what}s; name the arc's pins")
    return pins[0].name


def resim_check(lib_path, netlist, workdir, *, cell, corner="tt", arc="cell_rise", point=None,
                pin=None, related_pin=None) -> Result:
    """One arc (related_pin -> pin; default: the cell's only input and output)
    of `cell` (a name or an axle.cells.Cell) at an interior table point, on the
    bench above."""
    try:
        if arc not in ARCS:
            raise CheckError(f"arc {arc} not one of {sorted(ARCS)}")
        cell = _description(cell)
        pin = pin or _only(cell.outputs, "output", cell)
        related_pin = related_pin or _only(cell.inputs, "input", cell)
        lib = read_library(lib_path)
        t_unit, c_unit = time_unit_s(lib), cap_unit_f(lib)
        idx1, idx2, rows = arc_table(lib, cell.name, arc, pin, related_pin)
        i, j = point if point is not None else interior_point(len(idx1), len(idx2))
        table_s = rows[i][j] * t_unit
        workdir = Path(workdir)
        netlist_file = ng.prepare_workdir(workdir, Path(netlist))
        ports = ng.subckt_ports((workdir / netlist_file).read_text(), cell.name)
        deck = resim_deck(lib, cell, ports, netlist_file, ng.CORNERS[corner],
                          idx1[i] * t_unit, idx2[j] * c_unit, arc, pin, related_pin)
        sim_s = _run_resim(workdir, deck)
    except (CheckError, ng.NgspiceError, OSError) as exc:
        return Result(False, [f"resim: {exc}"])
    ok, limit = resim_within(table_s, sim_s)
    diff = table_s - sim_s
    return Result(ok, table_s=table_s, measured_s=sim_s, lines=[
        f"resim {cell.name} {related_pin}->{pin} {arc} at slew {idx1[i]} load {idx2[j]} "
        f"(index {i},{j}): table {table_s * 1e12:.2f} ps, re-simulated {sim_s * 1e12:.2f} ps, "
        f"difference {diff * 1e12:+.2f} ps, limit {limit * 1e12:.2f} ps"])


def resim_cell(lib_path, netlist, workdir, *, cell, corner="tt") -> list:
    """Both arcs (cell_rise, cell_fall) of every timing group of the cell in the
    library, each on its own bench run; a cell without timing fails."""
    try:
        cell = _description(cell)
        arcs = library_arcs(read_library(lib_path), cell.name)
        if not arcs:
            raise CheckError(f"{cell.name}: no timing arcs in the library")
    except CheckError as exc:
        return [Result(False, [f"resim: {exc}"])]
    out = []
    for pin, rel in arcs:
        for arc in ARCS:
            out.append(resim_check(lib_path, netlist, Path(workdir) / f"{rel}_{pin}_{arc}",
                                   cell=cell, corner=corner, arc=arc, pin=pin, related_pin=rel))
    return out


def _run_resim(workdir: Path, deck: str) -> float:
    """Runs the bench with the shared runner; the delay is read from the
    bench's own printout, not from the characteriser's measurements."""
    try:
        ng.run_deck(Path(workdir), "resim", deck, required=())
    except ng.NgspiceError as exc:
        raise CheckError(str(exc)) from None
    log = (Path(workdir) / "resim.log").read_text()
    if re.search(r"timestep too small|aborted|singular matrix", log, re.I):
        raise CheckError("re-simulation did not converge")
    found = re.findall(r"^RESIM_DELAY\s+(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise CheckError("re-simulation printed no delay")
    try:
        value = float(found[0])
    except ValueError:
        raise CheckError(f"re-simulation delay '{found[0]}' not a number") from None
    if not value > 0:
        raise CheckError(f"re-simulated delay {value} not positive")
    return value


# --------------------------------------------------------------------------


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m axle.char.check")
    sub = p.add_subparsers(dest="what", required=True)
    r = sub.add_parser("regen", help="committed library vs one regenerated from the records")
    r.add_argument("--lib", required=True, type=Path, help="the committed library")
    r.add_argument("--char", required=True, nargs="+", type=Path,
                   help="per-cell records of the current build (python -m axle.char)")
    r.add_argument("--cell", action="append", help="only this cell (repeatable)")
    r.add_argument("--workdir", type=Path, default=Path("build/char/regen"))
    s = sub.add_parser("resim", help="both arcs of every timing arc of one cell")
    s.add_argument("--lib", required=True, type=Path)
    s.add_argument("--netlist", required=True, type=Path)
    s.add_argument("--corner", default="tt", choices=sorted(ng.CORNERS))
    s.add_argument("--cell", required=True)
    s.add_argument("--workdir", type=Path, default=Path("build/char/resim"))
    a = p.parse_args(argv)
    if a.what == "regen":
        try:
            regen = regenerate(a.char, library_name(a.lib), a.workdir / "regenerated.lib")
        except (CheckError, OSError) as exc:
            print(f"regen: {exc}\nFAIL")
            return 1
        results = [regen_check(a.lib, regen, a.cell)]
    else:
        results = resim_cell(a.lib, a.netlist, a.workdir, cell=a.cell, corner=a.corner)
    for res in results:
        print(res)
    return 0 if all(res.ok for res in results) else 1


if __name__ == "__main__":
    sys.exit(main())
