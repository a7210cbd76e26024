* Test case: axle_lsup_1's hand schematic with its output taken before the
* output inverter: port XN is the node OUT, XN = !A, and the inverter MPO/MNO
* drives an internal node X.  An inverting shifter, so the characterisation
* must pair an A fall with the XN rise, as the description's function says.
.SUBCKT lsup_inverting XN A VDD VDDL VSS
MPI AN A VDDL VDDL sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MNI AN A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN1 n1 AN VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN4 QA QB n1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP1 QA QA VDD VDD sg13_lv_pmos m=1 w=300.00n l=1.00u ng=1
MP2 n2 QA VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP4 XN QC n2 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN2 XN QC VSS VSS sg13_lv_nmos m=1 w=350.00n l=130.00n ng=1
MP3 QB XN VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN3 QB AN VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP6 QD QD VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN6 QD XN n3 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN7 n3 A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP7 QE QD VDD VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MP5 QC AN QE VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN5 QC AN VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MPO X XN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNO X XN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
