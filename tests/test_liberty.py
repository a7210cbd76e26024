"""Liberty writer and its checks (regenerate-and-compare, independent re-simulation).

The cases were written from the hand schematics on the 3x3 grid
SMALL_SLEWS x SMALL_LOADS below, from the repository root:

    python -m axle.char --cell axle_lsup_1 --netlist cells/axle_lsup_1/axle_lsup_1.cdl \\
        --corner tt --vddl 0.6 --slews 0.0186,0.3294,1.263 --loads 0.001,0.0648,0.2592 \\
        --out tests/cases/char_axle_lsup_1_3x3_tt.json
    (the same for axle_lsup_4)
    python -m axle.views.liberty --char tests/cases/char_axle_lsup_1_3x3_tt.json \\
        tests/cases/char_axle_lsup_4_3x3_tt.json --out tests/cases/liberty_two_cells_3x3_typ.lib
    python -m axle.views.liberty --char tests/cases/char_axle_lsup_1_3x3_tt.json \\
        --out tests/cases/liberty_lsup_1_3x3_typ.lib

Per cell (the `cell` fixture): that cell's group of the two-cell library;
its damage cases are compared with the library the writer writes from the
case records (no simulation).  The library part (no `cell`) characterises
both cells again with ngspice and compares the case with that.  The committed
full 7x7 library is checked by the same functions in test_release.py and
from the command line (python -m axle.char.check).
"""

import common
import dataclasses
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from axle import cells, template
from axle.char import __main__ as char_main
from axle.char import check
from axle.views import liberty
from common import CASES, INVERTING, INVERTING_CELL, RENAMED, RENAMED_CELL, ROOT

# each cell's group of the Liberty: the cells with the liberty view
# (tests/test_cells.py checks that no such cell is left out)
FOR_CELLS = common.has_view("liberty")

TWO = CASES / "liberty_two_cells_3x3_typ.lib"
ONE = CASES / "liberty_lsup_1_3x3_typ.lib"
TWO_CELLS = ("axle_lsup_1", "axle_lsup_4")
RECORDS = {n: CASES / f"char_{n}_3x3_tt.json" for n in TWO_CELLS}
SMALL_SLEWS = (0.0186, 0.3294, 1.263)
SMALL_LOADS = (0.001, 0.0648, 0.2592)
INTERIOR = (1, 1)

damage = common.load(ROOT / "tests" / "faults" / "liberty_damage.py")


def _lib(path=TWO):
    return parse_liberty(Path(path).read_text())


def _cell(lib, name):
    return lib.get_group("cell", name)


def _s(v):
    return str(getattr(v, "value", v))


@pytest.fixture(scope="module")
def in_case(cell):
    """The cell must be one of the two-cell case's (a new cell needs its case)."""
    assert cell.name in TWO_CELLS, f"{cell.name} is not in {TWO.name}; write the case for it"
    return cell


# --- content -----------------------------------------------------------------

def test_library_header_follows_the_kit_style():
    lib = _lib()
    assert lib["delay_model"] == "table_lookup"
    assert _s(lib["time_unit"]) == "1ns" and lib["capacitive_load_unit"] == [1, "pf"]
    assert _s(lib["leakage_power_unit"]) == "1pW"
    assert lib["nom_voltage"] == 1.2 and lib["nom_temperature"] == 25
    assert {v[0]: v[1] for v in lib.get_attributes("voltage_map")} == {"VDD": 1.2, "VDDL": 0.6, "VSS": 0}
    for edge in ("rise", "fall"):
        assert lib[f"slew_lower_threshold_pct_{edge}"] == 20
        assert lib[f"slew_upper_threshold_pct_{edge}"] == 80
        assert lib[f"input_threshold_pct_{edge}"] == 50


def test_cells_in_name_order():
    assert [str(g.args[0]) for g in _lib().get_groups("cell")] == sorted(TWO_CELLS)


