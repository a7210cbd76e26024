"""Liberty writer and its checks (regenerate-and-compare, independent re-simulation).

The small case tests/cases/liberty_lsup_1_3x3_typ.lib was written by
`python -m axle.char.lsup` with the grid SMALL_SLEWS x SMALL_LOADS below; the
committed full 7x7 library is checked by the same functions from the command
line (python -m axle.char.check regen/resim).
"""

import common
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from axle.char import check, lsup
from axle.char import ngspice as ng
from axle.views import liberty

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "liberty_lsup_1_3x3_typ.lib"
SCHEMATIC = ROOT / "cells" / "axle_lsup_1" / "axle_lsup_1.cdl"
SMALL_SLEWS = (0.0186, 0.3294, 1.263)
SMALL_LOADS = (0.001, 0.0648, 0.18)
WIDTH = 9.6
INTERIOR = (1, 1)

damage = common.load(ROOT / "tests" / "faults" / "liberty_damage.py")


def _lib(path=CASE):
    return parse_liberty(Path(path).read_text())


def _cell(lib):
    return lib.get_group("cell", "axle_lsup_1")


def _s(v):
    return str(getattr(v, "value", v))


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


def test_level_shifter_attributes():
    cell = _cell(_lib())
    assert cell["is_level_shifter"] == "true" and cell["level_shifter_type"] == "LH"
    pg = {g.args[0]: (g["pg_type"], g["voltage_name"]) for g in cell.get_groups("pg_pin")}
    assert pg == {"VDD": ("primary_power", "VDD"), "VDDL": ("primary_power", "VDDL"),
                  "VSS": ("primary_ground", "VSS")}
    a, x = cell.get_group("pin", "A"), cell.get_group("pin", "X")
    assert a["direction"] == "input" and a["input_signal_level"] == "VDDL"
    assert a["related_power_pin"] == "VDDL" and a["related_ground_pin"] == "VSS"
    assert a["level_shifter_data_pin"] == "true"
    assert x["direction"] == "output" and _s(x["function"]) == "A"
    assert x["related_power_pin"] == "VDD" and x["related_ground_pin"] == "VSS"
    t = x.get_groups("timing")[0]
    assert _s(t["related_pin"]) == "A" and t["timing_sense"] == "positive_unate"
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        rows = t.get_group(name).get_array("values")
        assert rows.shape == (3, 3) and (rows > 0).all()
    p = x.get_groups("internal_power")[0]
    assert p.get_group("rise_power").get_array("values").shape == (3, 3)


def test_delays_grow_with_load_and_rise_differs_from_fall():
    t = _cell(_lib()).get_group("pin", "X").get_groups("timing")[0]
    rise, fall = t.get_group("cell_rise").get_array("values"), t.get_group("cell_fall").get_array("values")
    assert (rise[:, 1:] > rise[:, :-1]).all() and (fall[:, 1:] > fall[:, :-1]).all()
    assert (abs(rise - fall) > 0.01).any()


def test_cell_leakage_is_the_worst_written_state():
    cell = _cell(_lib())
    states = {_s(g["when"]): g["value"] for g in cell.get_groups("leakage_power")}
    assert set(states) == {"A", "!A"} and states["A"] != states["!A"]
    assert cell["cell_leakage_power"] == max(states.values())


def test_capacitance_limits_are_the_table_ends():
    x = _cell(_lib()).get_group("pin", "X")
    assert x["min_capacitance"] == min(SMALL_LOADS) and x["max_capacitance"] == max(SMALL_LOADS)
    a = _cell(_lib()).get_group("pin", "A")
    assert a["max_transition"] == max(SMALL_SLEWS)
    assert 0.0005 < a["capacitance"] < 0.01    # pF: a few minimum gates
    assert a["capacitance"] == pytest.approx((a["rise_capacitance"] + a["fall_capacitance"]) / 2, rel=1e-5)


def test_area_is_width_times_template_height():
    from axle import template
    assert _cell(_lib())["area"] == pytest.approx(WIDTH * template.CELL_HEIGHT)


