* axle_lsup_4: level-up shifter of drive 4, VDDL-domain input A, VDD-domain output X = A.
* Hand schematic (not derived from layout).  The shifting core is axle_lsup_1's,
* device for device and size for size, with its output inverter MPO/MNO (the
* contention-reduced shifter of "A High-Speed and Power-Efficient Voltage
* Level Shifter for Dual-Supply Applications", Section III, sized by the method
* of its Section IV; the reasoning is in cells/axle_lsup_1/axle_lsup_1.cdl).
* Drive 4 comes from two more inverters after X1 (an odd count from OUT keeps
* X = A): MPB/MNB as the first stage of the kit's sg13g2_buf_4 and MPX/MNX as
* its output stage (the kit's inv_4 sizes, four fingers).  So the core's node
* OUT carries the same load as in axle_lsup_1.
* Why not one 4x inverter on OUT: in the dynamic mirror MP2 is off once the
* output has switched, so OUT high is held only weakly (1.27 V of 1.32 V at
* mos_sf, 0 C, A low); a 4x inverter's gate leakage pulled it to 1.13 V and
* its PMOS then conducted: 47 nW static at mos_sf against 0.39 nW for
* axle_lsup_1 (schematic runs).  Schematic runs, input transition 0.174 ns,
* VDDL 0.6 V, this chain at 0.156 pF against axle_lsup_1 at 0.039 pF:
* mos_tt 1.164 / 1.694 ns (A rise / fall to X) against 1.106 / 1.643 ns;
* mos_sf static power 0.82 nW with A low.  A weak keeper on OUT instead
* (0.3/0.13 um PMOS gated by X) held OUT but slowed the rise by 10%.  These
* runs used the core's earlier sizes (MP1 0.3/2.0 um; MPI, MN1, MN5 and MP7
* 0.30 um; MN2 0.90 um); the reasoning for the buffer does not rest on them.
.SUBCKT axle_lsup_4 X A VDD VDDL VSS
*.PININFO A:I X:O VDD:B VDDL:B VSS:B
* input inverter, VDDL island
MPI AN A VDDL VDDL sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MNI AN A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* main branch: dynamic mirror MP1 -> MP2, MN4 gated by QB, MN1 by IN
MN1 n1 AN VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN4 QA QB n1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP1 QA QA VDD VDD sg13_lv_pmos m=1 w=300.00n l=1.00u ng=1
MP2 n2 QA VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP4 OUT QC n2 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN2 OUT QC VSS VSS sg13_lv_nmos m=1 w=350.00n l=130.00n ng=1
* MP3/MN3: gate of MN4; MN3 driven from the input
MP3 QB OUT VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN3 QB AN VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* auxiliary stage: mirror MP6 -> MP7 lifts QC through MP5
MP6 QD QD VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN6 QD OUT n3 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN7 n3 A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP7 QE QD VDD VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MP5 QC AN QE VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN5 QC AN VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
* output stage, VDD domain: axle_lsup_1's inverter, then a drive-4 buffer
MPO X1 OUT VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNO X1 OUT VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPB XB X1 VDD VDD sg13_lv_pmos m=1 w=1.68u l=130.00n ng=2
MNB XB X1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPX X XB VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
MNX X XB VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
.ENDS