def test_case_is_what_the_writer_writes(tmp_path):
    """The writer, from the case records in either order, gives the case byte for
    byte (a changed description or writer shows here: re-run the commands above)."""
    for order in (list(TWO_CELLS), list(reversed(TWO_CELLS))):
        out = tmp_path / "liberty_two_cells_3x3_typ.lib"
        liberty.write([RECORDS[n] for n in order], out)
        assert out.read_text() == TWO.read_text()


def test_level_shifter_attributes(in_case):
    cell = in_case
    g = _cell(_lib(), cell.name)
    assert g["is_level_shifter"] == "true" and g["level_shifter_type"] == "LH"
    pg = {x.args[0]: (x["pg_type"], x["voltage_name"]) for x in g.get_groups("pg_pin")}
    assert pg == {p.name: (liberty.PG_TYPES[p.role], p.domain) for p in cell.supplies}
    (inp,), (out,) = cell.inputs, cell.outputs
    power_of = {p.domain: p.name for p in cell.pins if p.role in ("power", "low supply")}
    (ground,) = [p.name for p in cell.pins_of("ground")]
    a, x = g.get_group("pin", inp.name), g.get_group("pin", out.name)
    assert a["direction"] == "input" and a["input_signal_level"] == inp.domain
    assert a["related_power_pin"] == power_of[inp.domain] and a["related_ground_pin"] == ground
    assert a["level_shifter_data_pin"] == "true"
    assert x["direction"] == "output" and _s(x["function"]) == cell.function[out.name]
    assert x["related_power_pin"] == power_of[out.domain] and x["related_ground_pin"] == ground
    t = x.get_groups("timing")[0]
    assert _s(t["related_pin"]) == inp.name
    assert t["timing_sense"] == liberty.timing_sense(cell.function[out.name], inp.name)
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        rows = t.get_group(name).get_array("values")
        assert rows.shape == (3, 3) and (rows > 0).all()
    p = x.get_groups("internal_power")[0]
    assert p.get_group("rise_power").get_array("values").shape == (3, 3)


def test_input_voltage_range_is_the_descriptions(in_case):
    g = _cell(_lib(), in_case.name)
    (attr,) = [a for a in g.attributes if a.name == "input_voltage_range"]
    assert [float(v) for v in attr.value] == [float(v) for v in
                                               in_case.liberty["input_voltage_range"]]


def _timing(name):
    cell = cells.load(name)
    x = _cell(_lib(), name).get_group("pin", cell.outputs[0].name)
    return x.get_groups("timing")[0]


def test_delays_grow_with_load_and_rise_differs_from_fall(in_case):
    t = _timing(in_case.name)
    rise, fall = t.get_group("cell_rise").get_array("values"), t.get_group("cell_fall").get_array("values")
    assert (rise[:, 1:] > rise[:, :-1]).all() and (fall[:, 1:] > fall[:, :-1]).all()
    assert (abs(rise - fall) > 0.01).any()


def test_cell_leakage_is_the_worst_written_state(in_case):
    g = _cell(_lib(), in_case.name)
    name = in_case.inputs[0].name
    states = {_s(x["when"]): x["value"] for x in g.get_groups("leakage_power")}
    assert set(states) == {name, f"!{name}"} and states[name] != states[f"!{name}"]
    assert g["cell_leakage_power"] == max(states.values())


def test_the_two_cells_have_their_own_figures():
    """Drive 4 against drive 1 on the same core: a smaller delay growth with load."""
    slope = {}
    for name in TWO_CELLS:
        rise = _timing(name).get_group("cell_rise").get_array("values")
        slope[name] = rise[1, 2] - rise[1, 0]
    assert slope["axle_lsup_4"] < slope["axle_lsup_1"]


