* capcc ratio: group b against group a of the 16:16:1 array, top plate held at 0 V
vtop top 0 0
va a 0 dc 0 ac 1 0
vb b 0 dc 0 ac 1 90
vf f 0 dc 0 ac 0

xarray top a b f 0 capcc_40f_a16_b16_f1

* a in phase and b in quadrature, so one run separates the two groups
.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let group_a_ff = imag(i(vtop)) / omega * 1e15
let group_b_ff = -real(i(vtop)) / omega * 1e15
let ratio_error_pct = 100 * (group_b_ff / group_a_ff - 1)
print group_a_ff
print group_b_ff
print ratio_error_pct

alter @va[acmag] = 0
alter @vb[acmag] = 0
alter @vf[acmag] = 1
ac lin 1 1meg 1meg
let unit_f_ff = mag(i(vtop)) / (2 * pi * 1e6) * 1e15
print unit_f_ff
.endc
.end
