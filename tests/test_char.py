"""ngspice plumbing, the characteriser (python -m axle.char, family lsup) and its
record, and the minimum-VDDL search.

Per cell (the `cell` fixture): one table point of the cell's hand schematic
through `python -m axle.char`, pin names and leakage states from its
description.  Cases: axle_lsup_1's schematic with its ports reordered, with
every port renamed (tests/cases/char_lsup_renamed_pins.sp), with its output
taken before the output inverter (an inverting shifter,
tests/cases/char_lsup_inverting.sp) and without its output stage.
"""

import dataclasses
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from axle import cells
from axle.char import __main__ as char_main
from axle.char import lsup
from axle.char import ngspice as ng
from axle.views import liberty
from common import CASES, INVERTING, INVERTING_CELL, RENAMED, RENAMED_CELL, ROOT, has_view

# characterisation into Liberty arcs: the cells with the liberty view
# (tests/test_cells.py checks that no such cell is left out)
FOR_CELLS = has_view("liberty")

LSUP_1 = cells.load("axle_lsup_1")
SCHEMATIC = LSUP_1.cdl
REORDERED = CASES / "char_lsup_1_ports_reordered.sp"
NO_OUTPUT = CASES / "char_lsup_1_no_output_stage.sp"
TT = lsup.Conditions(ng.CORNERS["tt"], 0.6)
POINT = dict(slews_ns=(0.3294,), loads_pf=(0.0648,))


# --- netlists ------------------------------------------------------------------

def test_ports_read_from_subckt_line_with_continuation():
    text = ".SUBCKT axle_lsup_1 VSS A\n+ X VDDL\n+ VDD\nM1 X A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n"
    assert ng.subckt_ports(text, "axle_lsup_1") == ["VSS", "A", "X", "VDDL", "VDD"]


def test_ports_of_missing_subckt_is_an_error():
    with pytest.raises(ng.NgspiceError):
        ng.subckt_ports(".subckt other A X\n.ends\n", "axle_lsup_1")


def test_instance_connects_by_name_in_any_order():
    nets = {"X": "x", "A": "a", "VDD": "vdd", "VDDL": "vddl", "VSS": "vss"}
    assert ng.instance("XD", "c", ["VSS", "A", "X", "VDDL", "VDD"], nets) == "XD vss a x vddl vdd c"
    assert ng.instance("XD", "c", ["X", "A", "VDD", "VDDL", "VSS"], nets) == "XD x a vdd vddl vss c"


@pytest.mark.parametrize("ports", [["X", "A", "VDD", "VDDL"], ["X", "A", "VDD", "VDDL", "VSS", "VNW"]])
def test_instance_with_unmatched_ports_is_an_error(ports):
    nets = {"X": "x", "A": "a", "VDD": "vdd", "VDDL": "vddl", "VSS": "vss"}
    with pytest.raises(ng.NgspiceError):
        ng.instance("XD", "c", ports, nets)


def test_cdl_mos_become_subcircuit_instances():
    out = ng.for_ngspice("* c\nMN1 a b c c sg13_lv_nmos w=1u\nXM2 a b c c sg13_lv_pmos\nC1 a 0 1f\n")
    assert "XMN1 a b c c sg13_lv_nmos" in out
    assert "XXM2" not in out and "XM2 a b" in out and "C1 a 0 1f" in out


def _devices(path, rename=None):
    rename = rename or {}
    out = []
    for line in Path(path).read_text().splitlines():
        if line[:1] in "MX":
            w = line.split("*")[0].split()
            out.append(" ".join([w[0]] + [rename.get(x, x) for x in w[1:5]] + w[5:]))
    return sorted(out)


def test_reordered_case_differs_only_in_port_order():
    """The case must follow the hand schematic, or the port-order test below
    compares two different circuits."""
    a = ng.subckt_ports(SCHEMATIC.read_text(), "axle_lsup_1")
    b = ng.subckt_ports(REORDERED.read_text(), "axle_lsup_1")
    assert a != b and sorted(a) == sorted(b)
    assert _devices(REORDERED) == _devices(SCHEMATIC)


