* setflt_test, stand-in filter for the width-sorting bench
* X = A and A delayed through two long-L inverters
.subckt setflt_test X A VDD VSS
XP1 d1 A VDD VDD sg13_lv_pmos w=0.3u l=1.0u
XN1 d1 A VSS VSS sg13_lv_nmos w=0.15u l=1.0u
XP2 d2 d1 VDD VDD sg13_lv_pmos w=0.3u l=1.0u
XN2 d2 d1 VSS VSS sg13_lv_nmos w=0.15u l=1.0u
XP3 n A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP4 n d2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN3 n A m VSS sg13_lv_nmos w=0.74u l=0.13u
XN4 m d2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP5 X n VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN5 X n VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends setflt_test