def test_capacitance_limits_are_the_table_ends(in_case):
    g = _cell(_lib(), in_case.name)
    x = g.get_group("pin", in_case.outputs[0].name)
    assert x["min_capacitance"] == min(SMALL_LOADS) and x["max_capacitance"] == max(SMALL_LOADS)
    a = g.get_group("pin", in_case.inputs[0].name)
    assert a["max_transition"] == max(SMALL_SLEWS)
    assert 0.0005 < a["capacitance"] < 0.01    # pF: a few minimum gates
    assert a["capacitance"] == pytest.approx((a["rise_capacitance"] + a["fall_capacitance"]) / 2, rel=1e-5)


def test_area_is_sites_times_site_width_times_template_height(in_case):
    want = in_case.layout["sites"] * template.SITE_WIDTH * template.CELL_HEIGHT
    assert _cell(_lib(), in_case.name)["area"] == pytest.approx(want, rel=1e-5)


def test_opensta_reads_the_library(tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) not found"
    script = tmp_path / "r.tcl"
    script.write_text(f"read_liberty {TWO}\n" + "".join(
        f"report_lib_cell liberty_two_cells_3x3_typ/{n}\n" for n in TWO_CELLS) + "exit\n")
    out = subprocess.run([sta, "-no_init", "-no_splash", str(script)], capture_output=True,
                         text=True, timeout=120)
    log = out.stdout + out.stderr
    assert out.returncode == 0 and "Error" not in log and "Warning" not in log, log
    assert log.count("VDDL power") == 2 and log.count("A -> X") == 2, log
    for n in TWO_CELLS:
        assert f"Cell {n}" in log, log


# --- writer refusals -------------------------------------------------------------

def _record(name=TWO_CELLS[0]):
    return liberty.read_record(RECORDS[name])


@pytest.mark.parametrize("change", ["vddl", "corner", "slews", "thresholds"])
def test_writer_refuses_records_of_different_conditions(change):
    a, b = _record(TWO_CELLS[0]), _record(TWO_CELLS[1])
    if change == "vddl":
        b.cond = liberty.Conditions(b.cond.corner, 0.5)
    elif change == "corner":
        from axle.char import ngspice as ng
        b.cond = liberty.Conditions(ng.CORNERS["sf"], b.cond.vddl)
    elif change == "slews":
        b.slews_ns = (0.0186, 0.3294, 1.2)
    else:
        b.thresholds = dict(b.thresholds, output=0.4)
    for order in ([a, b], [b, a]):
        with pytest.raises(liberty.RecordError):
            liberty.write_library(order, "x")
    assert liberty.write_library([a, _record(TWO_CELLS[1])], "x")


def test_load_index_is_each_cells_own():
    """As in the kit's library, the load index scales with the drive: records
    that differ only in it make one library, each table with its own index;
    the header (templates, default_max_capacitance) is the first cell's by
    name, whatever the records' order."""
    a, b = _record(TWO_CELLS[0]), _record(TWO_CELLS[1])
    b.loads_pf = tuple(4 * c for c in a.loads_pf)
    text = liberty.write_library([a, b], "x")
    assert liberty.write_library([b, a], "x") == text
    lib = parse_liberty(text)
    for rec in (a, b):
        t = lib.get_group("cell", rec.cell).get_group("pin", "X").get_groups("timing")[0]
        got = [float(v) for v in t.get_group("cell_rise").get_array("index_2")[0]]
        assert got == pytest.approx(list(rec.loads_pf))
    first = min((a, b), key=lambda r: r.cell)
    assert lib["default_max_capacitance"] == pytest.approx(first.loads_pf[-1])
    (tmpl,) = lib.get_groups("lu_table_template")
    assert [float(v) for v in tmpl.get_array("index_2")[0]] == pytest.approx(list(first.loads_pf))


def test_pg_types_cover_the_supply_roles():
    assert sorted(liberty.PG_TYPES) == sorted(cells.SUPPLY_ROLES)


