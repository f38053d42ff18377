* ==============================================================================
* ucTH44.cdl : four-input semi-static C-element (TH44) schematic
* ==============================================================================
.SUBCKT ucTH44 A B C D Z VDD VSS
*.PININFO A:I B:I C:I D:I Z:O VDD:B VSS:B
*.FUNCTION Z = A&B&C&D | Z&(A|B|C|D)
*.STORAGE X Z
MP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP2 p2 B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP3 p3 C p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP4 X D p3 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN4 X D n3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN3 n3 C n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN2 n2 B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPO Z X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MNO Z X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPK X Z VDD VDD sg13_lv_pmos w=0.30u l=0.50u ng=1
MNK X Z VSS VSS sg13_lv_nmos w=0.15u l=1.25u ng=1
.ENDS