def test_opensta_reads_the_library(tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) not found"
    script = tmp_path / "r.tcl"
    script.write_text(f"read_liberty {CASE}\nreport_lib_cell liberty_lsup_1_3x3_typ/axle_lsup_1\nexit\n")
    out = subprocess.run([sta, "-no_init", "-no_splash", str(script)], capture_output=True,
                         text=True, timeout=120)
    log = out.stdout + out.stderr
    assert out.returncode == 0 and "Error" not in log and "Warning" not in log, log
    assert "VDDL power" in log and "A -> X" in log


# --- regenerate and compare ----------------------------------------------------

@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    work = tmp_path_factory.mktemp("regen")
    return check.regenerate(CASE, SCHEMATIC, 0.6, WIDTH, "tt", work, "axle_lsup_1",
                            SMALL_SLEWS, SMALL_LOADS)


def test_regenerated_case_matches(regenerated):
    res = check.regen_check(CASE, regenerated)
    assert res.ok, res


def test_roundtrip_copy_passes(regenerated, tmp_path):
    copy = damage.roundtrip(CASE, tmp_path / "copy.lib")
    assert check.regen_check(copy, regenerated).ok


PLANTS = [
    ("table", ("cell_rise", 2, 2)),
    ("table", ("fall_power", 0, 1)),
    ("pin", ("A", "capacitance")),
    ("leakage", ("A",)),
    ("cell", ("cell_leakage_power",)),
]


def _plant(kind, where, factor, dst):
    if kind == "table":
        return damage.scale_table_value(CASE, dst, *where, factor)
    if kind == "pin":
        return damage.scale_pin_attribute(CASE, dst, *where, factor)
    if kind == "leakage":
        return damage.scale_leakage(CASE, dst, *where, factor)
    return damage.scale_cell_attribute(CASE, dst, *where, factor)


@pytest.mark.parametrize("kind, where", PLANTS)
@pytest.mark.parametrize("factor, passes", [(1.011, False), (0.989, False), (1.009, True), (0.991, True)])
def test_one_figure_off_by_just_over_or_under_one_percent(regenerated, tmp_path, kind, where,
                                                           factor, passes):
    dst = _plant(kind, where, factor, tmp_path / "d.lib")
    res = check.regen_check(dst, regenerated)
    assert res.ok is passes, res


def test_half_picosecond_floor_for_small_times(regenerated, tmp_path):
    # the smallest input transition (18.6 ps) is a time under 50 ps, where 1% < 0.5 ps
    assert SMALL_SLEWS[0] < 0.05
    for delta, passes in [(0.0006, False), (-0.0006, False), (0.0004, True), (-0.0004, True)]:
        dst = damage.shift_index(CASE, tmp_path / "d.lib", "cell_rise", "index_1", 0, delta)
        assert check.regen_check(dst, regenerated).ok is passes, delta
    # a table value is a time too: 0.6 ps off a 61 ps transition is within 1%, 0.7 ps is not
    dst = damage.shift_table_value(CASE, tmp_path / "e.lib", "rise_transition", 0, 0, 0.0007)
    assert not check.regen_check(dst, regenerated).ok


def test_half_picosecond_floor_is_for_times_only():
    assert check.regen_within(0.0104, 0.01, True, 0.0005)          # 4%, but 0.4 ps
    assert not check.regen_within(0.0104, 0.01, False, 0.0005)     # 4% on a non-time
    assert not check.regen_within(0.0106, 0.01, True, 0.0005)      # 0.6 ps


def test_missing_or_garbled_committed_file_fails(regenerated, tmp_path):
    assert not check.regen_check(tmp_path / "none.lib", regenerated).ok
    assert not check.regen_check(damage.truncate(CASE, tmp_path / "t.lib"), regenerated).ok
    assert not check.regen_check(damage.garble_number(CASE, tmp_path / "g.lib"), regenerated).ok
    (tmp_path / "empty.lib").write_text("")
    assert not check.regen_check(tmp_path / "empty.lib", regenerated).ok


