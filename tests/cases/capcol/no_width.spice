* unit capacitor, cap_mim_m3_1
.param l_cap = 6.2
