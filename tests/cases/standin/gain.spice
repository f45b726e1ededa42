* ideal switched-capacitor column for the gain bench
.param cf = 40f
.param sense = 1
.param dark = 0

.subckt pga PIX VREF OUT SHO S1[4] S1[3] S1[2] S1[1] S1[0] S2[4] S2[3] S2[2] S2[1] S2[0]
+ P1[4] P1[3] P1[2] P1[1] P1[0] P2[4] P2[3] P2[2] P2[1] P2[0] INIT SH IBIAS VDD VSS
.model ideal sw vt=1.65 vh=0 ron=100 roff=1e15
* roff of 1e12 leaks picoamps through the floating plates onto SUM, which
* drifts OUT by about 0.1 mV a line

* side a
sina0 PIX A0 S1[0] VSS ideal
sina1 PIX A1 S1[1] VSS ideal
sina2 PIX A2 S1[2] VSS ideal
sina3 PIX A3 S1[3] VSS ideal
sina4 PIX A4 S1[4] VSS ideal
sparka0 A0 VREF P1[0] VSS ideal
sparka1 A1 VREF P1[1] VSS ideal
sparka2 A2 VREF P1[2] VSS ideal
sparka3 A3 VREF P1[3] VSS ideal
sparka4 A4 VREF P1[4] VSS ideal
ca0 SUM A0 40f
ca1 SUM A1 40f
ca2 SUM A2 80f
ca3 SUM A3 160f
ca4 SUM A4 320f

* side b
sinb0 PIX B0 S2[0] VSS ideal
sinb1 PIX B1 S2[1] VSS ideal
sinb2 PIX B2 S2[2] VSS ideal
sinb3 PIX B3 S2[3] VSS ideal
sinb4 PIX B4 S2[4] VSS ideal
sparkb0 B0 VREF P2[0] VSS ideal
sparkb1 B1 VREF P2[1] VSS ideal
sparkb2 B2 VREF P2[2] VSS ideal
sparkb3 B3 VREF P2[3] VSS ideal
sparkb4 B4 VREF P2[4] VSS ideal
cb0 SUM B0 40f
cb1 SUM B1 40f
cb2 SUM B2 80f
cb3 SUM B3 160f
cb4 SUM B4 320f

* amplifier
cfeedback SUM OUT {cf}
sinit OUT SUM INIT VSS ideal
eamp OUT VSS VREF SUM 1e5

* sample and hold
* sense = -1 inverts SHO around VREF, and dark adds an offset only while S/H is
* low, so it lands in S and not in R
shold OUT HOLD SH VSS ideal
chold HOLD VSS 200f
bsho SHO VSS v = v(VREF) + {sense} * (v(HOLD) - v(VREF)) + {dark} * (1 - v(SH) / 3.3)

vbias IBIAS VSS 0
.ends
