"""ngspice plumbing, shifter characterisation and the minimum-VDDL search."""

from pathlib import Path

import pytest

from axle.char import lsup
from axle.char import ngspice as ng

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "cells" / "axle_lsup_1" / "axle_lsup_1.cdl"
REORDERED = CASES / "char_lsup_1_ports_reordered.sp"
NO_OUTPUT = CASES / "char_lsup_1_no_output_stage.sp"
TT = lsup.Conditions(ng.CORNERS["tt"], 0.6)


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


def test_reordered_case_differs_only_in_port_order():
    """The case must follow the hand schematic, or the port-order test below
    compares two different circuits."""
    a = ng.subckt_ports(SCHEMATIC.read_text(), "axle_lsup_1")
    b = ng.subckt_ports(REORDERED.read_text(), "axle_lsup_1")
    assert a != b and sorted(a) == sorted(b)

    def devices(path):
        return sorted(l.split("*")[0].strip() for l in path.read_text().splitlines()
                      if l[:1] in "MX")
    assert devices(REORDERED) == devices(SCHEMATIC)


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
    assert lsup.worst_state_leakage(states) == 228.0


@pytest.mark.parametrize("values", [[1.0e-9, 2.0e-9], [2.0e-9, 1.0e-9]])
def test_worst_is_greatest(values):
    assert lsup.worst(values) == 2.0e-9


def test_reductions_of_nothing_are_errors():
    for fn in (lsup.worst, lsup.mean):
        with pytest.raises(ValueError):
            fn([])
    with pytest.raises(ValueError):
        lsup.worst_state_leakage({})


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


# --- simulations ---------------------------------------------------------------

def test_one_point_characterised_same_by_either_port_order(tmp_path):
    kw = dict(slews_ns=(0.3294,), loads_pf=(0.0648,))
    a = lsup.characterise(SCHEMATIC, TT, tmp_path / "a", **kw)
    b = lsup.characterise(REORDERED, TT, tmp_path / "b", **kw)
    assert a.tables == b.tables and a.leakage_pw == b.leakage_pw
    assert a.runs == 4
    # rise and fall are distinct runs and come out distinct (no swapped edge)
    assert a.tables["cell_rise"][0][0] != a.tables["cell_fall"][0][0]
    assert 0.1 < a.tables["cell_rise"][0][0] < 10      # ns
    assert a.leakage_pw["A"] != a.leakage_pw["!A"]


def test_missing_output_measurement_is_an_error(tmp_path):
    with pytest.raises(ng.NgspiceError):
        lsup.characterise(NO_OUTPUT, TT, tmp_path, slews_ns=(0.3294,), loads_pf=(0.0648,))


def test_missing_netlist_is_an_error(tmp_path):
    with pytest.raises(ng.NgspiceError):
        lsup.characterise(tmp_path / "none.sp", TT, tmp_path, slews_ns=(0.3,), loads_pf=(0.06,))


def test_run_limit_stops_characterisation(tmp_path):
    with pytest.raises(ng.NgspiceError):
        lsup.characterise(SCHEMATIC, TT, tmp_path, slews_ns=(0.3294,), loads_pf=(0.0648,),
                          max_runs=3)
