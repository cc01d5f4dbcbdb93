* psc_x1 written for tests/test_charge_budget.py in the form that signoff extract gives
.subckt psc_x1 X A VDD VSS
X1 n1 A VSS VSS sg13_lv_nmos ad=0.255p pd=2.18u as=0.108p ps=1.16u w=0.75u l=0.13u
X2 n1 A p1s1 VDD sg13_lv_pmos w=0.15u l=2u
X5 p1s1 A VDD VDD sg13_lv_pmos w=0.15u l=2u
X3 X n1 VDD VDD sg13_lv_pmos ad=0.408p pd=3.08u as=0.15975p ps=1.61u w=1.2u l=0.13u
X4 X n1 VSS VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.108p ps=1.16u w=0.15u l=4u
Cw0 X VDD 0.2f
Cw1 VSS X 0.1f
Cw2 A n1 0.3f
.ends
