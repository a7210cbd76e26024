"""Verilog model: specify delays equal the Liberty values; the model simulates."""

import common
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from axle.views import verilog

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "liberty_lsup_1_3x3_typ.lib"

damage = common.load(ROOT / "tests" / "faults" / "liberty_damage.py")

SPECIFY = re.compile(r"\(A => X\) = \(([^,]+), ([^)]+)\);")


def specify_delays(v_text):
    found = SPECIFY.findall(v_text)
    assert len(found) == 1, "one (A => X) path expected"
    return float(found[0][0]), float(found[0][1])


def liberty_point(lib_path, point):
    """cell_rise and cell_fall at the point, read here with liberty-parser."""
    lib = parse_liberty(Path(lib_path).read_text())
    t = lib.get_group("cell", "axle_lsup_1").get_group("pin", "X").get_groups("timing")[0]
    return tuple(float(t.get_group(n).get_array("values")[point]) for n in ("cell_rise", "cell_fall"))


def delays_match(v_path, lib_path, point=verilog.DEFAULT_POINT):
    return specify_delays(Path(v_path).read_text()) == liberty_point(lib_path, point)


def test_specify_delays_equal_liberty(tmp_path):
    out = tmp_path / "m.v"
    verilog.write(CASE, out)
    rise, fall = specify_delays(out.read_text())
    assert (rise, fall) == liberty_point(CASE, (1, 1))
    assert rise != fall                     # distinct edges, so a swap would show


@pytest.mark.parametrize("point", [(0, 2), (2, 0)])
def test_stated_point_is_used(tmp_path, point):
    out = tmp_path / "m.v"
    verilog.main(["--lib", str(CASE), "--out", str(out), "--point", f"{point[0]},{point[1]}"])
    assert delays_match(out, CASE, point)
    assert not delays_match(out, CASE, (1, 1))


def test_changed_liberty_no_longer_matches(tmp_path):
    out = tmp_path / "m.v"
    verilog.write(CASE, out)
    halved = damage.scale_table_value(CASE, tmp_path / "h.lib", "cell_fall", 1, 1, 0.5)
    assert not delays_match(out, halved)


def test_missing_or_garbled_liberty_fails(tmp_path):
    assert verilog.main(["--lib", str(tmp_path / "none.lib"), "--out", str(tmp_path / "a.v")]) == 1
    bad = damage.truncate(CASE, tmp_path / "t.lib")
    assert verilog.main(["--lib", str(bad), "--out", str(tmp_path / "b.v")]) == 1
    assert verilog.main(["--lib", str(CASE), "--out", str(tmp_path / "c.v"), "--point", "3,0"]) == 1
    assert not (tmp_path / "a.v").exists() and not (tmp_path / "c.v").exists()


TB = """`timescale 1ns/1ps
module tb;
  reg A = 0;
  wire X;
`ifdef USE_POWER_PINS
  reg VDD = 1, VDDL = 1, VSS = 0;
  axle_lsup_1 dut (.VDD(VDD), .VDDL(VDDL), .VSS(VSS), .X(X), .A(A));
  initial #40 VDDL = 0;
`else
  axle_lsup_1 dut (.X(X), .A(A));
`endif
  initial begin
    #10 A = 1;
    #20 A = 0;
    #20 $finish;
  end
  always @(X) $display("T %0.0f X %b", $realtime * 1000, X);
endmodule
"""


@pytest.mark.parametrize("power_pins", [False, True])
def test_model_simulates_with_liberty_delays(tmp_path, power_pins):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog not found"
    model = tmp_path / "m.v"
    verilog.write(CASE, model)
    (tmp_path / "tb.v").write_text(TB)
    defs = ["-DUSE_POWER_PINS"] if power_pins else []
    subprocess.run([iverilog, "-gspecify", *defs, "-o", str(tmp_path / "a.out"),
                    str(tmp_path / "tb.v"), str(model)], check=True, timeout=60)
    out = subprocess.run([vvp, "-n", str(tmp_path / "a.out")], capture_output=True, text=True,
                         check=True, timeout=60).stdout
    events = [(int(t), x) for t, x in re.findall(r"T (\d+) X (\S)", out)]
    rise, fall = liberty_point(CASE, (1, 1))
    # event times printed in ps; the model's delays round to its 1 ps precision
    assert (10000 + round(rise * 1000), "1") in events
    assert (30000 + round(fall * 1000), "0") in events
    if power_pins:
        assert events[-1][1] == "x" and events[-1][0] >= 40000
