* All VDD-domain minimum-length devices of axle_lsup_1:
* everything except the long-channel MP1 (gate QA, drain QA) and the VDDL inverter MPI/MNI.
* The sizes are axle_lsup_1's before its present resizing: a fixed group for measuring lclayout.
.SUBCKT axle_lsup_1_s_vdd X A AN QA VDD VSS
MN1 n1 AN VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN4 QA QB n1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP2 n2 QA VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP4 OUT QC n2 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN2 OUT QC VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
MP3 QB OUT VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN3 QB AN VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP6 QD QD VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN6 QD OUT n3 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN7 n3 A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP7 QE QD VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP5 QC AN QE VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN5 QC AN VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPO X OUT VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNO X OUT VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
