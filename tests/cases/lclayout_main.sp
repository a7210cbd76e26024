* Main branch of axle_lsup_1 without the long-channel MP1: MN1, MN4, MP2, MP4, MN2.
* The sizes are axle_lsup_1's before its present resizing: a fixed group for measuring lclayout.
.SUBCKT axle_lsup_1_s_main OUT QA QB QC AN VDD VSS
MN1 n1 AN VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN4 QA QB n1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP2 n2 QA VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP4 OUT QC n2 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN2 OUT QC VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
.ENDS
