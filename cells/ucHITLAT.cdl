* ==============================================================================
* ucHITLAT.cdl : pixel hit latch schematic, reset dominant
* ==============================================================================
* A static latch: QB = !(RB & (HIT | QI)) is an OAI21 gate, QI = !QB closes
* the loop and Q = !QB drives the pin, so the output load stays out of the
* loop. RB = !RST. RST = 1 turns MNB off and MPB on, so the reset wins while
* HIT is high; no device fights another in a write. The set stack, the reset
* inverter's nMOS and the loop inverter are wide so that a pulse of the stated
* width still writes with 5 sigma mismatch at ss and -40 C; the 1.20 um nMOS
* are two fingers each.
.SUBCKT ucHITLAT HIT RST Q VDD VSS
*.PININFO HIT:I RST:I Q:O VDD:B VSS:B
*.FUNCTION Q = !RST & (HIT | Q)
*.STORAGE QB QI
MNR1 RB RST VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MNR2 RB RST VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MPR RB RST VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
MNB1 QB RB n1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MNB2 QB RB n1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MNH1 n1 HIT VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MNH2 n1 HIT VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
MNQ n1 QI VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MPB QB RB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPH p1 HIT VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
MPQ QB QI p1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
MNI QI QB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPI QI QB VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
MNO Q QB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPO Q QB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
