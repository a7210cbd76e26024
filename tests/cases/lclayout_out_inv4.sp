* Output inverter of axle_lsup_4 (MPO/MNO of cells/axle_lsup_4/axle_lsup_4.cdl), VDD domain:
* W is the total width of ng fingers, as the kit's CDL writes it.
.SUBCKT axle_lsup_4_s_out X OUT VDD VSS
MPO X OUT VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
MNO X OUT VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
.ENDS
