"""Checks of a shifter Liberty file against ngspice.

  regen  every figure of the committed file lies within 1% of the regenerated
         one (or within 0.5 ps for times); the structure must match exactly.
  resim  one arc at an interior table point, re-simulated on a bench written
         here (not the characteriser's), lies within 5% or 2 ps of the
         table value, whichever is larger.

    python -m axle.char.check regen --lib L --netlist N --vddl 0.6 --width W
    python -m axle.char.check resim --lib L --netlist N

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


def compare_libraries(committed, regenerated, abs_time) -> tuple[list, int]:
    """(mismatch lines, figures compared).  abs_time: 0.5 ps in the library's time unit."""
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

    def walk(gc, gr, where):
        names_c = [a.name for a in gc.attributes]
        names_r = [a.name for a in gr.attributes]
        if sorted(names_c) != sorted(names_r):
            bad.append(f"{where}: attributes {sorted(set(names_c) ^ set(names_r))} differ")
        for name in dict.fromkeys(names_c):
            vc, vr = gc.get_attributes(name), gr.get_attributes(name)
            if len(vc) != len(vr):
                continue
            is_time = name in TIME_ATTRS or name == "index_1" or (
                name == "values" and gc.group_name in TIME_TABLES)
            for k, (a, b) in enumerate(zip(vc, vr)):
                values(a, b, f"{where}.{name}" + (f"#{k}" if len(vc) > 1 else ""), is_time)
        kc = [_key(g) for g in gc.groups]
        kr = [_key(g) for g in gr.groups]
        if sorted(kc) != sorted(kr):
            bad.append(f"{where}: groups {sorted(set(kc) ^ set(kr))} differ")
            return
        used = set()
        for g in gc.groups:
            k = _key(g)
            idx = next(i for i, h in enumerate(gr.groups) if i not in used and _key(h) == k)
            used.add(idx)
            walk(g, gr.groups[idx], f"{where}/{g.group_name}({','.join(map(str, g.args))})")

    walk(committed, regenerated, "library")
    return bad, count[0]


def regen_check(committed_path, regenerated_path) -> Result:
    try:
        committed = read_library(committed_path)
        regenerated = read_library(regenerated_path)
        abs_time = REGEN_ABS_TIME_S / time_unit_s(regenerated)
        if time_unit_s(committed) != time_unit_s(regenerated):
            raise CheckError("time units differ")
        bad, n = compare_libraries(committed, regenerated, abs_time)
    except CheckError as exc:
        return Result(False, [f"regen: {exc}"])
    if n == 0:
        return Result(False, ["regen: no figures compared"])
    lines = [f"regen: {n} figures compared, {len(bad)} outside 1% / 0.5 ps"] + bad[:50]
    return Result(not bad, lines)


def regenerate(committed_path, netlist, vddl, width, corner, workdir, cell,
               slews=None, loads=None, input_voltage_range=None) -> Path:
    """Write the regenerated library beside workdir; same code as the committed one."""
    from axle.char import lsup
    from axle.views import liberty
    committed = read_library(committed_path)
    name = str(committed.args[0]) if committed.args else Path(committed_path).stem
    cond = lsup.Conditions(ng.CORNERS[corner], vddl)
    char = lsup.characterise(netlist, cond, Path(workdir), cell,
                             slews or lsup.DEFAULT_SLEWS_NS, loads or lsup.DEFAULT_LOADS_PF)
    text = liberty.write_library([char], library_name=name,
                                 areas={cell: liberty.area_um2(width)},
                                 input_voltage_range=input_voltage_range)
    out = Path(workdir) / "regenerated.lib"
    out.write_text(text)
    return out


# --------------------------------------------------------------------------
# independent re-simulation of one arc

ARCS = {"cell_rise": "rise", "cell_fall": "fall"}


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


def arc_table(lib, cell, arc):
    cells = [g for g in lib.get_groups("cell") if g.args and str(g.args[0]) == cell]
    if len(cells) != 1:
        raise CheckError(f"cell {cell}: {len(cells)} found")
    pins = [g for g in cells[0].get_groups("pin") if g.args and str(g.args[0]) == "X"]
    if len(pins) != 1:
        raise CheckError("pin X missing")
    timings = [t for t in pins[0].get_groups("timing") if str(_text(t.get("related_pin"))) == "A"]
    if len(timings) != 1:
        raise CheckError(f"timing A->X: {len(timings)} groups")
    tables = timings[0].get_groups(arc)
    if len(tables) != 1:
        raise CheckError(f"{arc} table missing")
    t = tables[0]
    idx1 = numbers(t.get_attributes("index_1")[0]) if t.get_attributes("index_1") else None
    idx2 = numbers(t.get_attributes("index_2")[0]) if t.get_attributes("index_2") else None
    if idx1 is None or idx2 is None:
        raise CheckError(f"{arc}: index missing")
    rows = [numbers(r) for r in (t.get("values") or [])]
    if len(rows) != len(idx1) or any(len(r) != len(idx2) for r in rows):
        raise CheckError(f"{arc}: values do not match the index shape")
    return idx1, idx2, rows


def interior_point(n1, n2):
    if n1 < 3 or n2 < 3:
        raise CheckError(f"table {n1}x{n2} has no interior point")
    return n1 // 2, n2 // 2


