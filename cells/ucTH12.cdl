* ==============================================================================
* ucTH12.cdl : NCL TH12 gate schematic, static two-input OR
* ==============================================================================
.SUBCKT ucTH12 A B Z VDD VSS
*.PININFO A:I B:I Z:O VDD:B VSS:B
*.FUNCTION Z = A|B
MP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP2 X B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN1 X A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN2 X B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MPO Z X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MNO Z X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ENDS
