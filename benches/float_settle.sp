* float_settle: S2 held off, so OUT after S1 opens settles with every group floating, one code at a time
.include $ROOT/xschem/ota_sizes.spice
.include $ROOT/build/control/float_settle.spice

vdd vdd 0 {vdd}
vref vref 0 {vref}
ibias vdd ibias 0.5u
* S2[4:0] tied low in place of their sources
xpga PIX vref out sho S1[4] S1[3] S1[2] S1[1] S1[0] 0 0 0 0 0
+ P1[4] P1[3] P1[2] P1[1] P1[0] P2[4] P2[3] P2[2] P2[1] P2[0] INIT SH ibias vdd 0 pga

.control
tran 0.2n $&tstop 0 1n
set wr_vecnames
set wr_singlescale
wrdata float_settle.data v(out)
.endc
.end
