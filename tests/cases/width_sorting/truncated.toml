[filters]
setflt_s_x1 = "T1"
setflt_m_x1 = "T2"
setflt_l_x1 = "T3"
setflt_test = "T2"

[thresholds.typ_1p20V_25C]
T1 = 0.70
T2 = 