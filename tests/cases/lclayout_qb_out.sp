* MP3/MN3 (node QB) with the output inverter MPO/MNO of axle_lsup_1.
.SUBCKT axle_lsup_1_s_qb_out X QB OUT AN VDD VSS
MP3 QB OUT VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN3 QB AN VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPO X OUT VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNO X OUT VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
