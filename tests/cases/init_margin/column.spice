* a cut of the column for the init_margin study
.subckt pga PIX VREF OUT SHO S1[1] S1[0] S2[1] S2[0] P1[1] P1[0] P2[1] P2[0] INIT SH IBIAS VDD VSS
XMINIT OUT INIT SUM VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1
xota VREF SUM OUT IBIAS VDD VSS ota
XCF SUM OUT sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1
.ends
