* ==============================================================================
* ucEMC16_CC.cdl : EMC16 schematic for the characterisation budget
* ==============================================================================
* Placeholder sizes for timing the characteriser; the cell itself is sized by
* its own sweep before it is drawn.
.SUBCKT ucEMC16_CC I1 I2 I3 I4 I5 I6 I7 I8 I9 I10 I11 I12 I13 I14 I15 I16 Z ZN VDD VSS
*.PININFO I1:I I2:I I3:I I4:I I5:I I6:I I7:I I8:I I9:I I10:I I11:I I12:I I13:I I14:I I15:I I16:I Z:O ZN:O VDD:B VSS:B
*.FUNCTION Z = I1&I2&I3&I4&I5&I6&I7&I8&I9&I10&I11&I12&I13&I14&I15&I16 | Z&(I1|I2|I3|I4|I5|I6|I7|I8|I9|I10|I11|I12|I13|I14|I15|I16)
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
MPI9 X I9 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MPI10 X I10 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MPI11 X I11 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MPI12 X I12 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MPI13 X I13 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MPI14 X I14 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MPI15 X I15 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MPI16 X I16 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MNI1 Y I1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNI2 Y I2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNI3 Y I3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNI4 Y I4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNI5 Y I5 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNI6 Y I6 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNI7 Y I7 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNI8 Y I8 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNI9 Y I9 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNI10 Y I10 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNI11 Y I11 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNI12 Y I12 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNI13 Y I13 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNI14 Y I14 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNI15 Y I15 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNI16 Y I16 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNR X ZN Y VSS sg13_lv_nmos w=0.15u l=0.50u ng=1
MPR Y ZN X VDD sg13_lv_pmos w=0.15u l=0.50u ng=1
MPW Z X VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
MNW Z Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MNO ZN Z VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MPO ZN Z VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MNF Z ZN VSS VSS sg13_lv_nmos w=0.15u l=0.30u ng=1
MPF Z ZN VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
.ENDS
