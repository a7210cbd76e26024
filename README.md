# Axle

An open cell library for IHP SG13G2: level-up shifters of drive 1 and 4 (and,
later, level-shifting flip-flops) that take data from a low supply VDDL into 1.2 V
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

Build the library (Python venvs, then every view of every cell into `build/`;
independent cells build in parallel, `JOBS` at once, by default the core count):

    make lib

Run the tests (the gates, in the order of the specification's CI paragraph;
`.ci/run` prints UNMET.md after them):

    make test

`make update` copies the built LEF, Liberty and Verilog into `lib/`, which is
committed; the tests compare `lib/` with a fresh build.

## Cells

The library's cells are the folders under `cells/`; the Makefile, the tests
and the block take their list from there, and no script names a cell. A
folder holds what is particular to one cell:

- `<cell>.cdl`, the hand schematic, the only source of device sizes (the
  layout reads every W, L and ng from it);
- `cell.yaml`, its description: kind, family, drive, pins in the .SUBCKT order
  with direction, supply domain and role, the logic function, the views it
  gets, its layout recipe for the row builder (width in sites; per row half,
  the strips of devices left to right, the channel track of each net, the
  devices kept off a shared P/N gate column; where the pins are), its Liberty
  input voltage range, and the fixed list of the family's planted faults run
  on it;
- `faults/`, faults planted on this cell alone: deliberate test bugs as
  patches to a copy of its hand schematic, run by its post-layout gate
  (axle_lsdfrbp_1: Q stuck, reset ignored, the wrong clock edge).

Adding a cell of an existing family is a new folder; `axle/cells.py` reads it
and refuses a description that breaks its rules. A new family adds one layout
module (`axle/<family>.py`) and one characteriser (`axle/char/<family>.py`).

| cell | function | size | supplies |
|---|---|---|---|
| axle_lsup_1 | X = A, level-up shifter, drive 1 | 8.16 um x 7.56 um (17 sites, 61.69 um2) | A on VDDL, X on VDD |
| axle_lsup_4 | X = A, level-up shifter, drive 4 | 10.56 um x 7.56 um (22 sites, 79.83 um2) | A on VDDL, X on VDD |
| axle_lsdfrbp_1 | D flip-flop, rising edge, asynchronous active-low reset, Q and Q_N | 14.88 um x 7.56 um (31 sites, 112.49 um2) | D on VDDL; CLK, RESET_B, Q, Q_N on VDD |

axle_lsup_1 is the contention-reduced shifter of "A High-Speed and
Power-Efficient Voltage Level Shifter for Dual-Supply Applications", Section
III (dynamic mirror MP1/MP2, MP4, the auxiliary stage MP5-MP7/MN5-MN7 that
lifts the gate of MN2, MN3 driven from the input), re-sized for sg13_lv_nmos
and sg13_lv_pmos with the sizing method of its Section IV: MP1 long (0.3/1.0
um) for a large mirror ratio, MP2 (W 1.0 um) stronger, and the devices whose
gates swing only to VDDL wider (MPI 0.6 um, MN1 and MN5 0.6 um, the paper's own
reason for a strong MN2), MN2 0.35 um, MP7 0.4 um, everything else minimum (W
0.30 um, L 0.13 um). The hand schematic, with the reasoning and the
schematic-plus-estimate runs behind each size, is
`cells/axle_lsup_1/axle_lsup_1.cdl`. A's inverter (MPI/MNI) sits in a VDDL
NWell island tied with ntap1; VDDL reaches the cell on its own Metal2 track.

axle_lsup_4 keeps axle_lsup_1's core and output inverter device for device and
adds a drive-4 buffer after it (the sizes of the kit's sg13g2_buf_4: 1.68/0.74
um, then 4.48/2.96 um in four fingers), so the core's node OUT carries the same
load in both cells. A single 4x inverter on OUT was tried first and dropped:
OUT high is held weakly once the dynamic mirror has switched, the larger
inverter's gate leakage pulled it down, and the cell drew 47 nW static at
mos_sf (schematic runs; the numbers and the other variants tried are in the
CDL's comments).

axle_lsdfrbp_1 takes D through axle_lsup_1's shifter stage (its input
inverter in the VDDL island and its core, without the output inverter: the
master latch's clocked inverter takes the core's node OUT on its gates) into a
1.2 V master-slave core designed here: two clock inverters, a clocked-inverter
master with M2 = NAND(M1, RESET_B) and a clocked keeper, a transmission-gate
slave with a clocked keeper that RESET_B opens while MPR2 pulls S1 high, Q =
!S1 and Q_N = !Q. Pins and polarity are the kit's sg13g2_dfrbp_1's plus VDDL.
The reasoning and the schematic runs are in `cells/axle_lsdfrbp_1/axle_lsdfrbp_1.cdl`,
the Verilog model (a UDP with a notifier, `specify` paths and `$setuphold`,
`$recrem`, `$width`) in `cells/axle_lsdfrbp_1/axle_lsdfrbp_1.v`; its Liberty is
not made yet (UNMET.md), so `lib/axle.v` carries that hand model. Its area is
2.14 times sg13g2_dfrbp_1's 52.62 um2 (the aim was 1.6 times, UNMET.md) and
just under axle_lsup_1 and sg13g2_dfrbp_1 side by side (114.31 um2).

