* single RC column for the settle bench
.param resistance = 10k
.param capacitance = 10p
.param slower = 1.5

.subckt pga PIX VREF OUT SHO S1[4] S1[3] S1[2] S1[1] S1[0] S2[4] S2[3] S2[2] S2[1] S2[0]
+ P1[4] P1[3] P1[2] P1[1] P1[0] P2[4] P2[3] P2[2] P2[1] P2[0] INIT SH IBIAS VDD VSS

* 1 V step when S2[4] crosses mid-rail
bstep STEP VSS v = v(VREF) + 0.5 * (1 + tanh((v(S2[4]) - 1.65) / 0.01))

* the x16 transfer also raises S2[0], which makes the resistor slower times larger
bfilter STEP OUT i = (v(STEP) - v(OUT)) / ({resistance} * (1 + ({slower} - 1) * 0.5 * (1 + tanh((v(S2[0]) - 1.65) / 0.01))))
cload OUT VSS {capacitance}

vsho SHO VSS 0
vbias IBIAS VSS 0
.ends
