* ==============================================================================
* kitcompare_latch.spice : switch latches of known threshold for the kit comparison
* ==============================================================================
* Each latch sets or clears Q through a 10 ohm switch, so Q follows its sensed
* input within a fraction of a picosecond and a pulse sets Q exactly when the
* sensed node crosses the switch threshold. Q = 1 is held through a switch
* pair into a leak resistor, so its leakage is V2 / Rleak.

.model klon sw vt=0.6 vh=0 ron=10 roff=1e13
.model kloff sw vt=-0.6 vh=0 ron=10 roff=1e13
.model kgon sw vt=0.9 vh=0 ron=10 roff=1e13
.model kgoff sw vt=-0.9 vh=0 ron=10 roff=1e13

* HIT through 10k into 5 fF (tau 50 ps) sets Q above 0.6 V; RST above 0.6 V clears Q
.subckt ucTESTLA HIT RST Q VDD VSS
RIN HIT X 10k
CX X VSS 5f
CRST RST VSS 2f
SSET VDD Q X VSS klon
SRST Q VSS RST VSS klon
SHOLD VDD H Q VSS klon
SOPEN H Q VSS RST kloff
RLEAK Q VSS 1g
.ends ucTESTLA

* GATE above 0.9 V passes D (above 0.6 V sets Q, below clears it); 4 fF on GATE, 3 fF on D
.subckt ucTESTLB Q D GATE VDD VSS
CG GATE VSS 4f
CD D VSS 3f
SGSET VDD M GATE VSS kgon
SDSET M Q D VSS klon
SGRST Q N GATE VSS kgon
SDRST N VSS VSS D kloff
SHOLD VDD H Q VSS klon
SOPEN H Q VSS GATE kgoff
RLEAK Q VSS 0.5g
.ends ucTESTLB
