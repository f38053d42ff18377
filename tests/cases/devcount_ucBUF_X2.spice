* ucBUF_X2, written for the tests in the form of an extracted netlist: output stage in two fingers that share X
.subckt ucBUF_X2 A X VDD VSS
X0 VSS A net1 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X1 X net1 VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X2 VSS net1 X VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X3 VDD A net1 VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X4 X net1 VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X5 VDD net1 X VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
Cw0 A VSS 3.1e-16
Cw1 A VDD 2.2e-16
Cw2 A net1 3.3e-16
Cw3 net1 VSS 4.0e-16
Cw4 net1 VDD 3.8e-16
Cw5 net1 X 4.5e-16
Cw6 X VSS 3.2e-16
Cw7 X VDD 3.0e-16
Cw8 VDD VSS 1.3e-16
.ends ucBUF_X2
