* unit capacitor, cap_mim_m3_1
.param w_cap = 3.0
.param l_cap = 6.21