def test_renamed_and_inverting_cases_follow_the_hand_schematic():
    names = {"X": "Y", "A": "D", "VDD": "VHI", "VDDL": "VLO", "VSS": "GND"}
    assert _devices(RENAMED) == _devices(SCHEMATIC, names)
    assert ng.subckt_ports(RENAMED.read_text(), "lsup_renamed") == RENAMED_CELL.ports
    assert _devices(INVERTING) == _devices(SCHEMATIC, {"OUT": "XN"})
    assert ng.subckt_ports(INVERTING.read_text(), "lsup_inverting") == INVERTING_CELL.ports


# --- measurement parsing ---------------------------------------------------------

LOG = """
  Measurements for Transient Analysis
delay               =  8.965575e-10 targ=  1.946558e-09 trig=  1.050000e-09
q_vdd               =   -1.38532e-14 from=  9.00000e-10 to=  5.90000e-09
"""


def test_measurements_parsed():
    m = ng.parse_measurements(LOG, ["delay", "q_vdd"])
    assert m == {"delay": 8.965575e-10, "q_vdd": -1.38532e-14}


def test_missing_measurement_is_an_error_not_zero():
    log = LOG + " .meas tran transition trig v(x) val=0.24 rise=1 targ v(x) val=0.96 rise=1 failed!\n"
    with pytest.raises(ng.NgspiceError):
        ng.parse_measurements(log, ["delay", "transition"])


def test_optional_measurement_absent_is_none():
    assert ng.parse_measurements(LOG, ["delay"], ["transition"])["transition"] is None


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                                  "tran simulation(s) aborted"])
def test_non_convergence_is_an_error(line):
    with pytest.raises(ng.NgspiceError):
        ng.parse_measurements(LOG + line + "\n", ["delay"])


def test_run_budget_is_a_count():
    b = ng.RunBudget(2)
    b.take()
    b.take()
    with pytest.raises(ng.NgspiceError):
        b.take()


# --- reductions: unequal inputs, both orders --------------------------------------

@pytest.mark.parametrize("states", [{"!A": 188.0, "A": 228.0}, {"!A": 228.0, "A": 188.0}])
def test_cell_leakage_is_the_worst_state(states):
    assert liberty.worst_state_leakage(states) == 228.0


@pytest.mark.parametrize("values", [[1.0e-9, 2.0e-9], [2.0e-9, 1.0e-9]])
def test_worst_is_greatest(values):
    assert lsup.worst(values) == 2.0e-9


def test_reductions_of_nothing_are_errors():
    for fn in (lsup.worst, lsup.mean):
        with pytest.raises(ValueError):
            fn([])
    with pytest.raises(ValueError):
        liberty.worst_state_leakage({})


@pytest.mark.parametrize("results", [
    {0.30: True, 0.25: False, 0.35: True},
    {0.35: True, 0.30: True, 0.25: False},
    {0.25: False, 0.30: True, 0.35: True},
])
def test_minimum_working_vddl_any_order(results):
    assert lsup.minimum_working_vddl(results) == 0.30


def test_minimum_working_vddl_stops_at_a_failure_above_a_lower_pass():
    # 0.20 works but 0.25 fails: the minimum is the lowest VDDL with all above working
    assert lsup.minimum_working_vddl({0.2: True, 0.25: False, 0.3: True, 0.4: True}) == 0.3
    assert lsup.minimum_working_vddl({0.4: True, 0.3: True, 0.25: False, 0.2: True}) == 0.3


def test_minimum_working_vddl_none_when_top_fails():
    assert lsup.minimum_working_vddl({0.6: False, 0.5: True}) is None
    with pytest.raises(ValueError):
        lsup.minimum_working_vddl({})


def test_grid_must_ascend():
    lsup.check_grid((0.1, 0.2), (0.001, 0.01))
    for slews, loads in [((0.2, 0.1), (0.001, 0.01)), ((0.1, 0.2), (0.01, 0.001)),
                         ((0.1, 0.1), (0.001,)), ((0.0, 0.1), (0.001,))]:
        with pytest.raises(ValueError):
            lsup.check_grid(slews, loads)


