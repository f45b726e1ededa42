* unit capacitor, cap_mim_m3_1
.param w_cap = 3.0
* native switches
.param l_switch = 0.5
