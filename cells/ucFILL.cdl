* ==============================================================================
* ucFILL.cdl : one-site filler schematic
* ==============================================================================
.SUBCKT ucFILL VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