def test_ramp_matches_the_slew_definition():
    # 20-80% in 0.3 ns: the full linear ramp takes 0.5 ns
    assert lsup.ramp_ns(0.3) == pytest.approx(0.5)


# --- the description decides the bench ----------------------------------------

def test_bench_reads_pins_and_domains_from_the_description():
    b = lsup.bench_of(RENAMED_CELL, TT)
    assert (b.data_in, b.data_out, b.sense) == ("D", "Y", "positive_unate")
    assert dict(b.supplies) == {"VHI": 1.2, "VLO": 0.6, "GND": 0.0}
    assert (b.v_in, b.v_out) == (0.6, 1.2)
    deck, req, _ = lsup.timing_deck("dut.sp", RENAMED_CELL.ports, b, TT, 0.3, 0.06, "rise")
    assert "XDUT n_y n_d n_vhi n_vlo n_gnd lsup_renamed" in deck
    assert "trig v(n_d) val=0.3 rise=1 targ v(n_y) val=0.6 rise=1" in deck
    assert "v(n_a)" not in deck and "v(n_x)" not in deck
    inv = lsup.bench_of(INVERTING_CELL, TT)
    assert inv.sense == "negative_unate" and inv.input_edge("rise") == "fall"
    deck, _, _ = lsup.timing_deck("dut.sp", INVERTING_CELL.ports, inv, TT, 0.3, 0.06, "rise")
    assert "trig v(n_a) val=0.3 fall=1 targ v(n_xn) val=0.6 rise=1" in deck


@pytest.mark.parametrize("change", ["two_inputs", "no_output", "other_family", "stray_pin",
                                    "constant", "unknown_domain"])
def test_cells_not_of_the_family_shape_are_refused(change):
    pins = list(RENAMED_CELL.pins)
    function = dict(RENAMED_CELL.function)
    family = "lsup"
    if change == "two_inputs":
        pins.append(cells.Pin("E", "input", "VDDL", "data input"))
    elif change == "no_output":
        pins = [p for p in pins if p.name != "Y"]
        function = {}
    elif change == "other_family":
        family = "lsff"
    elif change == "stray_pin":
        pins.append(cells.Pin("CK", "input", "VDD", "clock"))
    elif change == "constant":
        function = {"Y": "1"}
    elif change == "unknown_domain":
        pins[1] = dataclasses.replace(pins[1], domain="VDDX")
    cell = dataclasses.replace(RENAMED_CELL, pins=tuple(pins), function=function, family=family)
    with pytest.raises(ValueError):
        lsup.bench_of(cell, TT)


def test_unknown_family_has_no_characteriser():
    cell = dataclasses.replace(LSUP_1, family="nosuch")
    with pytest.raises(cells.CellError):
        char_main.family_module(cell)
    assert char_main.family_module(LSUP_1) is lsup


# --- simulations ---------------------------------------------------------------