def resim_deck(lib, cell, ports, netlist_file, corner, slew_s, load_f, arc):
    """Hand-built bench: one PWL edge of A from its DC state, delay by .meas."""
    vmap = _voltage_map(lib)
    for k in ("VDD", "VDDL"):
        if k not in vmap:
            raise CheckError(f"voltage_map {k} missing")
    vdd, vddl = vmap["VDD"], vmap["VDDL"]
    if abs(vdd - corner.vdd) > 1e-9:
        raise CheckError(f"library VDD {vdd} is not corner {corner.name}'s {corner.vdd}")
    temp = _lib_float(lib, "nom_temperature")
    if abs(temp - corner.temp_c) > 1e-9:
        raise CheckError(f"library temperature {temp} is not corner {corner.name}'s")
    edge = ARCS[arc]
    in_pct = _lib_float(lib, f"input_threshold_pct_{edge}") / 100
    out_pct = _lib_float(lib, f"output_threshold_pct_{edge}") / 100
    lo = _lib_float(lib, f"slew_lower_threshold_pct_{edge}") / 100
    hi = _lib_float(lib, f"slew_upper_threshold_pct_{edge}") / 100
    derate = _lib_float(lib, "slew_derate_from_library")
    full = slew_s * derate / (hi - lo)           # 0-100% time of the linear ramp
    t0 = 0.5e-9
    v0, v1 = (0.0, vddl) if edge == "rise" else (vddl, 0.0)
    conn = {"X": "out", "A": "in", "VDD": "hi", "VDDL": "lo", "VSS": "ground"}
    missing = [p for p in ports if p not in conn]
    if missing or len(ports) != len(conn):
        raise CheckError(f"ports {ports} are not X A VDD VDDL VSS")
    stop = t0 + full + 20e-9
    return f"""* independent re-simulation of {cell} A->X {arc}
.lib {ng.MOS_LIB} {corner.models}
.include {netlist_file}
.temp {corner.temp_c}
{ng.OPTIONS}
Vhi hi ground {vdd}
Vlo lo ground {vddl}
Vground ground 0 0
Vin in ground PWL(0 {v0} {t0} {v0} {t0 + full} {v1})
Xcell {' '.join(conn[p] for p in ports)} {cell}
Cl out ground {load_f}
.control
tran 2p {stop}
meas tran resim_delay trig v(in) val={in_pct * vddl} {edge}=1 targ v(out) val={out_pct * vdd} {edge}=1
echo "RESIM_DELAY $&resim_delay"
quit
.endc
.end
"""


def resim_within(table_s, sim_s):
    """(verdict, limit): the table value within 5% of the re-simulated one or 2 ps."""
    limit = max(RESIM_REL * abs(sim_s), RESIM_ABS_S)
    return abs(table_s - sim_s) <= limit, limit


def resim_check(lib_path, netlist, workdir, corner="tt", cell="axle_lsup_1",
                arc="cell_rise", point=None) -> Result:
    try:
        if arc not in ARCS:
            raise CheckError(f"arc {arc} not one of {sorted(ARCS)}")
        lib = read_library(lib_path)
        t_unit, c_unit = time_unit_s(lib), cap_unit_f(lib)
        idx1, idx2, rows = arc_table(lib, cell, arc)
        i, j = point if point is not None else interior_point(len(idx1), len(idx2))
        table_s = rows[i][j] * t_unit
        workdir = Path(workdir)
        netlist_file = ng.prepare_workdir(workdir, Path(netlist))
        ports = ng.subckt_ports((workdir / netlist_file).read_text(), cell)
        deck = resim_deck(lib, cell, ports, netlist_file, ng.CORNERS[corner],
                          idx1[i] * t_unit, idx2[j] * c_unit, arc)
        sim_s = _run_resim(workdir, deck)
    except (CheckError, ng.NgspiceError, OSError) as exc:
        return Result(False, [f"resim: {exc}"])
    ok, limit = resim_within(table_s, sim_s)
    diff = table_s - sim_s
    return Result(ok, table_s=table_s, measured_s=sim_s, lines=[
        f"resim {cell} A->X {arc} at slew {idx1[i]} load {idx2[j]} (index {i},{j}): "
        f"table {table_s * 1e12:.2f} ps, re-simulated {sim_s * 1e12:.2f} ps, "
        f"difference {diff * 1e12:+.2f} ps, limit {limit * 1e12:.2f} ps"])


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

def _floats(text):
    return tuple(float(x) for x in text.split(","))


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m axle.char.check")
    sub = p.add_subparsers(dest="what", required=True)
    r = sub.add_parser("regen")
    r.add_argument("--lib", required=True, type=Path)
    r.add_argument("--netlist", required=True, type=Path)
    r.add_argument("--vddl", type=float, default=0.6)
    r.add_argument("--width", type=float, required=True)
    r.add_argument("--corner", default="tt", choices=sorted(ng.CORNERS))
    r.add_argument("--cell", default="axle_lsup_1")
    r.add_argument("--slews", type=_floats)
    r.add_argument("--loads", type=_floats)
    r.add_argument("--input-voltage-range", type=_floats)
    r.add_argument("--workdir", type=Path, default=Path("build/char/regen"))
    s = sub.add_parser("resim")
    s.add_argument("--lib", required=True, type=Path)
    s.add_argument("--netlist", required=True, type=Path)
    s.add_argument("--corner", default="tt", choices=sorted(ng.CORNERS))
    s.add_argument("--cell", default="axle_lsup_1")
    s.add_argument("--arc", default="cell_rise", choices=sorted(ARCS))
    s.add_argument("--workdir", type=Path, default=Path("build/char/resim"))
    a = p.parse_args(argv)
    if a.what == "regen":
        try:
            regen = regenerate(a.lib, a.netlist, a.vddl, a.width, a.corner, a.workdir, a.cell,
                               a.slews, a.loads, a.input_voltage_range)
        except (CheckError, ng.NgspiceError, OSError) as exc:
            print(f"regen: {exc}\nFAIL")
            return 1
        res = regen_check(a.lib, regen)
    else:
        res = resim_check(a.lib, a.netlist, a.workdir, a.corner, a.cell, a.arc)
    print(res)
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())
