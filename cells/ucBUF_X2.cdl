* ==============================================================================
* ucBUF_X2.cdl : buffer schematic, output stage of two fingers
* ==============================================================================
.SUBCKT ucBUF_X2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
*.FUNCTION X = A
MN0 net1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 net1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN1 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN2 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP1 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP2 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
