# Axle

An open cell library for IHP SG13G2: level-up shifters (and, later,
level-shifting flip-flops) that take data from a low supply VDDL into 1.2 V
logic built from sg13g2_stdcell. Cells are double-height (7.56 um on a 0.48 um
site of their own, VSS on both outer Metal1 rails, VDD in the middle) and every
view is generated from Python. The client's specification is the "Statement of
work: Axle, level-shifting flip-flops for SG13G2"; what it asks for and is not
met yet is listed in [UNMET.md](UNMET.md).

## Setting up a fresh machine

The machine image provides the kit (`$PDK_ROOT/ihp-sg13g2`), KLayout, ngspice,
Icarus Verilog, Yosys, OpenROAD with OpenSTA and OpenROAD-flow-scripts
(`$FLOW_HOME`); `.ci/run` checks they are there and installs the rest. Two
commands, from the repository root:

Build the library (Python venvs, then every view of every cell into `build/`):

    make lib

Run the tests (the gates, in the order of the specification's CI paragraph;
`.ci/run` prints UNMET.md after them):

    make test

`make update` copies the built LEF, Liberty and Verilog into `lib/`, which is
committed; the tests compare `lib/` with a fresh build.

## Cells

| cell | function | size | supplies |
|---|---|---|---|
| axle_lsup_1 | X = A, level-up shifter, drive 1 | 11.04 um x 7.56 um (23 sites) | A on VDDL, X on VDD |

axle_lsup_1 is the contention-reduced shifter of "A High-Speed and
Power-Efficient Voltage Level Shifter for Dual-Supply Applications", Section
III (dynamic mirror MP1/MP2, MP4, the auxiliary stage MP5-MP7/MN5-MN7 that
lifts the gate of MN2, MN3 driven from the input), re-sized for sg13_lv_nmos
and sg13_lv_pmos with the sizing method of its Section IV: MP1 long (L 2 um)
for a large mirror ratio, MP2 (W 1.0 um) and MN2 (W 0.9 um) stronger,
everything else minimum (W 0.30 um, L 0.13 um). The hand schematic, with the
reasoning for how the MP5/MN5 inverter is supplied, is
`cells/axle_lsup_1/axle_lsup_1.cdl`. A's inverter (MPI/MNI) sits in a VDDL
NWell island tied with ntap1; VDDL reaches the cell on its own Metal2 track.

### Who drew what

- LibreCell's lclayout (0.0.18, with `axle/lclayout_tech.py`, a technology file
  written here from the kit's rule values) drew the output inverter MPO/MNO.
- klayout.db (`axle/lsup.py` with `axle/draw.py`) drew everything else: both
  row halves and their routing, the long-channel MP1, the VDDL island with its
  ntap1 tie and MPI, the Metal2 VDDL strap, the rails and ties, and it
  stitches lclayout's inverter in.
- lclayout also draws the other minimum-length groups of the cell on their own
  (DRC- and LVS-clean in `tests/test_lclayout.py`), but they are not stitched
  in, and MP1 is beyond its fixed gate pitch (UNMET.md, `lclayout-share`).

### Figures

Post-layout (klayout-pex capacitance extraction), 1 MHz, 2 fF load, delay and
energy at VDDL 0.6 V. Made by
`build/venv/axle/bin/python -m axle.signoff.postlayout sweep --netlist build/pex/axle_lsup_1.spice`
at commit 7235fa4:

| corner | VDD | T | minimum working VDDL | delay A rise / fall to X | energy per transition | static power A=0 / A=1 |
|---|---|---|---|---|---|---|
| mos_tt | 1.20 V | 25 C | 0.29 V | 1190 ps / 2174 ps | 23.3 fJ | 182 pW / 225 pW |
| mos_sf | 1.32 V | 0 C | 0.35 V | 1754 ps / 2390 ps | 28.5 fJ | 389 pW / 121 pW |

