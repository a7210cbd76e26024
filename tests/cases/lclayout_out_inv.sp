* Output inverter of axle_lsup_1 (MPO/MNO of cells/axle_lsup_1/axle_lsup_1.cdl), VDD domain.
.SUBCKT axle_lsup_1_s_out X OUT VDD VSS
MPO X OUT VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNO X OUT VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
