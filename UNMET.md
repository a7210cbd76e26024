# What is not met

One row per cell, row, figure, fault or test of the specification that is not
built or not passing yet, with its reason. CI prints this file; a row here does
not fail CI, and no release is cut while a row remains. A test marked as an
expected failure names its row by key (`tests/test_unmet.py` checks that).

## Cells and rows of the specification not built
- `ref-conventional`: the conventional cross-coupled shifter, a bench-only reference of "Use case 1", is not laid out, so the VDDL sweep does not print it beside the shifters.
- `ref-wilson`: the Wilson-mirror shifter, the other bench-only reference of "Use case 1", is not laid out and not printed beside the shifters.
- `flop-lsdfrbp-1`: axle_lsdfrbp_1 (reset) of "Use case 2" is not built: no layout, Liberty setup/hold/clk-to-Q/internal power, or independent check.
- `flop-lsdfsbp-1`: axle_lsdfsbp_1 (set) of "Use case 2" is not built.
- `flop-lsedfrbp-1`: axle_lsedfrbp_1 (enable) of "Use case 2" is not built.
- `flop-lssdfrbp-1`: axle_lssdfrbp_1 (scan) of "Use case 2" is not built.
- `flop-1p2v-variants`: the 1.2 V double-height edfrbp and sedfrbp variants of "Use case 2" are not built, and no flop is set beside the nearest kit flop.
- `flop-energy-per-clock`: the energy per clock at 10% data activity against the kit's dfrbp_1 ("Use case 2") is not reported: no flop exists.
- `next-release`: drives _2 and _4 for every flop, the two-bit shifting flop and the clock shifter with matched edges ("Next release") are not built.
- `datasheet`: the one-page datasheet per cell named in the specification's opening paragraph is not written.

## Figures and views not met
- `liberty-sf-corner`: Liberty is written at the typical corner only (mos_tt, 1.2 V, 25 C, VDDL 0.6 V); no slow-NMOS/fast-PMOS (1.32 V, 0 C) Liberty exists.
- `block-sf-corner`: the block is timed at the typical corner only; the kit ships no Liberty at the specification's slow-NMOS/fast-PMOS 1.32 V 0 C corner (test `test_flow_has_snfp_corner`, expected to fail).
- `block-every-cell`: the routed block ("Use case 3") uses every cell built so far (axle_lsup_1, axle_lsup_4); the specification wants every row cell of the library, and the flops do not exist yet.
- `block-icarus-chain`: the Icarus test of the routed chain ("Use case 3") is not written.
- `pex-capacitance-only`: extraction is klayout-pex's capacitance mode: no wire resistance and no well junction capacitance are in the post-layout netlist.
- `lef-antenna-partial`: the LEF carries ANTENNAGATEAREA and ANTENNADIFFAREA only, no partial metal areas or ratios.
- `lclayout-share`: lclayout draws only the output inverter MPO/MNO of each shifter (axle_lsup_1, axle_lsup_4). It draws the other minimum-length groups cleanly on their own (tests/test_lclayout.py), but stitching them into the double-height floorplan needs routing between its pins and the hand-drawn rows that is not written; MP1 (L 2 um) is beyond its fixed gate pitch.
- `area-left-zone`: the lower half of the VDDL-island column (4.76 um x 3.78 um) holds no device in either shifter; axle_lsup_1 is 11.04 um x 7.56 um (83.46 um2) and axle_lsup_4 13.92 um x 7.56 um (105.24 um2), neither compacted. axle_lsup_4's four-finger output inverter takes 10 sites because the lclayout technology file rounds the contacted gate pitch (0.51 um) up to two sites (0.96 um).

## Faults of the specification not built
- `fault-scan-se-d`: "SE and D are swapped on the scan flop" is not built: the scan flop does not exist.
