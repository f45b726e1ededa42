* a column netlist cut down to its pga subcircuit's capacitors, three switches and the OTA
.subckt pga PIX VREF OUT SHO S1[4] S1[3] S1[2] S1[1] S1[0] S2[4] S2[3] S2[2] S2[1] S2[0] P1[4] P1[3] P1[2] P1[1] P1[0] P2[4] P2[3] P2[2] P2[1] P2[0] INIT SH IBIAS VDD VSS
*.PININFO PIX:I VREF:I OUT:O SHO:O S1[4:0]:I S2[4:0]:I P1[4:0]:I P2[4:0]:I INIT:I SH:I IBIAS:I VDD:B VSS:B
XMSA8 PIX S1[4] A8 VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476190476 nrs=0.690476190476 sa=0 sb=0 sd=0 mult=1 m=1
XMPB8 B8 P2[4] VREF VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476190476 nrs=0.690476190476 sa=0 sb=0 sd=0 mult=1 m=1
XCA1 SUM A1 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCA1P SUM A1P sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCA2[1] SUM A2 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCA2[0] SUM A2 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCA4[3] SUM A4 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCA4[2] SUM A4 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCA4[1] SUM A4 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCA4[0] SUM A4 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCA8[7] SUM A8 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCA8[6] SUM A8 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCA8[5] SUM A8 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCA8[4] SUM A8 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCA8[3] SUM A8 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCA8[2] SUM A8 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCA8[1] SUM A8 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCA8[0] SUM A8 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCB1 SUM B1 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCB1P SUM B1P sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCB2[1] SUM B2 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCB2[0] SUM B2 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCB4[3] SUM B4 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCB4[2] SUM B4 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCB4[1] SUM B4 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCB4[0] SUM B4 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCB8[7] SUM B8 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCB8[6] SUM B8 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCB8[5] SUM B8 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCB8[4] SUM B8 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCB8[3] SUM B8 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCB8[2] SUM B8 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCB8[1] SUM B8 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCB8[0] SUM B8 sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCF SUM OUT sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCL[1] SHO VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XCL[0] SHO VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=6.2 MF=1 m=1
XMINIT OUT INIT SUM VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476190476 nrs=0.690476190476 sa=0 sb=0 sd=0 mult=1 m=1
XMSH OUT SH SHO VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476190476 nrs=0.690476190476 sa=0 sb=0 sd=0 mult=1 m=1
xota VREF SUM OUT IBIAS VDD VSS ota
.ends
.subckt ota INP INN OUT IBIAS VDD VSS
rload OUT VSS 1meg
.ends
