* inverter sizes with no pmos finger
.param w_n = 2
.param l_n = 0.5
.param nf_n = 1
.param w_p = 8
.param l_p = 1
.param nf_p = 0
.param w_c = 10
.param l_c = 10
