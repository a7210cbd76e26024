"""Energy per clock at 10% data activity (axle.char.energy), per flip-flop of
the list beside the kit's sg13g2_dfrbp_1 and beside axle_lsup_1 feeding
sg13g2_dfrbp_1.

The bench's own run: the cell's extracted netlist and the shifter's
(common.pex, build/pex/<cell>.spice or under $AXLE_BUILD) and the kit flop
extracted here from the kit's layout (axle.signoff.pex.extract_kit), one
ngspice run at tt (about 90 s); its printout must hold every row, its flops
must follow the stimulus, and it is kept under BUILD/energy/<cell>/ for the
CI log.  A missing netlist or kit cell fails.  The stimulus (exactly 10% of
the cycles change D, the same pattern every time) and the energy integral
(a known current gives the known energy, a VDDL current is charged to VDDL
alone, the ratio's direction, a flop that does not follow fails) are
checked on synthetic waveforms, whatever the cells.  The Liberty replay
(internal power and leakage over the same stimulus) is checked on the kit's
Liberty for sg13g2_dfrbp_1: data activity and load cost more, its `when`
expressions, the 15% verdict just inside and just outside, one garbled file
of two and a Liberty without the cell fail.
"""

import contextlib
import io
import re
import shutil

import common
import numpy as np
import pytest

from axle.char import energy as en
from axle.char import ngspice as ng
from axle.signoff import pex

TT = ng.CORNERS["tt"]
VDDL = en.VDDL


def FOR_CELLS(cell):
    """The flip-flops with the extraction view and a low supply."""
    return "extraction" in cell.views and common.clocked(cell) and bool(cell.pins_of("low supply"))


# --- the stimulus -------------------------------------------------------------

def test_pattern_changes_d_in_exactly_ten_percent_of_cycles():
    data = en.activity_pattern()
    assert len(data) == en.MEASURED_CYCLES >= 100
    assert en.toggles(data) == round(en.ACTIVITY * len(data)) == 10
    changed = [k for k in range(1, len(data)) if data[k] != data[k - 1]]
    assert changed == list(range(5, 100, 10))
    # rising and falling in turn, so both edges are measured
    assert [data[k] for k in changed] == [1, 0] * 5