### Who drew what

- The row builder (`axle/rows.py`, klayout.db) drew every device and wire of
  the three cells from the recipe in `cell.yaml` and the sizes in the CDL: it turns
  each device so that a strip's neighbours share diffusion, pairs the P and N
  gates of one net on one GatPoly column (the longest common sequence of the
  two rows' gate nets, strips moved right where a pair needs it), leaves a
  two-device series node uncontacted, contacts each gate on its net's named
  Metal1 track of the template, joins each diffusion terminal to its track
  with a Metal1 stub or, where a stub would touch another net, a Via1 and a
  Metal2 jumper, and crosses between the halves on Metal2 where both tracks
  and the wire keep their spacing. It refuses a recipe it cannot draw (a
  device placed twice or not at all, two nets on one stretch of track, a
  spacing below the rule it draws to) before the kit's decks see the GDS.
  Where a recipe names the tracks of some nets only (axle_lsdfrbp_1), the
  builder's track search (`rows.track_candidates`) finds the others: the
  cheapest assignments that keep its rules as far as the placement shows them
  (the crossings between the halves, preferred near the middle rail, and few
  jumpers), each then routed and checked, the first clean one kept. A
  terminal of the top NMOS row, under the VDDL strap, reaches a jumper whose
  Via1 sits where its Metal2 clears the strap; jumpers meeting their net's
  Via1 on a track share it; the crossings are placed with a bounded return to
  earlier choices.
- The family module (`axle/lsup.py`, klayout.db) drew what is particular to
  the shifters: the VDDL island (MPI across it, its ntap1 tie, its NWell
  NW.b1 from every VDD NWell), the VDD NWell and pSD of the PMOS row, the
  rails with their ties, and the VDDL Metal2 track with its strap.
- LibreCell's lclayout drew nothing of these cells. Measured with lclayout
  0.0.18 on the shifters' device groups (UNMET.md, `lclayout-share`): at the
  technology file's 0.96 um gate pitch it draws them DRC- and LVS-clean but
  about twice as wide as the builder's rows (the auxiliary stage 3.84 um
  against about 2.0 um, axle_lsup_4's buffer 7.68 against 3.4 um); at finer
  pitches it leaves spacing errors or does not finish routing. Its driver and
  technology file stay, with their tests (`tests/test_lclayout.py`), for
  the row halves of later cells.

The floorplan (`axle/lsup.py`, which `axle/lsdff.py` uses for the flip-flops):
the bottom half is an ordinary row, every VDD-domain PMOS in its P row; the top half holds the VDDL island, whose NWell
sits NW.b1 above the bottom row's NWell (which therefore stops NW.c above the
PMOS, with no tie under the VDD rail near the island), and NMOS only, so up to
six channel tracks are free there; the flip-flop's slave latch and outputs
take the top half's P row right of the island (NW.b1 from it). Nets of both
halves cross on Metal2.

### Figures

Post-layout (klayout-pex capacitance extraction), 1 MHz, 2 fF load, delay and
energy at VDDL 0.6 V. Printed by the cell stage of `.ci/run` on a fresh clone
of commit 0df20ca (the sweep of `tests/test_postlayout.py`, the same as
`build/venv/axle/bin/python -m axle.signoff.postlayout sweep --cell C --netlist build/pex/C.spice`):

| cell | corner | VDD | T | minimum working VDDL | delay A rise / fall to X | energy per transition | static power A=0 / A=1 |
|---|---|---|---|---|---|---|---|
| axle_lsup_1 | mos_tt | 1.20 V | 25 C | 0.26 V | 1033 ps / 1266 ps | 21.6 fJ | 173 pW / 257 pW |
| axle_lsup_1 | mos_sf | 1.32 V | 0 C | 0.34 V | 1511 ps / 1327 ps | 26.1 fJ | 626 pW / 122 pW |
| axle_lsup_4 | mos_tt | 1.20 V | 25 C | 0.26 V | 1156 ps / 1391 ps | 45.7 fJ | 541 pW / 532 pW |
| axle_lsup_4 | mos_sf | 1.32 V | 0 C | 0.34 V | 1631 ps / 1456 ps | 55.5 fJ | 1060 pW / 463 pW |

