* Auxiliary stage of axle_lsup_1: MP6/MP7 mirror, MP5/MN5, MN6/MN7 (nodes QD, QE, n3 inside).
* The sizes are axle_lsup_1's before its present resizing: a fixed group for measuring lclayout.
.SUBCKT axle_lsup_1_s_aux QC OUT A AN VDD VSS
MP6 QD QD VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN6 QD OUT n3 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN7 n3 A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP7 QE QD VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP5 QC AN QE VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN5 QC AN VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
