* Input inverter of axle_lsup_1 (MPI/MNI), VDDL domain.
* The sizes are axle_lsup_1's before its present resizing: a fixed group for measuring lclayout.
.SUBCKT axle_lsup_1_s_in AN A VDDL VSS
MPI AN A VDDL VDDL sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNI AN A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
