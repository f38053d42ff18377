* ==============================================================================
* kitcompare_ideal.spice : switch inverters of known R and C for the kit comparison
* ==============================================================================
* Each switch flips at half supply, so an output edge is a plain RC step:
* delay R C ln 2, 20 to 80 % slew R C ln 4, input charge Cin V, leakage V2 / Rleak.

.model kcup sw vt=-0.6 vh=0 ron=2k roff=1e13
.model kcdn sw vt=0.6 vh=0 ron=1k roff=1e13
.model kcup4 sw vt=-0.6 vh=0 ron=4k roff=1e13
.model kcdn3 sw vt=0.6 vh=0 ron=3k roff=1e13

* pull-up 2k, pull-down 1k, 3 fF input, 1 G leak
.subckt ucTESTSWA A Y VDD VSS
CIN A VSS 3f
RLEAK VDD VSS 1g
SUP VDD Y VSS A kcup
SDN Y VSS A VSS kcdn
.ends ucTESTSWA

* pull-up 4k, pull-down 3k, 5 fF input, 0.5 G leak; ports in another order
.subckt ucTESTSWB Y A VDD VSS
CIN A VSS 5f
RLEAK VDD VSS 0.5g
SUP VDD Y VSS A kcup4
SDN Y VSS A VSS kcdn3
.ends ucTESTSWB
