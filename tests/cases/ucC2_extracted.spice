* ucC2, written for the tests in the form of an extracted netlist: renumbered devices and wire capacitors
.subckt ucC2 A B Z VDD VSS
X0 n1 A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 X B n1 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X2 Z X VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X3 X Z VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.30u l=1.00u pre_layout=0
X4 VDD A p1 VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X5 p1 B X VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X6 Z X VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X7 VDD Z X VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.30u l=0.13u pre_layout=0
Cw0 A VSS 3.1e-16
Cw1 B VSS 3.0e-16
Cw2 X VSS 4.2e-16
Cw3 X Z 2.5e-16
Cw4 Z VSS 3.6e-16
Cw5 Z VDD 2.2e-16
Cw6 VDD VSS 1.3e-16
.ends ucC2