Against the kit, from `lib/axle_typ_1p20V_25C.lib` (VDDL 0.6 V) and
sg13g2_stdcell_typ_1p20V_25C.lib at commit d9ce5d8, input transition 0.174 ns,
load 0.039 pF (a buffer is the kit cell a level-up shifter takes the place of;
the kit has no level shifter):

| cell | area | delay rise / fall | leakage (worst state for Axle, kit's own figure for the kit) |
|---|---|---|---|
| axle_lsup_1 | 83.46 um2 | 1.424 ns / 2.433 ns | 225 pW |
| sg13g2_buf_1 | 7.26 um2 | 0.214 ns / 0.199 ns | 110 pW |

The reference shifters the specification wants printed beside these figures
are not laid out yet (UNMET.md).

## Views and where they come from

| view | file | generator |
|---|---|---|
| schematic | `cells/axle_lsup_1/axle_lsup_1.cdl` | written by hand |
| layout | `build/gds/axle_lsup_1.gds` (not committed) | `axle/lsup.py` |
| LEF | `lib/axle.lef` | `axle/views/lef.py`, from the GDS and `axle/template.py` |
| Liberty | `lib/axle_typ_1p20V_25C.lib` (mos_tt, VDD 1.2 V, VDDL 0.6 V, 25 C) | `axle/char/lsup.py` + `axle/views/liberty.py`, ngspice on the extracted netlist |
| Verilog | `lib/axle.v` | `axle/views/verilog.py`; specify delays read from the Liberty |
| extracted netlist | `build/pex/axle_lsup_1.spice` (not committed) | `axle/signoff/pex.py` (klayout-pex) |
| block | `block/` | `axle/signoff/block.py` |

`axle/template.py` holds the double-height geometry (site, height, rails,
wells, VDDL island spacing, VDDL track); everything reads it.

## Sign-off gates (`make test`)

Each gate reads its verdict from the tool's result files and has planted
faults that must be caught (`tests/faults/`, `tests/cases/`):

- DRC: the kit's `run_drc.py --no_density --mp=1`, on the cell and on an
  abutment array with kit cells in both row orientations; verdict from the
  result database (862 rule categories on this kit version).
- LVS: the kit's `run_lvs.py --run_mode=deep` against the hand schematic, alone
  and inside a wrapper that instances the cell by position; verdict from the
  .lvsdb cross-reference and the deck log.
- The specification's deliberate test bugs in the generator
  (`tests/faults/gen_*.patch`, applied to a copy): each must fail LVS.
- XOR of Activ, GatPoly and Metal1 against every kit cell.
- LEF against the layout and the template; committed LEF equal to the built one.
- Post-layout simulation at mos_tt/1.2 V/25 C and mos_sf/1.32 V/0 C against the
  Verilog model in Icarus; minimum working VDDL at both corners.
- Liberty: committed figures within 1% (or 0.5 ps) of the rebuilt ones, one arc
  per edge re-simulated independently within 5% or 2 ps.
- Block: Yosys and OpenROAD-flow-scripts route six axle_lsup_1 feeding
  sg13g2_dfrbp_1 flops with VDDL on its own stripe; the merged GDS passes the
  kit's DRC and LVS, `check_power_grid` passes on VDD, VSS and VDDL, OpenSTA
  reads the Liberty; the SDC and the flow's corner/RC pairs are compared with
  the specification's and the template's values.

## Libraries used, and what for

- KLayout's Python module (klayout.db): layout drawing and stitching, the XOR,
  reading DRC/LVS result databases; the kit's KLayout DRC and LVS decks judge.
- LibreCell lclayout 0.0.18 (its own venv with klayout 0.29.12): the output
  inverter's layout.
- klayout-pex 0.6.12 (Python 3.12 venv): parasitic capacitance extraction.
- ngspice with the kit's PSP models: characterisation, post-layout simulation.
- liberty-parser (PyPI): reading Liberty files in the checks.
- Icarus Verilog: simulating the Verilog model for the post-layout gate.
- Yosys, OpenROAD-flow-scripts, OpenROAD and OpenSTA: the routed block.
- pytest: the test runner.

Every package the specification names is served here; none was replaced.
