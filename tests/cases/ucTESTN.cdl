* ==============================================================================
* ucTESTN.cdl : two-output test cell of the characteriser, Z driven from ZN
* ==============================================================================
.SUBCKT ucTESTN A Z ZN VDD VSS
*.PININFO A:I Z:O ZN:O VDD:B VSS:B
*.FUNCTION ZN = !A
*.FUNCTION Z = A
MN0 ZN A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 ZN A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN1 Z ZN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP1 Z ZN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
