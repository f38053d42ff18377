* ==============================================================================
* ucTIELO.cdl : constant-zero tie cell schematic
* ==============================================================================
.SUBCKT ucTIELO Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
*.FUNCTION Y = 0
MP0 net1 net1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MN0 Y net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ENDS
