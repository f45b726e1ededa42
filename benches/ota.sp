* ota: open-loop gain, loop phase margins, supply current, noise and output swing
.include $ROOT/xschem/ota_sizes.spice

* unity feedback with 50 fF on OUT, loop broken at INN
vdd vdd 0 {vdd}
vref vref 0 {vref}
ibias vdd bias 0.5u
xunity vref inu outu bias vdd 0 ota
cunity outu 0 50f
vtu inu outu dc 0 ac 0
itu 0 inu dc 0 ac 0

* column loop at x8: Cf 40 fF, Cin 8 units, 50 fF at the summing node, CL and wiring on OUT
vdd8 vdd8 0 {vdd}
ibias8 vdd8 bias8 0.5u
xcolumn vref in8 out8 bias8 vdd8 0 ota
cf out8 sum 40f
rf out8 sum 1e12
cin sum 0 320f
csum sum 0 50f
cload out8 0 250f
vt8 in8 sum dc 0 ac 0
it8 0 in8 dc 0 ac 0

* open loop for noise: INN held at OUT's DC level, shorted to ground above a few hertz
vddn vddn 0 {vdd}
ibiasn vddn biasn 0.5u
vinp inp 0 dc {vref} ac 0
xnoise inp inn outn biasn vddn 0 ota
lhold outn inn 1e9
chold inn 0 1
cnoise outn 0 250f

* swing: a loop of gain 8 sets OUT at VREF + level, and the open-loop gain is read at each level
vdds vdds 0 {vdd}
ibiass vdds biass 0.5u
vlevel level 0 dc 0 ac 1
bloop ins 0 v = {vref} + 0.125 * (v(outs) - {vref} - v(level))
xswing vref ins outs biass vdds 0 ota

.control
op
let idd = -i(vdd) * 1e6
echo "idd_ua = $&idd"

alter vtu ac = 1
alter vt8 ac = 1
ac dec 100 1 10g
alter vtu ac = 0
alter vt8 ac = 0
alter itu ac = 1
alter it8 ac = 1
ac dec 100 1 10g
let tu = -1/(1-1/(2*(ac1.i(vtu)*ac2.v(inu) - ac1.v(inu)*ac2.i(vtu)) + ac1.v(inu) + ac2.i(vtu)))
let t8 = -1/(1-1/(2*(ac1.i(vt8)*ac2.v(in8) - ac1.v(in8)*ac2.i(vt8)) + ac1.v(in8) + ac2.i(vt8)))
let tu_db = db(tu)
let tu_deg = 180/pi*cph(tu)
let t8_db = db(t8)
let t8_deg = 180/pi*cph(t8)
meas ac gain_db find tu_db at=10
meas ac ugf_unity when tu_db=0
meas ac phase_unity find tu_deg when tu_db=0
meas ac ugf_x8 when t8_db=0
meas ac phase_x8 find t8_deg when t8_db=0
let pm_unity = 180 + phase_unity
let pm_x8 = 180 + phase_x8
let ugf_unity_mhz = ugf_unity / 1e6
let ugf_x8_mhz = ugf_x8 / 1e6
echo "pm_unity_deg = $&pm_unity"
echo "pm_x8_deg = $&pm_x8"
echo "ugf_unity_mhz = $&ugf_unity_mhz"
echo "ugf_x8_mhz = $&ugf_x8_mhz"

* open-loop gain over the output range, 60 dB at least
set out_low = 10
set out_high = -10
foreach step -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.25 1.3 1.35 1.4 1.45 1.5 1.55 1.6
  alter vlevel dc = $step
  op
  let out_dc = v(outs)
  set out_now = "$&out_dc"
  ac lin 1 10 10
  let open_gain = mag(v(outs) / v(ins))
  if open_gain >= 1000
    if $out_now < $out_low
      set out_low = "$out_now"
    end
    if $out_now > $out_high
      set out_high = "$out_now"
    end
  end
end
let out_low = $out_low
let out_high = $out_high
let swing = out_high - out_low
echo "out_low_v = $&out_low"
echo "out_high_v = $&out_high"
echo "swing_v = $&swing"

* input-referred noise density, read at the first and last points
noise v(outn) vinp dec 1 1k 1meg
setplot previous
let density = inoise_spectrum * 1e9
let noise_1k = density[0]
let noise_1m = density[length(density) - 1]
echo "noise_1k_nv = $&noise_1k"
echo "noise_1m_nv = $&noise_1m"
.endc
.end
