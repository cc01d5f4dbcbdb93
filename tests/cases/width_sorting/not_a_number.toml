[filters]
setflt_s_x1 = "T1"
setflt_m_x1 = "T2"
setflt_l_x1 = "T3"
setflt_test = "T2"

[thresholds.typ_1p20V_25C]
T1 = 0.70
T2 = "0.95"
T3 = 1.30

[thresholds.slow_1p08V_125C]
T1 = 1.05
T2 = 1.40
T3 = 1.95

[thresholds.fast_1p32V_m40C]
T1 = 0.50
T2 = 0.65
T3 = 0.90
