* supply: mean supply current of one column over a line, IBIAS included
.include $ROOT/xschem/ota_sizes.spice
.include $ROOT/build/control/supply.spice

vdd vdd 0 {vdd}
vref vref 0 {vref}
ibias vdd ibias 0.5u
xpga PIX vref out sho S1[4] S1[3] S1[2] S1[1] S1[0] S2[4] S2[3] S2[2] S2[1] S2[0]
+ P1[4] P1[3] P1[2] P1[1] P1[0] P2[4] P2[3] P2[2] P2[1] P2[0] INIT SH ibias vdd 0 pga

.control
tran 1n $&tstop 0 2n
let start = 3 * tline
let end = 4 * tline
meas tran idd_avg avg i(vdd) from=$&start to=$&end
let idd = -idd_avg * 1e6
echo "idd_ua = $&idd"
.endc
.end
