* mismatch: two-point slopes of side b against side a at every gain, one run a sample
.include $ROOT/xschem/ota_sizes.spice
.include $ROOT/build/control/mismatch.spice

vdd vdd 0 {vdd}
vref vref 0 {vref}
ibias vdd ibias 0.5u
xpga PIX vref out sho S1[4] S1[3] S1[2] S1[1] S1[0] S2[4] S2[3] S2[2] S2[1] S2[0]
+ P1[4] P1[3] P1[2] P1[1] P1[0] P2[4] P2[3] P2[2] P2[1] P2[0] INIT SH ibias vdd 0 pga

.control
tran 0.2n $&tstop 0 1n
set wr_vecnames
set wr_singlescale
wrdata mismatch.data v(out) v(sho)
.endc
.end
