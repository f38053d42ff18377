* ==============================================================================
* kitcompare_or.spice : switch OR gates of known R and C for the kit comparison
* ==============================================================================
* Each input closes its own pull-up at half supply, and both inputs low close
* the two pull-down switches in series, so an output edge is a plain RC step:
* delay R C ln 2, 20 to 80 % slew R C ln 4, input charge Cin V, leakage V2 / Rleak.

.model koron sw vt=0.6 vh=0 ron=2k roff=1e13
.model koron3 sw vt=0.6 vh=0 ron=3k roff=1e13
.model koron5 sw vt=0.6 vh=0 ron=5k roff=1e13
.model koron1 sw vt=0.6 vh=0 ron=1k roff=1e13
.model koroff sw vt=-0.6 vh=0 ron=0.5k roff=1e13
.model koroff2 sw vt=-0.6 vh=0 ron=2k roff=1e13

* pull-up 2k from A and 3k from B, pull-down 0.5k + 0.5k, 2 fF on A and 4 fF on B, 1 G leak
* and 2 G more from Z to VSS, which leaks while Z is high
.subckt ucTESTORA A B Z VDD VSS
CINA A VSS 2f
CINB B VSS 4f
RLEAK VDD VSS 1g
RZ Z VSS 2g
SUPA VDD Z A VSS koron
SUPB VDD Z B VSS koron3
SDNA Z n1 VSS A koroff
SDNB n1 VSS VSS B koroff
.ends ucTESTORA

* pull-up 5k from A and 1k from B, pull-down 2k + 2k, 6 fF on A and 3 fF on B,
* 0.5 G leak; ports in the kit's order
.subckt ucTESTORB X A B VDD VSS
CINA A VSS 6f
CINB B VSS 3f
RLEAK VDD VSS 0.5g
SUPA VDD X A VSS koron5
SUPB VDD X B VSS koron1
SDNA X n1 VSS A koroff2
SDNB n1 VSS VSS B koroff2
.ends ucTESTORB