axle_lsup_1's drawing aims at (its `cell.yaml`, judged and printed by the same
sweep): area at most 65 um2 (61.69, met), both delays at most 1.2 ns at mos_tt
(the fall, 1266 ps, is not met), energy per transition at most 20 fJ (21.6 fJ,
not met), minimum working VDDL no higher than the earlier drawing's 0.29 V tt
and 0.35 V sf (0.26 V and 0.34 V, met). The earlier drawing (23 sites, 83.46
um2, the sizes before this resizing) measured 1190 ps / 2174 ps and 23.3 fJ
at mos_tt. The two misses are rows of UNMET.md.

Against the kit, from `lib/axle_typ_1p20V_25C.lib` (VDDL 0.6 V) and
sg13g2_stdcell_typ_1p20V_25C.lib, input transition 0.174 ns, load 0.039 pF
per unit of drive (the kit's tables scale their load index with the drive,
and so do Axle's), made by
`build/venv/axle/bin/python -m axle.views.kit_compare --lib lib/axle_typ_1p20V_25C.lib`
at commit 0df20ca. A buffer is the kit cell a level-up shifter takes the
place of; the kit has no level shifter. Leakage is the worst input state for
Axle, the kit's own figure for the kit.

| cell | area um2 | load pF | delay rise / fall ns | leakage pW |
|---|---|---|---|---|
| axle_lsup_1 | 61.69 | 0.039 | 1.241 / 1.474 | 256.9 |
| sg13g2_buf_1 | 7.26 | 0.039 | 0.214 / 0.199 | 110.3 |
| axle_lsup_4 | 79.83 | 0.156 | 1.345 / 1.569 | 541.2 |
| sg13g2_buf_4 | 14.52 | 0.156 | 0.265 / 0.227 | 337.4 |

axle_lsdfrbp_1, post-layout (the same extraction), 2 fF on Q and on Q_N, 100
ps input ramps, from its sweep (`python -m axle.signoff.postlayout sweep --cell
axle_lsdfrbp_1 --netlist build/pex/axle_lsdfrbp_1.spice`, run by
`tests/test_postlayout_flop.py`), printed by the sequential stage of `.ci/run`
on a fresh clone of commit 48de860: the clocked gate passes at both corners at
VDDL 0.6 V, and

| corner | VDD | T | minimum working VDDL, 100 MHz clock | CLK->Q rise / fall | CLK->Q_N rise / fall | RESET_B->Q fall |
|---|---|---|---|---|---|---|
| mos_tt | 1.20 V | 25 C | 0.48 V | 306 ps / 319 ps | 370 ps / 349 ps | 210 ps |
| mos_sf | 1.32 V | 0 C | 0.52 V | 249 ps / 257 ps | 293 ps / 286 ps | 166 ps |

(delays at VDDL 0.6 V, the greatest over the bench's edges; axle_lsup_1's
minimum at 1 MHz, printed beside it, is 0.26 V tt and 0.34 V sf). Its setup
and hold are not measured yet (UNMET.md).

Energy per clock at 10% data activity ("Use case 2"), from one ngspice run per
corner in which axle_lsdfrbp_1 (extracted), the kit's sg13g2_dfrbp_1 (its own
layout extracted by the same klayout-pex path) and axle_lsup_1 feeding a
second sg13g2_dfrbp_1 play one stimulus: 100 MHz clock, 100 measured cycles
after 2 warm-up cycles, D changing in exactly 10 of them by a fixed pattern,
100 ps ramps, 2 fF on each free output, VDDL 0.6 V; each cell's VDD and VDDL
energy integrated from its own supply sources (`python -m axle.char.energy
--cell axle_lsdfrbp_1 --corner tt --corner sf`, run by `tests/test_energy.py`
at tt and printed by the sequential stage; the figures below from that command
on commit dab96dc's bench and this drawing):

| corner | axle_lsdfrbp_1 (VDD + VDDL) | sg13g2_dfrbp_1 | axle_lsup_1 + sg13g2_dfrbp_1 | flop / kit flop | flop / (shifter + kit flop) |
|---|---|---|---|---|---|
| mos_tt, 1.2 V, 25 C | 27.16 fJ (27.02 + 0.14) | 28.20 fJ | 30.31 fJ | 0.963 | 0.896 |
| mos_sf, 1.32 V, 0 C | 32.66 fJ (32.52 + 0.14) | 34.10 fJ | 36.67 fJ | 0.958 | 0.891 |

The flop spends less per clock than the shifter and the kit flop side by side
(the aim) and than the kit flop alone. The kit's own Liberty replayed over the
same stimulus gives 32.72 fJ for sg13g2_dfrbp_1 (printed, not judged);
the same check on the flop's Liberty waits for that Liberty (UNMET.md).

At four times the load, axle_lsup_4 is 8% (rise) and 6% (fall) slower than
axle_lsup_1 at its load, and 1.3 times its area. The reference shifters the
specification wants printed beside these figures are not laid out yet
(UNMET.md).

## Views and where they come from

| view | file | generator |
|---|---|---|
| schematic | `cells/<cell>/<cell>.cdl` | the hand schematic, not derived from the layout |
| description | `cells/<cell>/cell.yaml` | written with the schematic; read by `axle/cells.py` |
| layout | `build/gds/<cell>.gds` (not committed) | `axle/layout.py`, which calls the family's module (`axle/lsup.py`; `axle/lsdff.py` draws with it), which draws with the row builder (`axle/rows.py`) |
| LEF | `lib/axle.lef` (every cell) | `axle/views/lef.py`, from each GDS and `axle/template.py` |
| extracted netlist | `build/pex/<cell>.spice` (not committed) | `axle/signoff/pex.py` (klayout-pex) |
| characterisation | `build/char/<cell>_tt.json` (not committed) | `axle/char` (`python -m axle.char`), the family's characteriser `axle/char/lsup.py`, ngspice on the extracted netlist; only the cells whose description lists the liberty view (not axle_lsdfrbp_1 yet) |
| Liberty | `lib/axle_typ_1p20V_25C.lib` (the shifters; mos_tt, VDD 1.2 V, VDDL 0.6 V, 25 C) | `axle/views/liberty.py`, from the per-cell characterisations |
| Verilog | `lib/axle.v` (a module per cell) | `axle/views/verilog.py`; function from the description, specify delays from the Liberty; a cell with no Liberty yet: its hand model `cells/<cell>/<cell>.v` |
| kit comparison | printed | `axle/views/kit_compare.py` |
| energy per clock (flip-flops) | printed, `build/energy/<cell>/` | `axle/char/energy.py` (ngspice on the extracted flop, the kit's sg13g2_dfrbp_1 extracted from its layout, and axle_lsup_1 + sg13g2_dfrbp_1) |
| block | `build/block/` (generated chain, not committed) | `axle/signoff/block.py` with `block/` |

`axle/template.py` holds the double-height geometry (site, height, rails,
wells, VDDL island spacing, VDDL track); everything reads it.

## Sign-off gates (`make test`)

`tests/run_stages.sh` runs the gates in the order of the specification's CI
paragraph. The cell stage runs one pytest process per cell (`--part cell
--cell C`, every test that takes a cell) beside one for the tests of no cell
(`--part library`), each in its own run folder under `build/test/`, at most
half the cores' count at once; each prints its time. Then the block stage,
then the sequential stage (the cells of kind flip-flop, one process each, as
the cell stage; after the cell stage because a flop's sweep prints
axle_lsup_1's figure from its report), then the bookkeeping of UNMET.md. Each gate reads its verdict from the tool's
result files and has planted faults that must be caught (`tests/faults/`,
`tests/cases/`), on every cell:

- DRC: the kit's `run_drc.py --no_density --mp=1`, on the cell and on an
  abutment array with its mirror image, the library's other drawn cells and
  kit cells in both row orientations; verdict from the
  result database (862 rule categories on this kit version).
- LVS: the kit's `run_lvs.py --run_mode=deep` against the hand schematic, alone
  and inside a wrapper that instances the cell by position in the port order
  of the cell's description (a required argument of the gate, never taken
  from the schematic under test); verdict from the .lvsdb cross-reference and
  the deck log. The deck sees the cell as a user connects it: it runs on a
  copy whose only texts are the pin names placed on the shapes the LEF writer
  exposes as pins (so an open between the Metal2 VDDL track and the Metal1
  VDDL net fails), and a piece of a pin that the cell does not join to the
  rest of it (to a rail of its name, for VDD and VSS) fails.
- The specification's deliberate test bugs in the generator
  (`tests/faults/lsup/gen_*.patch`, each applied to a copy of the module that
  draws the family, which then draws every cell drawn with it, the flip-flop
  too): each must fail LVS on every cell.
- Row builder: every device of the hand schematic drawn exactly once, each
  finger at the schematic's W and L, each a channel (Activ under GatPoly) of
  the built GDS, and no channel of the GDS owned by no device
  (`tests/test_rows.py`, with a device left out, one drawn twice, an unowned
  channel and a finger 5 nm longer planted); recipes the builder must refuse.
- XOR of Activ, GatPoly and Metal1 against every kit cell.
- LEF against each layout and the template; committed LEF equal to the built
  one; one cell's macro damaged while the others stay whole must fail.
- Post-layout simulation of each cell at mos_tt/1.2 V/25 C and mos_sf/1.32 V/0 C
  against its Verilog model in Icarus; minimum working VDDL at both corners;
  the drawing's targets in `cell.yaml` (axle_lsup_1: area, delays, energy,
  minimum VDDL) judged and printed, the misses exactly those UNMET.md lists.
  A cell with a clock pin gets a clocked bench instead: 36 cycles of 100 MHz,
  D changing on both edges, RESET_B pulsed in a clock-low and a clock-high
  phase, Q and Q_N sampled before every clock edge against its model in
  Icarus; its planted schematic faults (Q stuck, reset ignored, the wrong
  clock edge) must fail at both corners; its minimum working VDDL at 100 MHz
  is printed beside axle_lsup_1's at 1 MHz, and its energy per clock at 10%
  data activity beside sg13g2_dfrbp_1's and axle_lsup_1 + sg13g2_dfrbp_1's
  (`tests/test_energy.py`: the pattern, the integral on synthetic currents,
  each rail charged apart, every flop's outputs following the stimulus).
- Liberty: committed figures within 1% (or 0.5 ps) of the rebuilt ones (one
  cell off while the other is right must fail), both arcs of each cell
  re-simulated independently on its extracted netlist within 5% or 2 ps.
- Block: Yosys and OpenROAD-flow-scripts route a generated chain, three lanes
  per cell: a shifter lane into an sg13g2_dfrbp_1 flop, a flip-flop lane
  taking a VDDL-domain input on D directly (clock, reset, Q and Q_N all
  used), with VDDL on its own stripe; the merged GDS passes the kit's DRC and
  LVS, `check_power_grid` passes on VDD, VSS and VDDL, every Axle cell sits on
  an R0 double-height row with its VDDL track under the stripe, OpenSTA reads
  the Liberty; a cell with no Liberty yet (axle_lsdfrbp_1) is a black box to
  Yosys and OpenSTA, and the sta verdict names what it therefore does not time
  (UNMET.md, `block-flop-untimed`); the SDC and the flow's corner/RC pairs are
  compared with the specification's and the template's values.

### CI time

`d=$(mktemp -d); git clone . $d; cd $d; HOME=$(mktemp -d) bash .ci/run` at
commit 48de860, on this 8-core machine: green in 986 s. Setup (apt, the three
venvs) 66 s; `make lib` 57 s, the three cells built side by side (axle_lsdfrbp_1's
layout about 9 s, its track search trying assignments, and its extraction
13 s; it is not characterised); cell stage 309 s, its three processes side by
side (library part 264 s, axle_lsup_1 267 s, axle_lsup_4 309 s); block stage
117 s; sequential stage 437 s (axle_lsdfrbp_1 alone: its LVS faults,
generator faults, abutment array and the clocked sweep of 20 runs); bookkeeping
0 s. The run of 0df20ca (the two shifters only) took 782 s.

So a shifter costs about one minute of build and 5 minutes of one test
process; the flip-flop, without characterisation, 7 minutes of one process,
run after the block. Its Liberty (sequential characterisation) will add to
both; this is a projection from the runs above, not a run.

## Libraries used, and what for

- KLayout's Python module (klayout.db): the row builder and the family's
  layout, the XOR,
  reading DRC/LVS result databases; the kit's KLayout DRC and LVS decks judge.
- LibreCell lclayout 0.0.18 (its own venv with klayout 0.29.12): draws no part
  of the present cells (see "Who drew what"); its driver and technology file
  are tested on the shifters' device groups for the row halves of later cells.
- klayout-pex 0.6.12 (Python 3.12 venv): parasitic capacitance extraction.
- ngspice with the kit's PSP models: characterisation, post-layout simulation.
- liberty-parser (PyPI): reading Liberty files in the checks and the
  Verilog writer.
- PyYAML: reading the cell descriptions.
- Icarus Verilog: simulating the Verilog model for the post-layout gate.
- Yosys, OpenROAD-flow-scripts, OpenROAD and OpenSTA: the routed block.
- pytest: the test runner.

Every package the specification names is served here; none was replaced.
