* Test case: axle_lsup_1's hand schematic with every port renamed (output Y,
* input D, supplies VHI, VLO, GND), so a characterisation that reads pin names
* from the cell's description, not from literals, gives the same figures.
.SUBCKT lsup_renamed Y D VHI VLO GND
MPI AN D VLO VLO sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MNI AN D GND GND sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN1 n1 AN GND GND sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN4 QA QB n1 GND sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP1 QA QA VHI VHI sg13_lv_pmos m=1 w=300.00n l=1.00u ng=1
MP2 n2 QA VHI VHI sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP4 OUT QC n2 VHI sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN2 OUT QC GND GND sg13_lv_nmos m=1 w=350.00n l=130.00n ng=1
MP3 QB OUT VHI VHI sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN3 QB AN GND GND sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP6 QD QD VHI VHI sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN6 QD OUT n3 GND sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN7 n3 D GND GND sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP7 QE QD VHI VHI sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MP5 QC AN QE VHI sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN5 QC AN GND GND sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MPO Y OUT VHI VHI sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNO Y OUT GND GND sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
