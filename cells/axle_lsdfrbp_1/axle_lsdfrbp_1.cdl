* axle_lsdfrbp_1: level-shifting D flip-flop, positive edge, asynchronous
* active-low reset.  D in the VDDL domain; CLK, RESET_B, Q, Q_N in the VDD
* (1.2 V) domain.  RESET_B low forces Q=0, Q_N=1 whatever CLK does.
* Hand schematic (not derived from layout).  "Statement of work", paragraph
* "Use case 2": D enters through the shifter stage.
* Shifter stage: axle_lsup_1's input inverter (MPI/MNI, VDDL island, bulk on
* VDDL) and its core unchanged, the contention-reduced shifter of "A High-Speed
* and Power-Efficient Voltage Level Shifter for Dual-Supply Applications",
* Section III, with the sizes axle_lsup_1 gives for the reasons its schematic
* states.  Dropped: the output inverter MPO/MNO.  The master latch takes the
* core's node OUT (= !D) on the gates of a clocked inverter, so OUT carries
* two small gates instead of the 1.86 um of MPO/MNO, and no diffusion: with A
* low OUT is held high only by MP2, whose gate QA sits a threshold below VDD
* once MN4 has cut the branch, and a transmission gate opening onto it would
* share a stored low into it.
* Core: master and slave latches on internal clocks CKN = !CLK, CKP = CLK
* (two inverters, so edges inside the cell do not follow CLK's slew).  The
* master is transparent while CLK is low: M1 = D, M2 = NAND(M1, RESET_B);
* its keeper (clocked inverter M2 -> M1) holds while CLK is high.  The slave
* transmission gate passes M2 to S1 while CLK is high; its keeper S2 -> S1
* holds while CLK is low.  Q = !S1 and Q_N = !Q: Q's inverter keeps the
* loads off the loop node S1, and Q_N taken from Q keeps S2 local to the
* slave (one net fewer across the slave's channel in the layout).
* Reset: the master's NAND drives M2 high while RESET_B is low, whatever M1
* holds, which is what the slave takes while CLK is high; MPR2 pulls S1 high
* while CLK is low, and MNR2 opens the keeper's pull-down so MPR2 does not
* fight it.  With S1 high: Q = 0, S2 = 0, Q_N = 1.  After release both
* latches hold the reset state (M1 = !M2 = 0 in the master while CLK is
* high) until the next rising edge.
* Sizes: 0.30 um (narrowest contacted Activ, SG13G2 Layout Rules, Section
* 5.14) unless the comment by a device says why; every L 0.13 um but MP1's.
* The core's sizes are first choices, not tuned by a sweep of sizes.  The
* master's devices and MPT are 0.30 um and the clock and output inverters
* are folded (ng=2) so that their diffusion leaves the outer channel tracks
* free for the row builder; the slave keeper's pull-down has its clock
* device between S2's and RESET_B's (the order the layout's strip takes).
* Figures: schematic runs, no wiring (mos_tt, 1.2 V, 25 C, VDDL 0.6 V,
* 100 ps ramps, 2 fF on Q and on Q_N), from
*   python -m axle.signoff.postlayout gate --cell axle_lsdfrbp_1 --netlist
*   cells/axle_lsdfrbp_1/axle_lsdfrbp_1.cdl
* on this revision: CLK->Q 198/228 ps rise/fall, CLK->Q_N 267/232 ps,
* RESET_B->Q 160 ps.  From one scan on the previous revision (0.40-0.50 um
* master and MPT, Q_N = !S2; not re-run on this one): setup 0.75/0.85 ns
* (D rising/falling), hold -0.65/-0.75 ns; axle_lsup_1 driving
* sg13g2_dfrbp_1 on the same scan: setup 0.80/0.95 ns, CLK->Q 199/180 ps;
* with a 100 MHz clock and D half a period ahead of the rising edge, the
* least working VDDL 0.45 V (mos_tt) and 0.49 V (mos_sf, 1.32 V, 0 C).
.SUBCKT axle_lsdfrbp_1 Q Q_N CLK D RESET_B VDD VDDL VSS
*.PININFO CLK:I D:I RESET_B:I Q:O Q_N:O VDD:B VDDL:B VSS:B
* --- shifter stage (axle_lsup_1 without MPO/MNO; sizes and reasons there)
MPI AN D VDDL VDDL sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MNI AN D VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN1 n1 AN VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN4 QA QB n1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP1 QA QA VDD VDD sg13_lv_pmos m=1 w=300.00n l=1.00u ng=1
MP2 n2 QA VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP4 OUT QC n2 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN2 OUT QC VSS VSS sg13_lv_nmos m=1 w=350.00n l=130.00n ng=1
MP3 QB OUT VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN3 QB AN VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP6 QD QD VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN6 QD OUT n3 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN7 n3 D VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP7 QE QD VDD VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MP5 QC AN QE VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN5 QC AN VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
* --- clock: CKN = !CLK, CKP = !CKN; each drives four latch gates.  Folded
* in two: the NMOS 0.60 um so that each finger keeps Cnt.c (0.30 um Activ)
MPK1 CKN CLK VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=2
MNK1 CKN CLK VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=2
MPK2 CKP CKN VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=2
MNK2 CKP CKN VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=2
* --- master input: clocked inverter M1 = !OUT while CLK is low.  Data
* devices on the rails, clock devices at M1, so M1's swing couples into OUT
* only through the series nodes.
MPD1 nd1 OUT VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPD2 M1 CKP nd1 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MND2 M1 CKN nd2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MND1 nd2 OUT VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* --- master: M2 = NAND(M1, RESET_B).  M2 drives S1 through the slave's
* transmission gate on the CLK->Q path; minimum here for the layout's tracks
* (it was 0.50 um: CLK->Q rose from 168/177 to 200/230 ps on the schematic).
MPM1 M2 M1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPR1 M2 RESET_B VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNM1 M2 M1 nm1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNR1 nm1 RESET_B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* master keeper M1 = !M2 while CLK is high: minimum, only holds
MPF1 nf1 M2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPF2 M1 CKN nf1 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNF2 M1 CKP nf2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNF1 nf2 M2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* --- slave transmission gate M2 -> S1 while CLK is high
MNT S1 CKP M2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPT S1 CKN M2 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* slave: S2 = !S1
MPS S2 S1 VDD VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MNS S2 S1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* slave keeper S1 = !S2 while CLK is low; MNR2 in its pull-down, MPR2 the
* reset pull-up on S1 (only holds and resets: minimum)
MPG1 ng1 S2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPG2 S1 CKP ng1 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNG2 ng2 CKN ng3 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNG1 S1 S2 ng2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNR2 ng3 RESET_B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPR2 S1 RESET_B VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* --- outputs, drive 1 (the kit's inv_1 sizes, as axle_lsup_1's MPO/MNO)
MPQ Q S1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MNQ Q S1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MPQN Q_N Q VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MNQN Q_N Q VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
.ENDS
