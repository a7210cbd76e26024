* Test case: axle_lsup_1 hand schematic without its output inverter (MPO/MNO),
* so X is driven by nothing and no output measurement can succeed.
* axle_lsup_1: level-up shifter, VDDL-domain input A, VDD-domain output X = A.
* Hand schematic (not derived from layout) of the contention-reduced shifter in
* "A High-Speed and Power-Efficient Voltage Level Shifter for Dual-Supply
* Applications", Section III (dynamic mirror MP1/MP2, MP4, auxiliary stage
* MP5-MP7/MN5-MN7, MN3 driven from the input), re-sized for sg13_lv devices
* with the sizing method of its Section IV: long-channel MP1 for a large mirror
* ratio, stronger MP2 and MN2, everything else minimum.  "Minimum" width here
* is 0.30 um, the narrowest Activ that holds a contact with its enclosure
* (Cnt.a + 2 x Cnt.c, SG13G2 Layout Rules, Section 5.14).
* The MP5/MN5 inverter takes its supply through MP7 (node QE), not from VDDL:
* Section III has MP7 pull QC up through it, and the static-power paragraph of
* Section IV names the leakage path MP7-MP5-MN5 whose drain-source voltage falls
* as VDDL rises.  The paper's input inverter sits in the VDDL NWell island
* (MPI/MNI, AN is the paper's IN); MN7 is gated by A, the complement of IN.
* The paper's output buffer is the VDD inverter MPO/MNO (X).
.SUBCKT axle_lsup_1 X A VDD VDDL VSS
*.PININFO A:I X:O VDD:B VDDL:B VSS:B
* input inverter, VDDL island
MPI AN A VDDL VDDL sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNI AN A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* main branch: dynamic mirror MP1 -> MP2, MN4 gated by QB, MN1 by IN
MN1 n1 AN VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN4 QA QB n1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP1 QA QA VDD VDD sg13_lv_pmos m=1 w=300.00n l=2.00u ng=1
MP2 n2 QA VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP4 OUT QC n2 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN2 OUT QC VSS VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
* MP3/MN3: gate of MN4; MN3 driven from the input
MP3 QB OUT VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN3 QB AN VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* auxiliary stage: mirror MP6 -> MP7 lifts QC through MP5
MP6 QD QD VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN6 QD OUT n3 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN7 n3 A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP7 QE QD VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP5 QC AN QE VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN5 QC AN VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* output inverter, VDD domain
.ENDS
