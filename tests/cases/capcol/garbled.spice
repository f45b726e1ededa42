* unit capacitor, cap_mim_m3_1
.param w_cap = 3.0um
.param l_cap = 6.2