def test_missing_regenerated_file_fails(tmp_path):
    assert not check.regen_check(CASE, tmp_path / "none.lib").ok


def test_structure_change_fails(regenerated, tmp_path):
    text = CASE.read_text().replace("      level_shifter_data_pin : true;\n", "")
    (tmp_path / "s.lib").write_text(text)
    assert not check.regen_check(tmp_path / "s.lib", regenerated).ok


# --- independent re-simulation of one arc ---------------------------------------

@pytest.fixture(scope="module")
def resim_value(tmp_path_factory):
    res = check.resim_check(CASE, SCHEMATIC, tmp_path_factory.mktemp("resim"))
    assert res.ok, res
    return res.measured_s


def test_resim_of_the_case_passes(resim_value):
    # the characteriser's own table value agrees closely with the hand-built bench
    table = damage.table_value(CASE, "cell_rise", *INTERIOR) * 1e-9
    assert abs(table - resim_value) < 0.01 * resim_value


def test_resim_cell_fall_passes(tmp_path):
    res = check.resim_check(CASE, SCHEMATIC, tmp_path, arc="cell_fall")
    assert res.ok, res


def test_resim_halved_delay_fails(tmp_path):
    dst = damage.scale_table_value(CASE, tmp_path / "h.lib", "cell_rise", *INTERIOR, 0.5)
    assert not check.resim_check(dst, SCHEMATIC, tmp_path / "w").ok


@pytest.mark.parametrize("factor, passes", [(1.051, False), (0.949, False), (1.049, True), (0.951, True)])
def test_resim_value_just_past_five_percent(resim_value, tmp_path, factor, passes):
    dst = damage.set_table_value(CASE, tmp_path / "d.lib", "cell_rise", *INTERIOR,
                                 resim_value * 1e9 * factor)
    res = check.resim_check(dst, SCHEMATIC, tmp_path / "w")
    assert res.ok is passes, res


def test_resim_two_picosecond_floor():
    assert check.resim_within(21.9e-12, 20e-12)[0]
    assert not check.resim_within(22.1e-12, 20e-12)[0]
    assert check.resim_within(18.1e-12, 20e-12)[0]
    assert not check.resim_within(17.9e-12, 20e-12)[0]


def test_resim_missing_garbled_or_tableless_fails(tmp_path):
    assert not check.resim_check(tmp_path / "none.lib", SCHEMATIC, tmp_path / "a").ok
    assert not check.resim_check(damage.truncate(CASE, tmp_path / "t.lib"), SCHEMATIC, tmp_path / "b").ok
    g = damage.garble_number(CASE, tmp_path / "g.lib", "cell_rise", *INTERIOR)
    assert not check.resim_check(g, SCHEMATIC, tmp_path / "c").ok
    assert not check.resim_check(CASE, tmp_path / "none.sp", tmp_path / "d").ok


def test_resim_needs_an_interior_point():
    with pytest.raises(check.CheckError):
        check.interior_point(2, 7)
    assert check.interior_point(7, 7) == (3, 3) and check.interior_point(3, 3) == (1, 1)


def test_resim_refuses_a_corner_the_library_is_not(tmp_path):
    res = check.resim_check(CASE, SCHEMATIC, tmp_path, corner="sf")
    assert not res.ok


# --- writer details ---------------------------------------------------------------

def test_writer_refuses_mixed_libraries():
    base = lsup.Characterisation("a", lsup.Conditions(ng.CORNERS["tt"], 0.6), (0.1,), (0.01,))
    other = lsup.Characterisation("b", lsup.Conditions(ng.CORNERS["tt"], 0.5), (0.1,), (0.01,))
    with pytest.raises(ValueError):
        liberty.write_library([base, other], "x", {"a": 1, "b": 1})
    with pytest.raises(ValueError):
        liberty.write_library([], "x", {})


def test_numbers_keep_six_digits():
    assert liberty.num(1.234567891) == "1.23457" and liberty.num(-0.0) == "0"
