* good.spice without the nmos sizes

.param w_p = 8
.param l_p = 1
.param nf_p = 4
.param w_c = 10
.param l_c = 10
