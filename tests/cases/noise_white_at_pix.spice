* second check of the noise bench: no pixel or OTA noise, and at PIX white noise of 1.8e-13 V^2/Hz
* (3 mV rms held for 20 ns, 2 sigma^2 T) through one pole at 100 kHz; CDS with 2.05 us between the
* samples gives pi S f_c (1 - exp(-2 pi f_c T)) = 4.09e-8 V^2, 202 uV rms at the input

.subckt noise_pixel p m
vz p m 0
.ends

.subckt noise_ota p m
vz p m 0
.ends

.subckt noise_switch p m
vu u 0 dc 0 trrandom(2 20n 1.3n 2.1213203e-3 0)
r1 u l 1k
c1 l 0 1.5915494n
e1 p m l 0 1
.ends
