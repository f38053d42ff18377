* ucC2, written for the tests in the form of an extracted netlist: one instance per schematic device, none in parallel
.subckt ucC2 A B Z VDD VSS
X0 VSS A n1 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X1 n1 B x VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X2 x Z VSS VSS sg13_lv_nmos ad=0.057p pd=0.68u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X3 VSS x Z VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X4 VDD A p1 VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X5 p1 B x VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X6 x Z VDD VDD sg13_lv_pmos ad=0.057p pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X7 VDD x Z VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
Cw0 A B 6.9e-16
Cw1 A VSS 2.7e-16
Cw2 A VDD 1.4e-16
Cw3 B x 4.0e-16
Cw4 B VSS 1.1e-16
Cw5 B VDD 1.1e-16
Cw6 n1 VSS 8.6e-17
Cw7 p1 VDD 1.2e-16
Cw8 x Z 7.9e-16
Cw9 x VSS 3.5e-16
Cw10 x VDD 2.7e-16
Cw11 Z VSS 4.7e-16
Cw12 Z VDD 3.7e-16
Cw13 VDD VSS 1.9e-16
.ends ucC2
