* Test case: axle_lsup_1 hand schematic with the subckt ports in another order
* (VSS A VDDL X VDD), for connect-by-name tests.
* axle_lsup_1: level-up shifter, VDDL-domain input A, VDD-domain output X = A.
* Hand schematic (not derived from layout) of the contention-reduced shifter in
* "A High-Speed and Power-Efficient Voltage Level Shifter for Dual-Supply
* Applications", Section III (dynamic mirror MP1/MP2, MP4, auxiliary stage
* MP5-MP7/MN5-MN7, MN3 driven from the input), re-sized for sg13_lv devices
* with the sizing method of its Section IV: long-channel MP1 for a large mirror
* ratio, stronger MP2 and MN2, everything else near minimum.  "Minimum" width
* here is 0.30 um, the narrowest Activ that holds a contact with its enclosure
* (Cnt.a + 2 x Cnt.c, SG13G2 Layout Rules, Section 5.14).
* The MP5/MN5 inverter takes its supply through MP7 (node QE), not from VDDL:
* Section III has MP7 pull QC up through it, and the static-power paragraph of
* Section IV names the leakage path MP7-MP5-MN5 whose drain-source voltage falls
* as VDDL rises.  The paper's input inverter sits in the VDDL NWell island
* (MPI/MNI, AN is the paper's IN); MN7 is gated by A, the complement of IN.
* The paper's output buffer is the VDD inverter MPO/MNO (X).
* Sizes beyond minimum follow Section IV's own reason for a strong MN2: a device
* whose gate swings only to VDDL must be wider to win.  Here MPI, MN1 and MN5
* are gated from the VDDL domain and sit on the slow edge (A falls: AN rises,
* QA and QC fall, OUT rises, X falls); MN2's gate QC is a VDD-domain node.
* Figures below: schematic-plus-estimate runs of the post-layout sweep (mos_tt,
* 1.2 V, 25 C, VDDL 0.6 V, 2 fF on X): junction areas as the layout draws them,
* wiring = the previous layout's extracted capacitors mapped to these nets and
* scaled by 0.7 for the compact floorplan (1.0 in brackets).  The previous
* sizes gave 1091/1927 ps rise/fall, 21.6 fJ (1190/2171 ps, 23.3 fJ).
* These sizes: 958/1158 ps, 19.7 fJ, min VDDL 0.27 V tt / 0.34 V sf
* (1052/1279 ps, 21.6 fJ, 0.28 / 0.35 V).
.SUBCKT axle_lsup_1 VSS A VDDL X VDD
*.PININFO A:I X:O VDD:B VDDL:B VSS:B
* input inverter, VDDL island.  MPI at the island's 0.60 um limit: AN's rise
* starts the slow edge and MPI has only VDDL of gate drive (0.30 -> 0.60 um:
* fall 1927 -> 1395 ps, energy +0.1 fJ).  MNI stays minimum: AN's fall (the
* fast edge) has margin and every MNI width adds to AN.
MPI AN A VDDL VDDL sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MNI AN A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* main branch: dynamic mirror MP1 -> MP2, MN4 gated by QB, MN1 by IN.
* MN1 pulls QA with only VDDL on its gate: 0.30 -> 0.40 -> 0.50 um took the
* fall 1304 -> 1233 -> 1210 ps; MN1 and MN5 together 0.50 -> 0.60 um: -27 ps,
* +0.2 fJ.  Wider adds to AN and to the branch's transition current (0.70 um:
* +0.4 fJ, no faster).
MN1 n1 AN VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN4 QA QB n1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* MP1 long channel for a large mirror ratio (MP2 1.0/0.13 against 0.3/1.0, a
* ratio of 26).  L 2.0 -> 1.0 um halves MP1's gate area on QA: fall -80 ps,
* energy -0.5 fJ; shorter (0.7, 0.5 um) gains under 10 ps and raises the
* input-low leakage at sf (626 -> 871 -> 1206 pW).
MP1 QA QA VDD VDD sg13_lv_pmos m=1 w=300.00n l=1.00u ng=1
MP2 n2 QA VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP4 OUT QC n2 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* MN2 still stronger than minimum, but 0.90 -> 0.35 um: its width is charge on
* OUT and contention with MP2/MP4 while QC falls (0.60/0.45/0.30 um: 20.8/20.4/
* 19.9 fJ), and MP7 below lifts its gate QC to about 1.0 V so the X-rise edge
* keeps its margin (at sf, the weak-NMOS corner, rise 1390 ps, minimum VDDL
* unchanged).
MN2 OUT QC VSS VSS sg13_lv_nmos m=1 w=350.00n l=130.00n ng=1
* MP3/MN3: gate of MN4; MN3 driven from the input
MP3 QB OUT VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN3 QB AN VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* auxiliary stage: mirror MP6 -> MP7 lifts QC through MP5.  MP7 0.30 -> 0.40
* um: QC rises higher and sooner, X rise -135 ps, energy -0.1 fJ (less time
* in the MP6-MN6-MN7 branch), fall +45 ps, which MN5 buys back.
MP6 QD QD VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN6 QD OUT n3 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN7 n3 A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP7 QE QD VDD VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MP5 QC AN QE VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* MN5 pulls QC down (turning MP4 on, MN2 off) with only VDDL on its gate;
* OUT cannot rise before QC falls.  0.30 -> 0.40 um: fall -42 ps, energy
* -0.4 fJ (shorter MN2 contention), rise +25 ps; each further 0.1 um about
* -28 ps fall, -0.3 fJ, +20 ps rise, until AN's load wins.
MN5 QC AN VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
* output inverter, VDD domain
MPO X OUT VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNO X OUT VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