def test_writer_refuses_no_cells_a_repeated_cell_and_an_undescribed_one():
    a = _record()
    with pytest.raises(liberty.RecordError):
        liberty.write_library([], "x")
    with pytest.raises(liberty.RecordError):
        liberty.write_library([a, _record()], "x")
    with pytest.raises(liberty.RecordError):
        liberty.write_library([dataclasses.replace(a, cell="axle_nosuch")], "x")


@pytest.mark.parametrize("change", ["arc_pin", "arc_related", "sense", "family", "cap_pin"])
def test_writer_refuses_a_record_that_is_not_the_description(change):
    a = _record()
    desc = cells.load(a.cell)
    arc = a.arcs[0]
    if change == "arc_pin":
        a.arcs = [dataclasses.replace(arc, pin="Y")]
    elif change == "arc_related":
        a.arcs = [dataclasses.replace(arc, related_pin="VDD")]
    elif change == "sense":
        a.arcs = [dataclasses.replace(arc, timing_sense="negative_unate")]
    elif change == "family":
        a.family = "lsff"
    else:
        a.capacitance_pf = {"B": a.capacitance_pf["A"]}
    with pytest.raises(liberty.RecordError):
        liberty.write_library([a], "x", {a.cell: desc})


@pytest.mark.parametrize("arcs", [("A", "B"), ("B", "A")])
def test_writer_refuses_a_cell_whose_function_reads_two_inputs(arcs):
    """X = A & B: the sense of each arc depends on the other input's state, so
    no one timing_sense is right; the record is otherwise the description's."""
    a = _record()
    desc = cells.load(a.cell)
    b_pin = cells.Pin("B", "input", "VDDL", "data input")
    two = dataclasses.replace(desc, pins=desc.pins + (b_pin,), function={"X": "A & B"})
    (arc,) = a.arcs
    a.arcs = [dataclasses.replace(arc, related_pin=pin) for pin in arcs]
    a.capacitance_pf = {"A": a.capacitance_pf["A"], "B": a.capacitance_pf["A"]}
    with pytest.raises(liberty.RecordError, match="no value for"):
        liberty.write_library([a], "x", {a.cell: two})


def test_writer_cli_fails_on_a_bad_record_and_writes_nothing(tmp_path):
    bad = tmp_path / "bad.json"
    bad.write_text(RECORDS[TWO_CELLS[0]].read_text()[:300])
    out = tmp_path / "l.lib"
    assert liberty.main(["--char", str(bad), str(RECORDS[TWO_CELLS[1]]), "--out", str(out)]) == 1
    assert liberty.main(["--char", str(tmp_path / "none.json"), "--out", str(out)]) == 1
    assert not out.exists()


def test_numbers_keep_six_digits():
    assert liberty.num(1.234567891) == "1.23457" and liberty.num(-0.0) == "0"


@pytest.mark.parametrize("function, sense", [("A", "positive_unate"), ("!A", "negative_unate"),
                                             ("A'", "negative_unate"), ("!(!A)", "positive_unate")])
def test_timing_sense_from_the_function(function, sense):
    assert liberty.timing_sense(function, "A") == sense


@pytest.mark.parametrize("function", ["1", "B", "A ^ A", "A +"])
def test_function_without_a_sense_is_an_error(function):
    with pytest.raises(liberty.RecordError):
        liberty.timing_sense(function, "A", {"B": True})


# --- regenerate and compare ----------------------------------------------------

@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    """The library written again from the case records by the writer (no
    simulation): what the damage cases are compared with."""
    work = tmp_path_factory.mktemp("reference")
    return check.regenerate([RECORDS[n] for n in TWO_CELLS], "liberty_two_cells_3x3_typ",
                            work / "reference.lib")


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    """Both cells characterised again (python -m axle.char, hand schematics, 3x3)
    and the library written again from those records: library part only."""
    work = tmp_path_factory.mktemp("regen")
    records = []
    for name in TWO_CELLS:
        out = work / f"{name}_tt.json"
        rc = char_main.main(["--cell", name, "--netlist", str(cells.load(name).cdl),
                             "--corner", "tt", "--vddl", "0.6",
                             "--slews", ",".join(map(str, SMALL_SLEWS)),
                             "--loads", ",".join(map(str, SMALL_LOADS)),
                             "--out", str(out), "--workdir", str(work / name)])
        assert rc == 0, name
        records.append(out)
    return check.regenerate(records, "liberty_two_cells_3x3_typ", work / "regenerated.lib")


