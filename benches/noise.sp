* noise: input-referred noise after CDS at x8 through the pixel stand-in, from noise sources sized at each corner
.include $ROOT/xschem/ota_sizes.spice
.include $ROOT/benches/pixel_standin.spice
.include $ROOT/build/control/noise.spice
.include noise_sources.spice

vdd vdd 0 {vdd}
vref vref0 0 {vref}
ibias vdd ibias 0.5u
vpix vpix 0 3.7

* pixel noise at the stand-in's gate, the input switch's sampled noise in series with PIX, the OTA's at VREF
xnpixel gate FD noise_pixel
xpixel gate vpix bus 0 pixel_standin
xnswitch PIX bus noise_switch
xnota vref vref0 noise_ota
xpga PIX vref out sho S1[4] S1[3] S1[2] S1[1] S1[0] S2[4] S2[3] S2[2] S2[1] S2[0]
+ P1[4] P1[3] P1[2] P1[1] P1[0] P2[4] P2[3] P2[2] P2[1] P2[0] INIT SH ibias vdd 0 pga

.control
set wr_vecnames
set wr_singlescale
tran 0.2n $&tstop 0 2n
wrdata noise.data v(sho)
.endc
.end
