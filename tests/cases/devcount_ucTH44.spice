* ucTH44, written for the tests in the form of an extracted netlist: one instance per schematic device, none in parallel
.subckt ucTH44 A B C D Z VDD VSS
X0 VSS A n1 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X1 n1 B n2 VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X2 n2 C n3 VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X3 n3 D x VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X4 x Z VSS VSS sg13_lv_nmos ad=0.0285p pd=0.53u as=0.051p ps=0.98u w=0.15u l=1.25u pre_layout=0
X5 VSS x Z VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X6 VDD A p1 VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X7 p1 B p2 VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X8 p2 C p3 VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X9 p3 D x VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X10 x Z VDD VDD sg13_lv_pmos ad=0.057p pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.5u pre_layout=0
X11 VDD x Z VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
Cw0 A B 6.9e-16
Cw1 A VSS 2.5e-16
Cw2 A VDD 1.5e-16
Cw3 B C 6.9e-16
Cw4 B VSS 1.0e-16
Cw5 B VDD 9.4e-17
Cw6 C D 6.9e-16
Cw7 C VSS 1.0e-16
Cw8 C VDD 9.3e-17
Cw9 D x 4.0e-16
Cw10 D VSS 1.1e-16
Cw11 D VDD 1.1e-16
Cw12 n1 n2 6.1e-17
Cw13 n2 n3 6.1e-17
Cw14 n3 x 6.3e-17
Cw15 p1 p2 9.6e-17
Cw16 p2 p3 9.6e-17
Cw17 p3 x 9.8e-17
Cw18 x Z 8.2e-16
Cw19 x VSS 3.7e-16
Cw20 x VDD 2.7e-16
Cw21 Z VSS 5.0e-16
Cw22 Z VDD 4.5e-16
Cw23 VDD VSS 2.5e-16
.ends ucTH44
