* ==============================================================================
* ucTESTC.cdl : C-element test cell, ports and function only
* ==============================================================================
.SUBCKT ucTESTC A B Z VDD VSS
*.PININFO A:I B:I Z:O VDD:B VSS:B
*.FUNCTION Z = A&B | Z&(A|B)
.ENDS
