* mirror ratio error: 1:4 mirrors with the output drain held at the input drain voltage
.param iref = 1.5u

vsupply vdd 0 {vdd}

* nmos mirror, reference current sunk from vdd into IN
iref_n vdd in_n {iref}
xn in_n out_n 0 0 mirror_nfet_g5v0d10v5_1to4
efollow_n hold_n 0 in_n 0 1
vsense_n hold_n out_n 0

* pmos mirror, reference current drawn out of IN to ground
iref_p in_p 0 {iref}
xp in_p out_p vdd vdd mirror_pfet_g5v0d10v5_1to4
efollow_p hold_p 0 in_p 0 1
vsense_p out_p hold_p 0

.control
op
let ratio_error_pct = 100 * (i(vsense_n) / (4 * 1.5e-6) - 1)
print ratio_error_pct
let ratio_error_pct = 100 * (i(vsense_p) / (4 * 1.5e-6) - 1)
print ratio_error_pct
print v(in_n) v(in_p)
.endc
.end