def test_regenerated_case_matches(regenerated):
    res = check.regen_check(TWO, regenerated)
    assert res.ok, res


def test_roundtrip_copy_passes(regenerated, tmp_path):
    copy = damage.roundtrip(TWO, tmp_path / "copy.lib")
    assert check.regen_check(copy, regenerated).ok


def test_regen_cli_over_the_whole_library(tmp_path):
    both = [str(RECORDS[n]) for n in TWO_CELLS]
    run = [sys.executable, "-m", "axle.char.check", "regen", "--lib", str(TWO)]
    ok = subprocess.run(run + ["--char", *both, "--workdir", str(tmp_path / "a")], cwd=ROOT,
                        capture_output=True, text=True, timeout=120)
    assert ok.returncode == 0 and "PASS" in ok.stdout, ok.stdout + ok.stderr
    # the regenerated library lacks a cell of the committed one
    one = subprocess.run(run + ["--char", both[0], "--workdir", str(tmp_path / "b")], cwd=ROOT,
                         capture_output=True, text=True, timeout=120)
    assert one.returncode == 1 and "FAIL" in one.stdout, one.stdout + one.stderr


def test_a_cell_missing_from_either_side_fails(reference):
    assert check.regen_check(TWO, reference).ok
    assert not check.regen_check(ONE, reference).ok
    assert not check.regen_check(reference, ONE).ok


def _input(name):
    return cells.load(name).inputs[0].name


def _plants(name):
    a = _input(name)
    return [("table", ("cell_rise", 2, 2)), ("table", ("fall_power", 0, 1)),
            ("pin", (a, "capacitance")), ("leakage", (a,)), ("leakage", (f"!{a}",)),
            ("cell", ("cell_leakage_power",))]


def _plant(src, kind, where, factor, dst, cell):
    if kind == "table":
        return damage.scale_table_value(src, dst, *where, factor, cell=cell)
    if kind == "pin":
        return damage.scale_pin_attribute(src, dst, *where, factor, cell=cell)
    if kind == "leakage":
        return damage.scale_leakage(src, dst, *where, factor, cell=cell)
    return damage.scale_cell_attribute(src, dst, *where, factor, cell=cell)


@pytest.mark.parametrize("k", range(6))
@pytest.mark.parametrize("factor, passes", [(1.011, False), (0.989, False), (1.009, True), (0.991, True)])
def test_one_figure_of_one_cell_off_by_just_over_or_under_one_percent(
        reference, in_case, tmp_path, k, factor, passes):
    """One figure of this cell off; the other cell of the library untouched."""
    kind, where = _plants(in_case.name)[k]
    dst = _plant(TWO, kind, where, factor, tmp_path / "d.lib", in_case.name)
    res = check.regen_check(dst, reference)
    assert res.ok is passes, res
    if not passes:
        # named alone, and every mismatch inside it (none at the library level)
        assert res.bad_cells == [in_case.name], res
        assert all(line.startswith(f"library/cell({in_case.name})") for line in res.lines[1:]), res


@pytest.mark.parametrize("off", TWO_CELLS)
def test_one_cell_off_the_other_right_fails_both_orders(reference, tmp_path, off):
    """Either cell of the two (first or second in the file) off by just over 1%,
    the other right: the whole-library regen fails and names only the cell off;
    narrowed to the right cell it passes."""
    right = [n for n in TWO_CELLS if n != off][0]
    dst = damage.scale_table_value(TWO, tmp_path / "d.lib", "cell_fall", 1, 1, 1.011, cell=off)
    res = check.regen_check(dst, reference)
    assert not res.ok and res.bad_cells == [off], res
    assert not check.regen_check(dst, reference, cells=[off]).ok
    assert check.regen_check(dst, reference, cells=[right]).ok