def _run_cli(args, timeout=600):
    env = dict(os.environ)
    return subprocess.run([sys.executable, "-m", "axle.char", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=timeout)


def test_cli_characterises_the_cell_from_its_description(cell, tmp_path):
    """python -m axle.char on one table point of the cell's hand schematic."""
    out = tmp_path / f"{cell.name}_tt.json"
    run = _run_cli(["--cell", cell.name, "--netlist", str(cell.cdl), "--corner", "tt",
                    "--vddl", "0.6", "--slews", "0.3294", "--loads", "0.0648", "--out", str(out),
                    "--workdir", str(tmp_path / "runs")])
    assert run.returncode == 0, run.stderr
    rec = liberty.read_record(out)
    raw = json.loads(out.read_text())
    assert raw["format"] == liberty.FORMAT and raw["runs"] == 4
    assert (rec.cell, rec.family) == (cell.name, cell.family)
    assert rec.cond.as_dict() == {"corner": "tt", "models": "mos_tt", "vdd": 1.2, "temp_c": 25.0,
                                  "vddl": 0.6}
    assert (rec.slews_ns, rec.loads_pf) == ((0.3294,), (0.0648,))
    (inp,), (outp,) = cell.inputs, cell.outputs
    (arc,) = rec.arcs
    assert (arc.pin, arc.related_pin) == (outp.name, inp.name)
    assert set(rec.capacitance_pf) == {inp.name}
    # leakage states named from the input, and unequal
    assert set(rec.leakage_pw) == {inp.name, f"!{inp.name}"}
    assert rec.leakage_pw[inp.name] != rec.leakage_pw[f"!{inp.name}"]
    # rise and fall are distinct runs and come out distinct (no swapped edge)
    assert arc.tables["cell_rise"][0][0] != arc.tables["cell_fall"][0][0]
    assert 0.1 < arc.tables["cell_rise"][0][0] < 10      # ns
    assert arc.timing_sense == liberty.timing_sense(cell.function[outp.name], inp.name)


def test_cli_failure_writes_no_record(tmp_path):
    out = tmp_path / "r.json"
    run = _run_cli(["--cell", "axle_lsup_1", "--netlist", str(tmp_path / "none.sp"), "--vddl",
                    "0.6", "--slews", "0.3", "--loads", "0.06", "--out", str(out)])
    assert run.returncode == 1 and not out.exists()
    run = _run_cli(["--cell", "axle_nosuch", "--netlist", str(SCHEMATIC), "--vddl", "0.6",
                    "--out", str(out)])
    assert run.returncode == 1 and not out.exists()


@pytest.fixture(scope="module")
def lsup_1_point(tmp_path_factory):
    """axle_lsup_1's hand schematic at the one table point POINT."""
    work = tmp_path_factory.mktemp("lsup_1_point")
    return lsup.characterise(LSUP_1, SCHEMATIC, TT, work, **POINT)


def test_one_point_characterised_same_by_either_port_order(lsup_1_point, tmp_path):
    a = lsup_1_point
    b = lsup.characterise(LSUP_1, REORDERED, TT, tmp_path / "b", **POINT)
    assert a.arcs == b.arcs and a.leakage_pw == b.leakage_pw
    assert a.runs == 4


@pytest.fixture(scope="module")
def renamed_point(tmp_path_factory):
    """The renamed case (other port names, same circuit) at POINT."""
    return lsup.characterise(RENAMED_CELL, RENAMED, TT, tmp_path_factory.mktemp("renamed"), **POINT)


def test_renamed_pins_give_the_same_figures(lsup_1_point, renamed_point):
    """No pin name is built in: the same circuit with other port names gives the
    figures of axle_lsup_1, under the names of its own description (delays,
    transitions and leakage; the internal power is the next test)."""
    a, b = lsup_1_point, renamed_point
    (arc_a,), (arc_b,) = a.arcs, b.arcs
    assert (arc_b.pin, arc_b.related_pin) == ("Y", "D")
    assert set(b.leakage_pw) == {"D", "!D"} and set(b.capacitance_pf) == {"D"}
    for name, rows in arc_a.tables.items():
        if not name.endswith("_power"):
            assert arc_b.tables[name][0][0] == pytest.approx(rows[0][0], rel=1e-6), name
    assert b.leakage_pw["D"] == pytest.approx(a.leakage_pw["A"], rel=1e-6)
    assert b.leakage_pw["!D"] == pytest.approx(a.leakage_pw["!A"], rel=1e-6)


@pytest.mark.xfail(strict=True, reason="listed miss `char-renamed-power`: the renamed case's fall_power "
                   "is 1.6e-6 of its value off axle_lsup_1's")
def test_renamed_pins_give_the_same_internal_power(lsup_1_point, renamed_point):
    (arc_a,), (arc_b,) = lsup_1_point.arcs, renamed_point.arcs
    for name in ("rise_power", "fall_power"):
        assert arc_b.tables[name][0][0] == pytest.approx(arc_a.tables[name][0][0], rel=1e-6), name


@pytest.mark.xfail(strict=True, reason="listed miss `char-inverting-case-load`: the case's output, the "
                   "core's node OUT, does not finish its rise into POINT's 65 fF within the window")
def test_inverting_function_pairs_opposite_edges(tmp_path):
    c = lsup.characterise(INVERTING_CELL, INVERTING, TT, tmp_path, **POINT)
    (arc,) = c.arcs
    assert arc.timing_sense == "negative_unate"
    assert all(arc.tables[n][0][0] > 0 for n in ("cell_rise", "cell_fall"))


def test_inverting_function_pairs_opposite_edges_at_least_load(tmp_path):
    """The same case at the grid's least load, which the node OUT drives."""
    c = lsup.characterise(INVERTING_CELL, INVERTING, TT, tmp_path, slews_ns=POINT["slews_ns"],
                          loads_pf=(0.001,))
    (arc,) = c.arcs
    assert arc.timing_sense == "negative_unate"
    assert all(arc.tables[n][0][0] > 0 for n in ("cell_rise", "cell_fall"))


def test_function_that_disagrees_with_the_netlist_fails(tmp_path):
    """axle_lsup_1's netlist under a description that says X = !A: no edge of X
    follows the edge the function asks for, and the static levels are wrong."""
    cell = dataclasses.replace(LSUP_1, function={"X": "!A"})
    with pytest.raises(ng.NgspiceError):
        lsup.characterise(cell, SCHEMATIC, TT, tmp_path, **POINT)


def test_missing_output_measurement_is_an_error(tmp_path):
    with pytest.raises(ng.NgspiceError):
        lsup.characterise(LSUP_1, NO_OUTPUT, TT, tmp_path, **POINT)


def test_missing_netlist_is_an_error(tmp_path):
    with pytest.raises(ng.NgspiceError):
        lsup.characterise(LSUP_1, tmp_path / "none.sp", TT, tmp_path, slews_ns=(0.3,),
                          loads_pf=(0.06,))


def test_run_limit_stops_characterisation(tmp_path):
    with pytest.raises(ng.NgspiceError):
        lsup.characterise(LSUP_1, SCHEMATIC, TT, tmp_path, max_runs=3, **POINT)


# --- the record -------------------------------------------------------------------

RECORD = CASES / "char_axle_lsup_1_3x3_tt.json"


def test_record_round_trips():
    rec = liberty.read_record(RECORD)
    assert liberty.from_dict(json.loads(rec.to_json())) == rec


def _broken(tmp_path, change):
    d = json.loads(RECORD.read_text())
    change(d)
    p = tmp_path / "r.json"
    p.write_text(json.dumps(d))
    return p


BREAKS = {
    "format": lambda d: d.update(format="axle-char 0"),
    "no_arcs": lambda d: d.update(arcs=[]),
    "table_short": lambda d: d["arcs"][0]["tables"]["cell_rise"].pop(),
    "table_word": lambda d: d["arcs"][0]["tables"]["cell_fall"][0].__setitem__(0, "oops"),
    "table_missing": lambda d: d["arcs"][0]["tables"].pop("rise_power"),
    "nan": lambda d: d["leakage_pw"].__setitem__("A", float("nan")),
    "no_leakage": lambda d: d.update(leakage_pw={}),
    "corner": lambda d: d["conditions"].update(corner="ff"),
    "corner_vdd": lambda d: d["conditions"].update(vdd=1.1),
    "supplies": lambda d: d["supplies"].update(VDDL=0.5),
    "grid_order": lambda d: d["grid"]["slews_ns"].reverse(),
    "cap_negative": lambda d: d["capacitance_pf"]["A"].update(rise=-1e-3),
    "sense": lambda d: d["arcs"][0].update(timing_sense="non_unate"),
    "runs": lambda d: d.pop("runs"),
    "no_netlist": lambda d: d.pop("netlist"),
    "netlist_not_text": lambda d: d.update(netlist=None),
}


@pytest.mark.parametrize("name", sorted(BREAKS))
def test_broken_record_is_refused(tmp_path, name):
    with pytest.raises(liberty.RecordError):
        liberty.read_record(_broken(tmp_path, BREAKS[name]))


def test_missing_or_garbled_record_is_refused(tmp_path):
    with pytest.raises(liberty.RecordError):
        liberty.read_record(tmp_path / "none.json")
    (tmp_path / "g.json").write_text(RECORD.read_text()[:200])
    with pytest.raises(liberty.RecordError):
        liberty.read_record(tmp_path / "g.json")