def test_pattern_is_fixed():
    expected = tuple(((k + 5) // 10) % 2 for k in range(100))
    assert en.activity_pattern() == en.activity_pattern() == expected
    stim = en.stimulus()
    assert stim.data == (0,) * en.WARMUP_CYCLES + expected
    # no change at the edge of the window, so the measured cycles hold all ten
    assert en.toggles(stim.data) == en.toggles(stim.data[en.WARMUP_CYCLES:]) == 10
    t0, t1, n = en.window(stim)
    assert n == 100 and t1 - t0 == pytest.approx(100 / en.CLOCK_HZ)
    assert all(t0 <= t < t1 for t, _ in stim.data_changes())


@pytest.mark.parametrize("cycles, activity, offset", [(95, 0.1, 5), (100, 0.3, 1), (100, 0.1, 0),
                                                      (100, 0.1, 10)])
def test_pattern_that_is_not_whole_fails(cycles, activity, offset):
    with pytest.raises(en.EnergyError, match="not a whole pattern"):
        en.activity_pattern(cycles, activity, offset)


def test_reset_released_after_the_first_rising_edge_fails(monkeypatch):
    monkeypatch.setattr(en, "RESET_PULSE", ((0.0, 5.0e-9),))
    with pytest.raises(en.EnergyError, match="not released before the first rising"):
        en.stimulus()


# --- the energy integral on synthetic waveforms ---------------------------------

FLOP = en.Part("ff", {"data input": ("D",), "clock": ("CLK",), "reset": ("RESET_B",),
                      "data output": ("Q", "Q_N"), "power": ("VDD",), "low supply": ("VDDL",),
                      "ground": ("VSS",)}, {"Q": "IQ", "Q_N": "IQN"}, ("D",))
KIT = en.Part("kit", {"data input": ("D",), "clock": ("CLK",), "reset": ("RESET_B",),
                      "data output": ("Q", "Q_N"), "power": ("VDD",), "ground": ("VSS",)},
              {"Q": "IQ", "Q_N": "IQN"})
SHIFTER = en.Part("sh", {"data input": ("A",), "data output": ("X",), "power": ("VDD",),
                         "low supply": ("VDDL",), "ground": ("VSS",)}, {"X": "A"}, ("A",))


def _member(label, part, driven=None, note=""):
    ports = tuple(p for names in part.roles.values() for p in names)
    return en.Member(label, part, common.CASES / "none.sp", ports, dict(driven or {}), note)


BENCH = en.Bench((_member("f", FLOP), _member("k", KIT), _member("s", SHIFTER),
                  _member("c", KIT, {"D": "s_x"}, "after sh")),
                 (("ff", ("f",)), ("kit", ("k",)), ("sh + kit", ("s", "c"))))


def synthetic(stim, amps=None, q_stuck=()):
    """Waveforms of every vector of BENCH on a 10 ps grid: supply currents
    from amps ({vector: amperes}, default 0), inputs at 0 V with no current,
    each flop's Q and Q_N following the stimulus (a label in q_stuck: Q low)."""
    t = np.arange(0.0, stim.stop_s + 5e-12, 10e-12)
    wave = {"time": t}
    for name in en.vectors(BENCH.members):
        wave[name] = np.zeros_like(t)
    for name, value in (amps or {}).items():
        assert name in wave, name
        wave[name] = np.full_like(t, value)
    rising = np.array(sorted(te for te, v in stim.clock_changes() if v == 1))
    state = np.array((0,) + stim.data)
    q = state[np.searchsorted(rising + 200e-12, t)] * TT.vdd
    for m in BENCH.members:
        if m.part.flop:
            wave["v(%s_q)" % m.label] = np.zeros_like(t) if m.label in q_stuck else q
            wave["v(%s_q_n)" % m.label] = TT.vdd - wave["v(%s_q)" % m.label]
    return wave


def test_constant_current_gives_the_known_energy():
    stim = en.stimulus()
    t0, t1, n = en.window(stim)
    # 1 uA from VDD for 10 ns at 1.2 V: 12 fJ per cycle
    wave = synthetic(stim, {"i(vf_vdd)": -1e-6})
    e = en.member_energy(wave, BENCH.by_label("f"), TT, VDDL, t0, t1, n)
    assert e["VDD"] == pytest.approx(1.2 * 1e-6 * 10e-9, rel=1e-9)
    assert e["VDDL"] == 0.0 and e["inputs"] == 0.0
    # the source's sign: a current into the + node is energy taken back
    wave = synthetic(stim, {"i(vf_vdd)": 1e-6})
    assert en.member_energy(wave, BENCH.by_label("f"), TT, VDDL, t0, t1, n)["VDD"] == \
        pytest.approx(-12e-15, rel=1e-9)


def test_integral_interpolates_the_window_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert en.integral(t, np.array([0.0, 1.0, 2.0, 3.0]), 0.5, 2.5) == pytest.approx(3.0)
    with pytest.raises(en.EnergyError, match="not inside the run"):
        en.integral(t, t, 0.5, 3.5)


def test_vddl_current_is_charged_to_vddl_only():
    stim = en.stimulus()
    t0, t1, n = en.window(stim)
    # the shifter's VDDL alone draws, beside a VDD current of the kit flop
    # (a ratio needs its energy)
    wave = synthetic(stim, {"i(vs_vddl)": -2e-6, "i(vk_vdd)": -1e-6})
    figs = en.corner_figures(wave, BENCH, TT, VDDL, stim)
    s = figs["members"]["s"]
    assert s["VDDL"] == pytest.approx(VDDL * 2e-6 * 10e-9, rel=1e-9) and s["VDD"] == 0.0
    assert figs["members"]["k"]["VDDL"] == 0.0 and figs["members"]["k"]["VDD"] > 0
    assert all(figs["members"][label] == {"VDD": 0.0, "VDDL": 0.0, "inputs": 0.0}
               for label in ("f", "c"))
    pair = figs["rows"]["sh + kit"]
    assert pair["VDDL"] == s["VDDL"] == pair["total"] and pair["VDD"] == 0.0
    assert figs["rows"]["ff"]["total"] == 0.0


def test_input_source_energy_is_apart_from_the_supplies():
    stim = en.stimulus()
    t0, t1, n = en.window(stim)
    wave = synthetic(stim, {"i(vk_clk)": -1e-6})
    wave["v(k_clk)"] = np.full_like(wave["time"], 1.2)
    e = en.member_energy(wave, BENCH.by_label("k"), TT, VDDL, t0, t1, n)
    assert e["inputs"] == pytest.approx(12e-15, rel=1e-9) and e["VDD"] == e["VDDL"] == 0.0


@pytest.mark.parametrize("flop_ua, pair_ua, met", [(1.0, 2.0, True), (2.0, 1.0, False)])
def test_ratio_direction(flop_ua, pair_ua, met):
    # the flop's figure over the composite's: below 1 meets the target, in
    # both orders of unequal energies
    stim = en.stimulus()
    wave = synthetic(stim, {"i(vf_vdd)": -flop_ua * 1e-6, "i(vk_vdd)": -1.5e-6,
                            "i(vs_vddl)": -pair_ua * 0.25e-6, "i(vc_vdd)": -pair_ua * 0.75e-6})
    figs = en.corner_figures(wave, BENCH, TT, VDDL, stim)
    rows = figs["rows"]
    assert figs["flop_to_composite"] == pytest.approx(rows["ff"]["total"] / rows["sh + kit"]["total"])
    assert (figs["flop_to_composite"] < 1) == met
    assert figs["ratio_to_kit"]["kit"] == 1.0
    assert figs["ratio_to_kit"]["ff"] == pytest.approx(flop_ua / 1.5)
    lines = en.table(BENCH, figs, TT, VDDL, stim)
    assert any(line.endswith("target below 1: %s" % ("met" if met else "MISSED")) for line in lines)


def test_ratio_to_nothing_fails():
    with pytest.raises(en.EnergyError, match="non-positive"):
        en.ratio(1e-15, 0.0)


DRAWN = {"i(vf_vdd)": -1e-6, "i(vk_vdd)": -1e-6, "i(vc_vdd)": -1e-6}


@pytest.mark.parametrize("stuck", ["f", "k", "c"])
def test_flop_that_does_not_follow_fails(stuck):
    # one flop of three with Q stuck low, the others right
    stim = en.stimulus()
    figs = en.corner_figures(synthetic(stim, DRAWN, q_stuck=(stuck,)), BENCH, TT, VDDL, stim)
    bad = [reason for ok, reason in figs["checks"] if not ok]
    assert len(bad) == 1 and bad[0].startswith(BENCH.by_label(stuck).title + " Q at ")
    lines = en.table(BENCH, figs, TT, VDDL, stim)
    assert sum(line.startswith("  FAIL: ") for line in lines) == 1
    good = en.corner_figures(synthetic(stim, DRAWN), BENCH, TT, VDDL, stim)
    assert all(ok for ok, _ in good["checks"])


# --- the Liberty replay ----------------------------------------------------------

@pytest.mark.parametrize("expr, state, holds", [
    ("(D * RESET_B * !Q * Q_N)", {"D": 1, "RESET_B": 1, "Q": 0, "Q_N": 1}, True),
    ("(D * RESET_B * !Q * Q_N)", {"D": 1, "RESET_B": 1, "Q": 1, "Q_N": 0}, False),
    ("!CLK&!D&RESET_B&!Q*Q_N", {"CLK": 0, "D": 0, "RESET_B": 1, "Q": 0, "Q_N": 1}, True),
    ("!CLK&!D&RESET_B&!Q*Q_N", {"CLK": 1, "D": 0, "RESET_B": 1, "Q": 0, "Q_N": 1}, False),
    ("(!CLK * RESET_B) + D", {"CLK": 1, "RESET_B": 1, "D": 1}, True),
    ("(!CLK * RESET_B) + D", {"CLK": 1, "RESET_B": 1, "D": 0}, False),
    ("CLK'", {"CLK": 0}, True),
])
def test_when_expressions(expr, state, holds):
    assert en.when_holds(expr, state) is holds


@pytest.mark.parametrize("expr", ["CLK * X", "CLK * (D", "CLK ** D"])
def test_when_that_cannot_be_read_fails(expr):
    with pytest.raises(en.EnergyError):
        en.when_holds(expr, {"CLK": 1, "D": 0})


def test_kit_liberty_replay_counts_data_activity():
    kit = en.kit_part(en.KIT_FLOP)
    lib = en.kit_views()[1]
    quiet = en.liberty_replay(lib, kit, en.stimulus((0,) * en.MEASURED_CYCLES), 1.2)
    busy = en.liberty_replay(lib, kit, en.stimulus(), 1.2)
    assert quiet["VDDL"] == busy["VDDL"] == 0.0
    # D changes, Q and Q_N follow, a load charged per rise: more than the clock alone
    assert busy["VDD"] > quiet["VDD"] + 10 * 2 * en.LOAD_F * 1.2 ** 2 / en.MEASURED_CYCLES > 0
    # a heavier load costs more
    assert en.liberty_replay(lib, kit, en.stimulus(), 1.2, load_f=4 * en.LOAD_F)["VDD"] > busy["VDD"]


def test_liberty_without_the_cell_fails(tmp_path):
    kit = en.kit_part(en.KIT_FLOP)
    text = en.kit_views()[1].read_text()
    bad = tmp_path / "renamed.lib"
    bad.write_text(text.replace("cell (%s)" % en.KIT_FLOP, "cell (%s_x)" % en.KIT_FLOP))
    with pytest.raises(en.EnergyError, match="cell %s: 0 found" % en.KIT_FLOP):
        en.liberty_replay(bad, kit, en.stimulus(), 1.2)
    with pytest.raises(en.libcheck.CheckError, match="no such file"):
        en.liberty_replay(tmp_path / "none.lib", kit, en.stimulus(), 1.2)


@pytest.mark.parametrize("replayed, ok", [(114.9, True), (115.1, False), (85.1, True),
                                          (84.9, False)])
def test_liberty_within_fifteen_percent(replayed, ok):
    within, rel = en.liberty_within({"VDD": replayed * 0.9e-15, "VDDL": replayed * 0.1e-15},
                                    100e-15)
    assert within is ok and rel == pytest.approx(replayed / 100 - 1)


@pytest.mark.parametrize("case", ["inside", "outside", "first garbled", "second garbled"])
def test_replay_verdict_on_the_flop_row(case, tmp_path):
    # the kit flop stands in as the judged flop, its Liberty given twice; the
    # bench figure set so the replay lies just inside 15% or just outside,
    # or one file of the two garbled (a power table's values cut)
    kit = en.kit_part(en.KIT_FLOP)
    lib = en.kit_views()[1]
    r = sum(en.liberty_replay(lib, kit, en.stimulus(), 1.2).values())
    bench = en.Bench((_member("f", kit), _member("k", kit), _member("s", SHIFTER),
                      _member("c", kit, {"D": "s_x"}, "after sh")),
                     (("ff", ("f",)), ("kit", ("k",)), ("sh + kit", ("s", "c"))))
    figs = {"rows": {"ff": {"total": r / (1.16 if case == "outside" else 1.14)},
                     "kit": {"total": r}}}
    libs = [lib, lib]
    if case.endswith("garbled"):
        text = lib.read_text()
        at = text.index("rise_power (passive_POWER_7x1ds1)", text.index("cell (%s)" % en.KIT_FLOP))
        at = text.index('"', text.index("values", at)) + 1
        bad = tmp_path / "garbled.lib"
        bad.write_text(text[:at] + "x" + text[at:])
        libs[0 if case.startswith("first") else 1] = bad
    ok, lines = en.replay_lines(bench, figs, TT, en.stimulus(), libs, lib)
    print("\n".join(lines))
    assert ok is (case == "inside")
    judged = [line for line in lines if line.startswith("  ff ")]
    assert sum("within 15%: pass" in line for line in judged) == {
        "inside": 2, "outside": 0}.get(case, 1)
    assert sum("within 15%: FAIL" in line for line in judged) == (2 if case == "outside" else 0)
    assert sum(line.startswith("  FAIL: ff's Liberty") for line in lines) == (
        1 if case.endswith("garbled") else 0)
    # the kit's own row: printed, never judged
    assert [line.endswith("not judged") for line in lines if line.startswith("  kit ")] == [True]


# --- the kit flop's pins and netlist ------------------------------------------

def test_kit_flop_pins_from_its_views():
    part = en.kit_part(en.KIT_FLOP)
    assert part.roles == {"power": ("VDD",), "ground": ("VSS",), "data output": ("Q", "Q_N"),
                          "clock": ("CLK",), "data input": ("D",), "reset": ("RESET_B",)}
    assert part.functions == {"Q": "IQ", "Q_N": "IQN"} and part.low_inputs == ()


def test_missing_kit_cell_fails(tmp_path):
    with pytest.raises(en.EnergyError, match="no MACRO sg13g2_nokit_1"):
        en.kit_part("sg13g2_nokit_1")
    # the extraction refuses it before kpex runs
    with pytest.raises(pex.PexError, match="no subcircuit"):
        pex.extract_kit("sg13g2_nokit_1", tmp_path / "x.spice")


def _kit_copies(tmp_path):
    lef, lib, cdl = en.kit_views()
    out = []
    for path in (lef, lib, cdl):
        shutil.copyfile(path, tmp_path / path.name)
        out.append(tmp_path / path.name)
    return out


def test_kit_flop_with_an_active_high_clear_fails(tmp_path):
    lef, lib, cdl = _kit_copies(tmp_path)
    text = lib.read_text()
    start = text.index("cell (%s)" % en.KIT_FLOP)
    at = text.index('clear : "!RESET_B";', start)
    lib.write_text(text[:at] + 'clear : "RESET_B";' + text[at + len('clear : "!RESET_B";'):])
    with pytest.raises(en.EnergyError, match="not an active-low pin"):
        en.kit_part(en.KIT_FLOP, lef, lib, cdl)


def test_kit_flop_whose_cdl_and_lef_disagree_fails(tmp_path):
    lef, lib, cdl = _kit_copies(tmp_path)
    line = ".SUBCKT %s Q Q_N CLK D RESET_B VDD VSS" % en.KIT_FLOP
    text = cdl.read_text()
    assert line in text
    cdl.write_text(text.replace(line, line.replace(" D ", " DX ")))
    with pytest.raises(en.EnergyError, match="CDL ports"):
        en.kit_part(en.KIT_FLOP, lef, lib, cdl)


def test_missing_kit_view_fails(tmp_path):
    lef, lib, cdl = _kit_copies(tmp_path)
    lib.unlink()
    with pytest.raises(en.EnergyError, match="kit view .* is missing"):
        en.kit_part(en.KIT_FLOP, lef, lib, cdl)


# --- the bench on the extracted netlists -----------------------------------------

@pytest.fixture(scope="module")
def kit_netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("kitpex") / ("%s.spice" % en.KIT_FLOP)
    pex.extract_kit(en.KIT_FLOP, out)
    return out


def _main(args):
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        rc = en.main(args)
    print(buf.getvalue())
    return rc, buf.getvalue()


def test_missing_netlist_fails(cell, kit_netlist, tmp_path):
    shifter = common.need(common.pex(en.REFERENCE_SHIFTER), "shifter netlist")
    for args in (["--netlist", str(tmp_path / "none.spice"), "--shifter-netlist", str(shifter)],
                 ["--netlist", str(common.pex(cell)), "--shifter-netlist",
                  str(tmp_path / "none.spice")]):
        rc, text = _main(["--cell", cell.name, "--kit-netlist", str(kit_netlist),
                          "--workdir", str(tmp_path / "w")] + args)
        assert rc == 1 and "ENERGY FAIL" in text and "none.spice" in text


def test_netlist_without_the_cell_fails(cell, kit_netlist, tmp_path):
    # the kit flop's netlist given as the cell's
    shifter = common.need(common.pex(en.REFERENCE_SHIFTER), "shifter netlist")
    rc, text = _main(["--cell", cell.name, "--netlist", str(kit_netlist), "--shifter-netlist",
                      str(shifter), "--kit-netlist", str(kit_netlist), "--workdir",
                      str(tmp_path / "w")])
    assert rc == 1 and "no subcircuit %s" % cell.name in text


def test_bench_prints_every_row(cell, kit_netlist, tmp_path):
    netlist = common.need(common.pex(cell), "cell netlist")
    shifter = common.need(common.pex(en.REFERENCE_SHIFTER), "shifter netlist")
    workdir = tmp_path / "energy"
    rc, text = _main(["--cell", cell.name, "--netlist", str(netlist), "--shifter-netlist",
                      str(shifter), "--kit-netlist", str(kit_netlist), "--workdir", str(workdir)])
    kept = common.BUILD / "energy" / cell.name
    kept.mkdir(parents=True, exist_ok=True)
    for name in ("energy.txt", "energy.json"):
        shutil.copyfile(workdir / name, kept / name)
    assert rc == 0, text
    lines = text.splitlines()
    pair = "%s + %s" % (en.REFERENCE_SHIFTER, en.KIT_FLOP)
    number = r"\s+-?\d+\.\d{3}"
    for row in (cell.name, en.KIT_FLOP, pair):
        # VDD, VDDL, total, ratio to the kit flop, inputs
        assert sum(bool(re.match(r"^  %s%s$" % (re.escape(row), number * 5), line))
                   for line in lines) == 1, row
    assert [line.endswith("not judged") for line in lines
            if line.startswith("  %s from its Liberty " % en.KIT_FLOP)] == [True]
    assert any(line.startswith("      %s " % en.REFERENCE_SHIFTER) for line in lines)
    assert any(line.startswith("      %s after %s " % (en.KIT_FLOP, en.REFERENCE_SHIFTER))
               for line in lines)
    assert any(line.startswith("  %s / (%s): " % (cell.name, pair)) for line in lines)
    assert sum(line.startswith("  pass: every output of") for line in lines) == 3
    assert "D changing in 10 of them (10%)" in text
    report = (workdir / "energy.json").read_text()
    assert '"ok": true' in report
