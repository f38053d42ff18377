* ==============================================================================
* ucTAP.cdl : one-site tie column schematic
* ==============================================================================
.SUBCKT ucTAP VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
