* psc4_x1 written for tests/test_charge_budget.py in the form that signoff extract gives
.subckt psc4_x1 X A VDD VSS
X1 n1 A VSS VSS sg13_lv_nmos w=0.75u l=0.13u
X2 n1 A p1s1 VDD sg13_lv_pmos w=0.15u l=2u
X3 p1s1 A VDD VDD sg13_lv_pmos w=0.15u l=2u
X4 X n1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
X5 X n1 VSS VSS sg13_lv_nmos w=0.15u l=4u
X6 n1_2 A VSS VSS sg13_lv_nmos w=0.75u l=0.13u
X7 n1_2 A p1s1_2 VDD sg13_lv_pmos w=0.15u l=2u
X8 p1s1_2 A VDD VDD sg13_lv_pmos w=0.15u l=2u
X9 X n1_2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
X10 X n1_2 VSS VSS sg13_lv_nmos w=0.15u l=4u
X11 n1_3 A VSS VSS sg13_lv_nmos w=0.75u l=0.13u
X12 n1_3 A p1s1_3 VDD sg13_lv_pmos w=0.15u l=2u
X13 p1s1_3 A VDD VDD sg13_lv_pmos w=0.15u l=2u
X14 X n1_3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
X15 X n1_3 VSS VSS sg13_lv_nmos w=0.15u l=4u
X16 n1_4 A VSS VSS sg13_lv_nmos w=0.75u l=0.13u
X17 n1_4 A p1s1_4 VDD sg13_lv_pmos w=0.15u l=2u
X18 p1s1_4 A VDD VDD sg13_lv_pmos w=0.15u l=2u
X19 X n1_4 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
X20 X n1_4 VSS VSS sg13_lv_nmos w=0.15u l=4u
Cw0 X VDD 1.0f
Cw1 X VSS 0.6f
Cw2 A X 0.4f
Cw3 A VSS 0.9f
.ends
