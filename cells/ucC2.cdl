* ==============================================================================
* ucC2.cdl : two-input semi-static C-element schematic
* ==============================================================================
.SUBCKT ucC2 A B Z VDD VSS
*.PININFO A:I B:I Z:O VDD:B VSS:B
*.FUNCTION Z = A&B | Z&(A|B)
*.STORAGE X Z
MP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP2 X B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN2 X B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPO Z X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MNO Z X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPK X Z VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNK X Z VSS VSS sg13_lv_nmos w=0.30u l=1.00u ng=1
.ENDS