def test_narrowed_regen_needs_the_cell_on_both_sides(reference):
    assert not check.regen_check(TWO, reference, cells=["axle_nosuch"]).ok


def test_half_picosecond_floor_for_small_times(reference, in_case, tmp_path):
    name = in_case.name
    # the smallest input transition (18.6 ps) is a time under 50 ps, where 1% < 0.5 ps
    assert SMALL_SLEWS[0] < 0.05
    for delta, passes in [(0.0006, False), (-0.0006, False), (0.0004, True), (-0.0004, True)]:
        dst = damage.shift_index(TWO, tmp_path / "d.lib", "cell_rise", "index_1", 0, delta, cell=name)
        assert check.regen_check(dst, reference).ok is passes, delta
    # a table value is a time too: 0.7 ps off a transition under 70 ps is past both limits
    assert damage.table_value(TWO, "rise_transition", 0, 0, cell=name) < 0.07
    dst = damage.shift_table_value(TWO, tmp_path / "e.lib", "rise_transition", 0, 0, 0.0007, cell=name)
    assert not check.regen_check(dst, reference).ok


def test_half_picosecond_floor_is_for_times_only():
    assert check.regen_within(0.0104, 0.01, True, 0.0005)          # 4%, but 0.4 ps
    assert not check.regen_within(0.0104, 0.01, False, 0.0005)     # 4% on a non-time
    assert not check.regen_within(0.0106, 0.01, True, 0.0005)      # 0.6 ps


def test_missing_or_garbled_committed_file_fails(reference, tmp_path):
    assert not check.regen_check(tmp_path / "none.lib", reference).ok
    assert not check.regen_check(damage.truncate(TWO, tmp_path / "t.lib"), reference).ok
    for name in TWO_CELLS:
        g = damage.garble_number(TWO, tmp_path / f"g_{name}.lib", cell=name)
        assert not check.regen_check(g, reference).ok
    (tmp_path / "empty.lib").write_text("")
    assert not check.regen_check(tmp_path / "empty.lib", reference).ok


def test_missing_regenerated_file_fails(tmp_path):
    assert not check.regen_check(TWO, tmp_path / "none.lib").ok


def test_structure_change_fails(reference, in_case, tmp_path):
    dst = damage.drop_pin_attribute(TWO, tmp_path / "s.lib", in_case.inputs[0].name,
                                    "level_shifter_data_pin", cell=in_case.name)
    res = check.regen_check(dst, reference)
    assert not res.ok and res.bad_cells == [in_case.name], res


# --- independent re-simulation of each arc ---------------------------------------

@pytest.fixture(scope="module")
def resim_value(in_case, tmp_path_factory):
    res = check.resim_check(TWO, in_case.cdl, tmp_path_factory.mktemp("resim"), cell=in_case)
    assert res.ok, res
    return res.measured_s


def test_resim_of_the_case_passes(in_case, resim_value):
    # the characteriser's own table value agrees closely with the hand-built bench
    table = damage.table_value(TWO, "cell_rise", *INTERIOR, cell=in_case.name) * 1e-9
    assert abs(table - resim_value) < 0.01 * resim_value


def test_resim_of_both_arcs_passes(in_case, tmp_path):
    results = check.resim_cell(TWO, in_case.cdl, tmp_path, cell=in_case)
    assert len(results) == 2 and all(r.ok for r in results), "\n".join(map(str, results))
    rise, fall = (r.measured_s for r in results)
    assert abs(rise - fall) > 10e-12        # distinct edges, so a swap would show


