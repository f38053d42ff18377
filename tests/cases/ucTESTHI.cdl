* ==============================================================================
* ucTESTHI.cdl : tie-high test cell of the Verilog writer
* ==============================================================================
.SUBCKT ucTESTHI Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
*.FUNCTION Y = 1
MN0 n1 n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 Y n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
