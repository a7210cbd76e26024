# What is not met

One row per cell, row, figure, fault or test of the specification that is not
built or not passing yet, with its reason. CI prints this file; a row here does
not fail CI, and no release is cut while a row remains. A test marked as an
expected failure names its row by key (`tests/test_unmet.py` checks that).

## Cells and rows of the specification not built
- `ref-conventional`: the conventional cross-coupled shifter, a bench-only reference of "Use case 1", is not laid out, so the VDDL sweep does not print it beside the shifters.
- `ref-wilson`: the Wilson-mirror shifter, the other bench-only reference of "Use case 1", is not laid out and not printed beside the shifters.
- `flop-lsdfrbp-1`: axle_lsdfrbp_1 (reset) of "Use case 2" has no Liberty yet: no setup, hold, clk-to-Q or internal power tables and no independent check of them, so its Verilog model's specify values come from a run on the hand schematic (path delays on the present revision; the timing-check limits from a scan of an earlier revision, not re-run) and OpenSTA does not time the paths through it in the block.
- `flop-lsdfrbp-1-area`: axle_lsdfrbp_1 is drawn in 31 sites, 112.49 um2, against the aim of at most 1.6 times sg13g2_dfrbp_1 (84.19 um2; it is 2.14 times); axle_lsup_1 and sg13g2_dfrbp_1 side by side take 114.31 um2. The row builder's single track per net and half and the Metal2 crossings between the halves (nine nets cross) are what the width goes to.
- `flop-lsdfrbp-1-d-path`: the aim of a D-to-latch path faster than axle_lsup_1 followed by sg13g2_dfrbp_1 is not shown: the only comparison (setup 0.75/0.85 ns against 0.80/0.95 ns, D rising/falling) was a schematic scan of an earlier revision of the flop, and no post-layout setup is measured before the Liberty exists.
- `flop-lsdfsbp-1`: axle_lsdfsbp_1 (set) of "Use case 2" is not built.
- `flop-lsedfrbp-1`: axle_lsedfrbp_1 (enable) of "Use case 2" is not built.
- `flop-lssdfrbp-1`: axle_lssdfrbp_1 (scan) of "Use case 2" is not built.
- `flop-1p2v-variants`: the 1.2 V double-height edfrbp and sedfrbp variants of "Use case 2" are not built, and no flop is set beside the nearest kit flop.
- `flop-energy-per-clock`: axle_lsdfrbp_1's energy per clock at 10% data activity is measured beside sg13g2_dfrbp_1 and axle_lsup_1 + sg13g2_dfrbp_1 ("Use case 2"; printed by CI), but not checked against the flop's Liberty (internal power and leakage replayed over the same stimulus within 15%): the flop has no Liberty yet.
- `next-release`: drives _2 and _4 for every flop, the two-bit shifting flop and the clock shifter with matched edges ("Next release") are not built.
- `datasheet`: the one-page datasheet per cell named in the specification's opening paragraph is not written.

## Figures and views not met
- `liberty-sf-corner`: Liberty is written at the typical corner only (mos_tt, 1.2 V, 25 C, VDDL 0.6 V); no slow-NMOS/fast-PMOS (1.32 V, 0 C) Liberty exists.
- `block-sf-corner`: the block is timed at the typical corner only; the kit ships no Liberty at the specification's slow-NMOS/fast-PMOS 1.32 V 0 C corner (test `test_flow_has_snfp_corner`, expected to fail).
- `block-flop-untimed`: OpenSTA reads axle_lsdfrbp_1 in the routed block as a black box (it has no Liberty yet): no setup, hold or recovery check at its D, CLK and RESET_B and no path from its Q and Q_N; the block's sign-off says so in its sta verdict ("NOT TIMED ...") and its wns covers the other paths only.
- `block-icarus-chain`: the Icarus test of the routed chain ("Use case 3") is not written.
- `pex-capacitance-only`: extraction is klayout-pex's capacitance mode: no wire resistance and no well junction capacitance are in the post-layout netlist.
- `lef-antenna-partial`: the LEF carries ANTENNAGATEAREA and ANTENNADIFFAREA only, no partial metal areas or ratios.
- `lclayout-share`: lclayout draws no part of axle_lsup_1 or axle_lsup_4; the row builder (axle/rows.py) draws every device. Measured with lclayout 0.0.18 on the shifters' device groups: at the technology file's 0.96 um gate pitch it draws them DRC- and LVS-clean but about twice as wide as the builder's rows (auxiliary stage 3.84 um against about 2.0 um; axle_lsup_4's output buffer 7.68 um against 3.4 um); at 0.72 um no group routed, at 0.57-0.60 um (the floor its off-line diffusion contacts leave under Gat.d) only with Metal2 and wires as wide as its 0.30 um pads did two of three groups come out clean, and the nine-device VDD group did not; it draws one gate length (no long MP1) and one supply pair (no VDDL island).

- `lsup-1-slow-edge`: axle_lsup_1's drawing misses its delay target: post-layout at mos_tt 1.2 V 25 C, VDDL 0.6 V, 2 fF, A falling to X falling takes 1266 ps against 1.2 ns (A rising: 1033 ps). The wiring capacitance on AN, OUT, QA and QC is what stands between (8.9 fF extracted in all): the hand schematic with 0.7 of the earlier layout's extracted capacitance simulated at 1158 ps and 19.7 fJ (the runs in its comments); this floorplan's nets that cross between the halves on Metal2 (AN, OUT, QA, QB, QD) keep it near 1.0.
- `lsup-1-energy`: axle_lsup_1's energy per transition, post-layout at mos_tt 1.2 V 25 C, VDDL 0.6 V, 2 fF, is 21.56 fJ against the drawing's target of 20 fJ; as for `lsup-1-slow-edge`, the wiring capacitance is what is over.

## Test cases that fail (listed misses; they stay in and do not fail CI)
- `char-renamed-power`: `tests/test_char.py::test_renamed_pins_give_the_same_internal_power`: axle_lsup_1's schematic with its ports renamed gives a fall_power 1.6e-6 of its value off the original's at one table point (0.015069169 against 0.015069144, .meas with 12 digits), against the test's 1e-6: ngspice's result moves with the circuit's node names (the same deck with the original's top-level names still differs). Delays, transitions and leakage agree within 1e-6 and are gated.
- `char-inverting-case-load`: `tests/test_char.py::test_inverting_function_pairs_opposite_edges`: the inverting case (axle_lsup_1's schematic with its output taken at the core's node OUT) does not finish its rise into 65 fF within the measurement window with the present sizes (MN2 0.35 um, MP4 0.3 um in series with MP2), so its characterisation at that point fails; at the grid's least load (1 fF) the sense pairing is checked and passes.

## Faults of the specification not built
- `fault-scan-se-d`: "SE and D are swapped on the scan flop" is not built: the scan flop does not exist.