@pytest.mark.parametrize("arc", ["cell_rise", "cell_fall"])
def test_resim_halved_delay_fails(in_case, tmp_path, arc):
    dst = damage.scale_table_value(TWO, tmp_path / "h.lib", arc, *INTERIOR, 0.5, cell=in_case.name)
    assert not check.resim_check(dst, in_case.cdl, tmp_path / "w", cell=in_case, arc=arc).ok


def test_resim_of_rise_and_fall_swapped_fails(in_case, tmp_path):
    name = in_case.name
    rise = damage.table_value(TWO, "cell_rise", *INTERIOR, cell=name)
    fall = damage.table_value(TWO, "cell_fall", *INTERIOR, cell=name)
    a = damage.set_table_value(TWO, tmp_path / "a.lib", "cell_rise", *INTERIOR, fall, cell=name)
    swapped = damage.set_table_value(a, tmp_path / "s.lib", "cell_fall", *INTERIOR, rise, cell=name)
    assert not check.resim_check(swapped, in_case.cdl, tmp_path / "w", cell=in_case).ok


@pytest.mark.parametrize("factor, passes", [(1.051, False), (0.949, False), (1.049, True), (0.951, True)])
def test_resim_value_just_past_five_percent(in_case, resim_value, tmp_path, factor, passes):
    dst = damage.set_table_value(TWO, tmp_path / "d.lib", "cell_rise", *INTERIOR,
                                 resim_value * 1e9 * factor, cell=in_case.name)
    res = check.resim_check(dst, in_case.cdl, tmp_path / "w", cell=in_case)
    assert res.ok is passes, res


def test_resim_of_one_cell_is_not_moved_by_the_other(tmp_path):
    """The other cell's delay halved: this cell's re-simulation still passes."""
    a, b = TWO_CELLS
    dst = damage.scale_table_value(TWO, tmp_path / "h.lib", "cell_rise", *INTERIOR, 0.5, cell=b)
    assert check.resim_check(dst, cells.load(a).cdl, tmp_path / "w", cell=a).ok


def test_resim_two_picosecond_floor():
    assert check.resim_within(21.9e-12, 20e-12)[0]
    assert not check.resim_within(22.1e-12, 20e-12)[0]
    assert check.resim_within(18.1e-12, 20e-12)[0]
    assert not check.resim_within(17.9e-12, 20e-12)[0]


def test_resim_missing_garbled_or_tableless_fails(in_case, tmp_path):
    cdl, name = in_case.cdl, in_case.name
    assert not check.resim_check(tmp_path / "none.lib", cdl, tmp_path / "a", cell=in_case).ok
    assert not check.resim_check(damage.truncate(TWO, tmp_path / "t.lib"), cdl, tmp_path / "b",
                                 cell=in_case).ok
    g = damage.garble_number(TWO, tmp_path / "g.lib", cell=name, i=INTERIOR[0], j=INTERIOR[1])
    assert not check.resim_check(g, cdl, tmp_path / "c", cell=in_case).ok
    assert not check.resim_check(TWO, tmp_path / "none.sp", tmp_path / "d", cell=in_case).ok
    # a cell the library does not hold, and a netlist of another cell
    assert not check.resim_check(ONE, cells.load("axle_lsup_4").cdl, tmp_path / "e",
                                 cell="axle_lsup_4").ok
    other = [n for n in TWO_CELLS if n != name][0]
    assert not check.resim_check(TWO, cells.load(other).cdl, tmp_path / "f", cell=in_case).ok
    assert not check.resim_cell(ONE, cdl, tmp_path / "g", cell="axle_lsup_4")[0].ok


# --- cells named otherwise and an inverting cell, through writer and re-simulation ---

