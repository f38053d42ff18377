* ==============================================================================
* ucEMC8_SA.cdl : EMC C-element at m = 8, sense-amplifier output stage, schematic
* ==============================================================================
* The input stage, the active resistors and the write devices are wired as in
* ucEMC8_CC. The feedback nMOS MNF reaches VSS through the current source MNS,
* whose gate is X. X falls only on a set, so MNS cuts the latch's pull-down of Z
* while MWP raises it, and the set is no contest. The reset still meets MPF.
* The sizes come from the ucEMC8_SA sizing document, sections 4 and 5.
.SUBCKT ucEMC8_SA I1 I2 I3 I4 I5 I6 I7 I8 Z ZN VDD VSS
*.PININFO I1:I I2:I I3:I I4:I I5:I I6:I I7:I I8:I Z:O ZN:O VDD:B VSS:B
*.FUNCTION Z = I1&I2&I3&I4&I5&I6&I7&I8 | Z&(I1|I2|I3|I4|I5|I6|I7|I8)
*.FUNCTION ZN = !Z
*.STORAGE Z ZN
MPI1 X I1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MPI2 X I2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MPI3 X I3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MPI4 X I4 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MPI5 X I5 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MPI6 X I6 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MPI7 X I7 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MPI8 X I8 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MNI1 Y I1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNI2 Y I2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNI3 Y I3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNI4 Y I4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNI5 Y I5 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNI6 Y I6 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNI7 Y I7 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNI8 Y I8 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MRP Y ZN X VDD sg13_lv_pmos w=0.15u l=0.25u ng=1
MRN X ZN Y VSS sg13_lv_nmos w=0.15u l=0.50u ng=1
MWP Z X VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MWN Z Y VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MPO ZN Z VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MNO ZN Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPF Z ZN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MNF Z ZN S VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MNS S X VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ENDS
