* pixel: gain at x1 and x8 and carry-over at x8 through the pixel stand-in, with the operation table's timing
.include $ROOT/xschem/ota_sizes.spice
.include $ROOT/benches/pixel_standin.spice
.include $ROOT/build/control/pixel.spice

vdd vdd 0 {vdd}
vref vref 0 {vref}
ibias vdd ibias 0.5u
vpix vpix 0 3.7
xpixel FD vpix PIX 0 pixel_standin
xpga PIX vref out sho S1[4] S1[3] S1[2] S1[1] S1[0] S2[4] S2[3] S2[2] S2[1] S2[0]
+ P1[4] P1[3] P1[2] P1[1] P1[0] P2[4] P2[3] P2[2] P2[1] P2[0] INIT SH ibias vdd 0 pga

* a second stand-in off the bus, whose swept gate gives the level that the bus settles to at each gate level
vgate gate 0 3.54
xsettled gate vpix settled 0 pixel_standin

.control
set wr_vecnames
set wr_singlescale
dc vgate 1.9 3.7 10m
wrdata pixel_levels.data v(settled)
tran 0.2n $&tstop 0 1n
wrdata pixel.data v(out) v(sho) v(pix)
.endc
.end
