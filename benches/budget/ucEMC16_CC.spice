* ucEMC16_CC schematic with estimated wiring capacitance, for the budget
.subckt ucEMC16_CC I1 I2 I3 I4 I5 I6 I7 I8 I9 I10 I11 I12 I13 I14 I15 I16 Z ZN VDD VSS
XPI1 X I1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XPI2 X I2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XPI3 X I3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XPI4 X I4 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XPI5 X I5 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XPI6 X I6 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XPI7 X I7 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XPI8 X I8 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XPI9 X I9 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XPI10 X I10 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XPI11 X I11 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XPI12 X I12 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XPI13 X I13 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XPI14 X I14 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XPI15 X I15 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XPI16 X I16 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XNI1 Y I1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNI2 Y I2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNI3 Y I3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNI4 Y I4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNI5 Y I5 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNI6 Y I6 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNI7 Y I7 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNI8 Y I8 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNI9 Y I9 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNI10 Y I10 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNI11 Y I11 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNI12 Y I12 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNI13 Y I13 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNI14 Y I14 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNI15 Y I15 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNI16 Y I16 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNR X ZN Y VSS sg13_lv_nmos w=0.15u l=0.50u ng=1
XPR Y ZN X VDD sg13_lv_pmos w=0.15u l=0.50u ng=1
XPW Z X VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XNW Z Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XNO ZN Z VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPO ZN Z VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNF Z ZN VSS VSS sg13_lv_nmos w=0.15u l=0.30u ng=1
XPF Z ZN VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
* estimated wiring and junction capacitance
CX X VSS 10f
CY Y VSS 8f
CZ Z VSS 3f
CZN ZN VSS 2f
CI1 I1 VSS 0.5f
CI2 I2 VSS 0.5f
CI3 I3 VSS 0.5f
CI4 I4 VSS 0.5f
CI5 I5 VSS 0.5f
CI6 I6 VSS 0.5f
CI7 I7 VSS 0.5f
CI8 I8 VSS 0.5f
CI9 I9 VSS 0.5f
CI10 I10 VSS 0.5f
CI11 I11 VSS 0.5f
CI12 I12 VSS 0.5f
CI13 I13 VSS 0.5f
CI14 I14 VSS 0.5f
CI15 I15 VSS 0.5f
CI16 I16 VSS 0.5f
.ends ucEMC16_CC
