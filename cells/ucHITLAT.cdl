* ==============================================================================
* ucHITLAT.cdl : pixel hit latch schematic, reset dominant
* ==============================================================================
* A static latch: QB = !(RB & (HIT | QI)) is an OAI21 gate, QI = !QB closes
* the loop and Q = !QB drives the pin, so the output load stays out of the
* loop. RB = !RST. RST = 1 turns MNB off and MPB on, so the reset wins while
* HIT is high; no device fights another in a write.
.SUBCKT ucHITLAT HIT RST Q VDD VSS
*.PININFO HIT:I RST:I Q:O VDD:B VSS:B
*.FUNCTION Q = !RST & (HIT | Q)
*.STORAGE QB QI
MNR RB RST VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
MPR RB RST VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
MNB QB RB n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MNH n1 HIT VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MNQ n1 QI VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MPB QB RB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPH p1 HIT VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
MPQ QB QI p1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
MNI QI QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MPI QI QB VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MNO Q QB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPO Q QB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
