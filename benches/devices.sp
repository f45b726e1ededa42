* device currents of the drawn mosfet cells at the plan's bias points
vsupply vdd 0 {vdd}

* native switch, source at 1.0 V and drain at 2.0 V, gate at 1.0 V and at 0.5 V
vnd nd 0 2.0
vns ns 0 1.0
vng ng 0 1.0
xnvt nd ng ns 0 nfet_03v3_nvt_w2_l0p5_f1

* thick-oxide nmos and pmos, gate and drain at half the supply
vhalf half 0 {vdd / 2}
vnsense half nfd 0
xn nfd half 0 0 nfet_g5v0d10v5_w2_l0p5_f2
vpsense pfd half 0
xp pfd half vdd vdd pfet_g5v0d10v5_w2_l0p5_f2

.control
op
let nvt_on_ua = -i(vnd) * 1e6
print nvt_on_ua
let nfet_half_ua = i(vnsense) * 1e6
print nfet_half_ua
let pfet_half_ua = i(vpsense) * 1e6
print pfet_half_ua
alter vng dc = 0.5
op
let nvt_off_pa = -i(vnd) * 1e12
print nvt_off_pa
.endc
.end
