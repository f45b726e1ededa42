* known branch currents for the supply bench
.param steady = 1meg
.param held = 330k
.param returned = 0

.subckt pga PIX VREF OUT SHO S1[4] S1[3] S1[2] S1[1] S1[0] S2[4] S2[3] S2[2] S2[1] S2[0]
+ P1[4] P1[3] P1[2] P1[1] P1[0] P2[4] P2[3] P2[2] P2[1] P2[0] INIT SH IBIAS VDD VSS
.model ideal sw vt=1.65 vh=0 ron=1m roff=1e15

rsteady VDD VSS {steady}

* drawn only while S/H is high
shold VDD HELD SH VSS ideal
rheld HELD VSS {held}

* returned into VDD
ireturned VSS VDD {returned}

vbias IBIAS VSS 0
vout OUT VSS 0
vsho SHO VSS 0
.ends