def test_pins_named_otherwise_through_writer_and_resim(tmp_path):
    """axle_lsup_1's record under the renamed case's names (the same circuit):
    the Liberty takes every name from the description, and the re-simulation of
    the renamed netlist with it passes on both arcs."""
    rec = liberty.read_record(RECORDS["axle_lsup_1"])
    rec.cell = RENAMED_CELL.name
    rec.arcs = [dataclasses.replace(a, pin="Y", related_pin="D") for a in rec.arcs]
    rec.capacitance_pf = {"D": rec.capacitance_pf["A"]}
    rec.leakage_pw = {w.replace("A", "D"): v for w, v in rec.leakage_pw.items()}
    lib_path = tmp_path / "renamed.lib"
    lib_path.write_text(liberty.write_library([rec], "renamed", {rec.cell: RENAMED_CELL}))
    g = _cell(_lib(lib_path), rec.cell)
    assert {str(x.args[0]) for x in g.get_groups("pg_pin")} == {"VHI", "VLO", "GND"}
    d, y = g.get_group("pin", "D"), g.get_group("pin", "Y")
    assert d["related_power_pin"] == "VLO" and d["input_signal_level"] == "VDDL"
    assert y["related_power_pin"] == "VHI" and y["related_ground_pin"] == "GND"
    assert _s(y["function"]) == "D" and _s(y["power_down_function"]) == "(!VHI + !VLO + GND)"
    assert {_s(x["when"]) for x in g.get_groups("leakage_power")} == {"D", "!D"}
    results = check.resim_cell(lib_path, RENAMED, tmp_path / "w", cell=RENAMED_CELL)
    assert len(results) == 2 and all(r.ok for r in results), "\n".join(map(str, results))


def test_inverting_cell_through_writer_and_resim(tmp_path):
    """An inverting shifter (XN = !A): negative_unate in the Liberty, and the
    re-simulation pairs an A fall with the XN rise; the same library claiming
    positive_unate fails it.  Small loads: XN is the shifter's inner node."""
    from axle.char import lsup
    from axle.char import ngspice as ng
    rec = lsup.characterise(INVERTING_CELL, INVERTING, lsup.Conditions(ng.CORNERS["tt"], 0.6),
                            tmp_path / "c", slews_ns=SMALL_SLEWS, loads_pf=(0.001, 0.003, 0.006))
    lib_path = tmp_path / "inverting.lib"
    text = liberty.write_library([rec], "inverting", {rec.cell: INVERTING_CELL})
    lib_path.write_text(text)
    t = _cell(_lib(lib_path), rec.cell).get_group("pin", "XN").get_groups("timing")[0]
    assert t["timing_sense"] == "negative_unate"
    results = check.resim_cell(lib_path, INVERTING, tmp_path / "w", cell=INVERTING_CELL)
    assert len(results) == 2 and all(r.ok for r in results), "\n".join(map(str, results))
    wrong = tmp_path / "wrong.lib"
    wrong.write_text(text.replace("negative_unate", "positive_unate"))
    for arc in ("cell_rise", "cell_fall"):
        assert not check.resim_check(wrong, INVERTING, tmp_path / f"x_{arc}", cell=INVERTING_CELL,
                                     arc=arc).ok


def test_resim_needs_an_interior_point():
    with pytest.raises(check.CheckError):
        check.interior_point(2, 7)
    assert check.interior_point(7, 7) == (3, 3) and check.interior_point(3, 3) == (1, 1)


def test_resim_refuses_a_corner_the_library_is_not(in_case, tmp_path):
    res = check.resim_check(TWO, in_case.cdl, tmp_path, corner="sf", cell=in_case)
    assert not res.ok


def test_default_load_index_scales_with_the_drive():
    """The kit's cells of drive N take N times the drive-1 load index
    (sg13g2_buf_4's 0.0936 pF is four times sg13g2_buf_1's 0.0234 pF)."""
    for name in TWO_CELLS:
        cell = cells.load(name)
        assert char_main.drive_loads(cell) == pytest.approx(
            [c * cell.drive for c in liberty.KIT_LOADS_PF])
    assert cells.load("axle_lsup_4").drive == 4
