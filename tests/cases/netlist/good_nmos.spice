* the nmos half of good.spice
.param w_n = 2
.param l_n = 0.5
.param nf_n = 1
