* unit capacitor, cap_mim_m3_1
.param w_cap = 3.0
.param l_cap = 6.2
* native switches
.param l_switch = 0.5
