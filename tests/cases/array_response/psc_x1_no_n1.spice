* psc_x1 with its Inverter 1 node unlabelled, so the extractor names it net7
.subckt psc_x1 X A VDD VSS
X0 VSS A net7 VSS sg13_lv_nmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.75u l=0.13u pre_layout=0
X1 net7 A VSS VSS sg13_lv_nmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.75u l=0.13u pre_layout=0
X2 VSS A net7 VSS sg13_lv_nmos ad=0.255p pd=2.18u as=0.1425p ps=1.13u w=0.75u l=0.13u pre_layout=0
X3 X net7 VDD VDD sg13_lv_pmos ad=0.228p pd=1.58u as=0.228p ps=1.58u w=1.2u l=0.13u pre_layout=0
X4 VDD net7 X VDD sg13_lv_pmos ad=0.228p pd=1.58u as=0.228p ps=1.58u w=1.2u l=0.13u pre_layout=0
X5 X net7 VDD VDD sg13_lv_pmos ad=0.408p pd=3.08u as=0.228p ps=1.58u w=1.2u l=0.13u pre_layout=0
X6 X net7 VDD VDD sg13_lv_pmos ad=0.228p pd=1.58u as=0.408p ps=3.08u w=1.2u l=0.13u pre_layout=0
X7 VDD net7 X VDD sg13_lv_pmos ad=0.228p pd=1.58u as=0.228p ps=1.58u w=1.2u l=0.13u pre_layout=0
X8 net7 A VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=1u pre_layout=0
X9 X net7 VSS VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=6u pre_layout=0
X10 net7 A VSS VSS sg13_lv_nmos ad=0.1425p pd=1.13u as=0.255p ps=2.18u w=0.75u l=0.13u pre_layout=0
X11 VSS A net7 VSS sg13_lv_nmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.75u l=0.13u pre_layout=0
X12 net7 A VSS VSS sg13_lv_nmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.75u l=0.13u pre_layout=0
X13 VSS A net7 VSS sg13_lv_nmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.75u l=0.13u pre_layout=0
X14 net7 A VSS VSS sg13_lv_nmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.75u l=0.13u pre_layout=0
Cw0 A VDD 3.8022e-16
Cw1 A VSS 7.5264e-16
Cw2 A net7 2.7662e-16
Cw3 VDD VSS 4.5123e-16
Cw4 VDD X 6.6609e-16
Cw5 VDD net7 8.88e-16
Cw6 VSS X 2.3529e-16
Cw7 VSS net7 1.94695e-15
Cw8 X net7 1.7453e-16
.ends psc_x1
