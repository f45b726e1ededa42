# a faulty copy of the paper's parameters for the tests: cf is negative
# The noise parameters of "A pipeline row operation method of CMOS image sensors",
# section 5, as listed under its Fig. 8. Units are SI.

[network]
rs1 = 50e3          # R_s1 and R_s2
gm_sf = 100e-6
gm_ota = 22e-6
# the text gives K_f as 2.5 nV^2/Hz, which reads as K_f/f = 2.5e-9 V^2/Hz at 1 Hz
kf = 2.5e-9
gamma = 1.0
cl = 200e-15
cb = 5.5e-12
cf = -40e-15
# the paper names no temperature, so 27 C is taken
temperature = 300.15
ota_factor = 1.0
ota_flicker = 0.0
ota_exponent = 1.0
pixel_exponent = 1.0

# sample interval T_s of equation (8)
[modes]
pipelined = 1.25e-6
conventional = 0.62e-6

# C_in from 40 fF to 640 fF in steps of C_f, so the gain is C_in / C_f
[gains]
largest = 16
