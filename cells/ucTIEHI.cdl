* ==============================================================================
* ucTIEHI.cdl : constant-one tie cell schematic
* ==============================================================================
.SUBCKT ucTIEHI Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
*.FUNCTION Y = 1
MN0 net1 net1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MP0 Y net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
