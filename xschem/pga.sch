v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -1200 -600 0 0 {name=MSA1
W=w_in1
L=l_switch
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} -1180 -630 0 1 {name=l1 sig_type=std_logic lab=PIX}
C {devices/lab_pin.sym} -1220 -600 0 0 {name=l2 sig_type=std_logic lab=S1[0]}
C {devices/lab_pin.sym} -1180 -570 0 1 {name=l3 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} -1180 -600 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -1200 -450 0 0 {name=MPA1
W=w_park
L=l_switch
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} -1180 -480 0 1 {name=l5 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} -1220 -450 0 0 {name=l6 sig_type=std_logic lab=P1[0]}
C {devices/lab_pin.sym} -1180 -420 0 1 {name=l7 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -1180 -450 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -1000 -600 0 0 {name=MSA1P
W=w_in1p
L=l_switch
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} -980 -630 0 1 {name=l9 sig_type=std_logic lab=PIX}
C {devices/lab_pin.sym} -1020 -600 0 0 {name=l10 sig_type=std_logic lab=S1[1]}
C {devices/lab_pin.sym} -980 -570 0 1 {name=l11 sig_type=std_logic lab=A1P}
C {devices/lab_pin.sym} -980 -600 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -1000 -450 0 0 {name=MPA1P
W=w_park
L=l_switch
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} -980 -480 0 1 {name=l13 sig_type=std_logic lab=A1P}
C {devices/lab_pin.sym} -1020 -450 0 0 {name=l14 sig_type=std_logic lab=P1[1]}
C {devices/lab_pin.sym} -980 -420 0 1 {name=l15 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -980 -450 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -800 -600 0 0 {name=MSA2
W=w_in2
L=l_switch
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} -780 -630 0 1 {name=l17 sig_type=std_logic lab=PIX}
C {devices/lab_pin.sym} -820 -600 0 0 {name=l18 sig_type=std_logic lab=S1[2]}
C {devices/lab_pin.sym} -780 -570 0 1 {name=l19 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} -780 -600 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -800 -450 0 0 {name=MPA2
W=w_park
L=l_switch
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} -780 -480 0 1 {name=l21 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} -820 -450 0 0 {name=l22 sig_type=std_logic lab=P1[2]}
C {devices/lab_pin.sym} -780 -420 0 1 {name=l23 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -780 -450 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -600 -600 0 0 {name=MSA4
W=w_in4
L=l_switch
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} -580 -630 0 1 {name=l25 sig_type=std_logic lab=PIX}
C {devices/lab_pin.sym} -620 -600 0 0 {name=l26 sig_type=std_logic lab=S1[3]}
C {devices/lab_pin.sym} -580 -570 0 1 {name=l27 sig_type=std_logic lab=A4}
C {devices/lab_pin.sym} -580 -600 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -600 -450 0 0 {name=MPA4
W=w_park
L=l_switch
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} -580 -480 0 1 {name=l29 sig_type=std_logic lab=A4}
C {devices/lab_pin.sym} -620 -450 0 0 {name=l30 sig_type=std_logic lab=P1[3]}
C {devices/lab_pin.sym} -580 -420 0 1 {name=l31 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -580 -450 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -400 -600 0 0 {name=MSA8
W=w_in8
L=l_switch
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} -380 -630 0 1 {name=l33 sig_type=std_logic lab=PIX}
C {devices/lab_pin.sym} -420 -600 0 0 {name=l34 sig_type=std_logic lab=S1[4]}
C {devices/lab_pin.sym} -380 -570 0 1 {name=l35 sig_type=std_logic lab=A8}
C {devices/lab_pin.sym} -380 -600 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -400 -450 0 0 {name=MPA8
W=w_park
L=l_switch
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} -380 -480 0 1 {name=l37 sig_type=std_logic lab=A8}
C {devices/lab_pin.sym} -420 -450 0 0 {name=l38 sig_type=std_logic lab=P1[4]}
C {devices/lab_pin.sym} -380 -420 0 1 {name=l39 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -380 -450 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -1200 -200 0 0 {name=MSB1
W=w_in1
L=l_switch
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} -1180 -230 0 1 {name=l41 sig_type=std_logic lab=PIX}
C {devices/lab_pin.sym} -1220 -200 0 0 {name=l42 sig_type=std_logic lab=S2[0]}
C {devices/lab_pin.sym} -1180 -170 0 1 {name=l43 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} -1180 -200 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -1200 -50 0 0 {name=MPB1
W=w_park
L=l_switch
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} -1180 -80 0 1 {name=l45 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} -1220 -50 0 0 {name=l46 sig_type=std_logic lab=P2[0]}
C {devices/lab_pin.sym} -1180 -20 0 1 {name=l47 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -1180 -50 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -1000 -200 0 0 {name=MSB1P
W=w_in1p
L=l_switch
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} -980 -230 0 1 {name=l49 sig_type=std_logic lab=PIX}
C {devices/lab_pin.sym} -1020 -200 0 0 {name=l50 sig_type=std_logic lab=S2[1]}
C {devices/lab_pin.sym} -980 -170 0 1 {name=l51 sig_type=std_logic lab=B1P}
C {devices/lab_pin.sym} -980 -200 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -1000 -50 0 0 {name=MPB1P
W=w_park
L=l_switch
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} -980 -80 0 1 {name=l53 sig_type=std_logic lab=B1P}
C {devices/lab_pin.sym} -1020 -50 0 0 {name=l54 sig_type=std_logic lab=P2[1]}
C {devices/lab_pin.sym} -980 -20 0 1 {name=l55 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -980 -50 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -800 -200 0 0 {name=MSB2
W=w_in2
L=l_switch
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} -780 -230 0 1 {name=l57 sig_type=std_logic lab=PIX}
C {devices/lab_pin.sym} -820 -200 0 0 {name=l58 sig_type=std_logic lab=S2[2]}
C {devices/lab_pin.sym} -780 -170 0 1 {name=l59 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} -780 -200 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -800 -50 0 0 {name=MPB2
W=w_park
L=l_switch
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} -780 -80 0 1 {name=l61 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} -820 -50 0 0 {name=l62 sig_type=std_logic lab=P2[2]}
C {devices/lab_pin.sym} -780 -20 0 1 {name=l63 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -780 -50 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -600 -200 0 0 {name=MSB4
W=w_in4
L=l_switch
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} -580 -230 0 1 {name=l65 sig_type=std_logic lab=PIX}
C {devices/lab_pin.sym} -620 -200 0 0 {name=l66 sig_type=std_logic lab=S2[3]}
C {devices/lab_pin.sym} -580 -170 0 1 {name=l67 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} -580 -200 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -600 -50 0 0 {name=MPB4
W=w_park
L=l_switch
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} -580 -80 0 1 {name=l69 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} -620 -50 0 0 {name=l70 sig_type=std_logic lab=P2[3]}
C {devices/lab_pin.sym} -580 -20 0 1 {name=l71 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -580 -50 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -400 -200 0 0 {name=MSB8
W=w_in8
L=l_switch
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l73 sig_type=std_logic lab=PIX}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l74 sig_type=std_logic lab=S2[4]}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l75 sig_type=std_logic lab=B8}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -400 -50 0 0 {name=MPB8
W=w_park
L=l_switch
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} -380 -80 0 1 {name=l77 sig_type=std_logic lab=B8}
C {devices/lab_pin.sym} -420 -50 0 0 {name=l78 sig_type=std_logic lab=P2[4]}
C {devices/lab_pin.sym} -380 -20 0 1 {name=l79 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -380 -50 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -600 0 0 {name=CA1 model=cap_mim_m3_1 W=w_cap L=l_cap MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -630 0 1 {name=l81 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 100 -570 0 1 {name=l82 sig_type=std_logic lab=A1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -600 0 0 {name=CA1P model=cap_mim_m3_1 W=w_cap L=l_cap MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 -630 0 1 {name=l83 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 250 -570 0 1 {name=l84 sig_type=std_logic lab=A1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -600 0 0 {name=CA2[1:0] model=cap_mim_m3_1 W=w_cap L=l_cap MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -630 0 1 {name=l85 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 400 -570 0 1 {name=l86 sig_type=std_logic lab=A2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 -600 0 0 {name=CA4[3:0] model=cap_mim_m3_1 W=w_cap L=l_cap MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 -630 0 1 {name=l87 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 550 -570 0 1 {name=l88 sig_type=std_logic lab=A4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -600 0 0 {name=CA8[7:0] model=cap_mim_m3_1 W=w_cap L=l_cap MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -630 0 1 {name=l89 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 700 -570 0 1 {name=l90 sig_type=std_logic lab=A8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -300 0 0 {name=CB1 model=cap_mim_m3_1 W=w_cap L=l_cap MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -330 0 1 {name=l91 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 100 -270 0 1 {name=l92 sig_type=std_logic lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -300 0 0 {name=CB1P model=cap_mim_m3_1 W=w_cap L=l_cap MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 -330 0 1 {name=l93 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 250 -270 0 1 {name=l94 sig_type=std_logic lab=B1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -300 0 0 {name=CB2[1:0] model=cap_mim_m3_1 W=w_cap L=l_cap MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -330 0 1 {name=l95 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 400 -270 0 1 {name=l96 sig_type=std_logic lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 -300 0 0 {name=CB4[3:0] model=cap_mim_m3_1 W=w_cap L=l_cap MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 -330 0 1 {name=l97 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 550 -270 0 1 {name=l98 sig_type=std_logic lab=B4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -300 0 0 {name=CB8[7:0] model=cap_mim_m3_1 W=w_cap L=l_cap MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -330 0 1 {name=l99 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l100 sig_type=std_logic lab=B8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -600 0 0 {name=CF model=cap_mim_m3_1 W=w_cap L=l_cap MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -630 0 1 {name=l101 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 900 -570 0 1 {name=l102 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -300 0 0 {name=CL[5:0] model=cap_mim_m3_1 W=w_cap L=l_cap MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -330 0 1 {name=l103 sig_type=std_logic lab=SHO}
C {devices/lab_pin.sym} 1300 -270 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -300 0 0 {name=MINIT
W=w_init
L=l_init
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l105 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l106 sig_type=std_logic lab=INIT}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l107 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1100 -300 0 0 {name=MSH
W=w_hold
L=l_switch
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l109 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l110 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l111 sig_type=std_logic lab=SHO}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {ota.sym} 900 100 0 0 {name=xota}
C {devices/lab_pin.sym} 820 60 0 0 {name=l113 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 820 140 0 0 {name=l114 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 1000 100 0 1 {name=l115 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 880 0 0 0 {name=l116 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 900 20 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 180 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -1600 -700 0 0 {name=p1 lab=PIX}
C {devices/ipin.sym} -1600 -660 0 0 {name=p2 lab=VREF}
C {devices/opin.sym} -1600 -620 0 0 {name=p3 lab=OUT}
C {devices/opin.sym} -1600 -580 0 0 {name=p4 lab=SHO}
C {devices/ipin.sym} -1600 -540 0 0 {name=p5 lab=S1[4:0]}
C {devices/ipin.sym} -1600 -500 0 0 {name=p6 lab=S2[4:0]}
C {devices/ipin.sym} -1600 -460 0 0 {name=p7 lab=P1[4:0]}
C {devices/ipin.sym} -1600 -420 0 0 {name=p13 lab=P2[4:0]}
C {devices/ipin.sym} -1600 -380 0 0 {name=p8 lab=INIT}
C {devices/ipin.sym} -1600 -340 0 0 {name=p9 lab=SH}
C {devices/ipin.sym} -1600 -300 0 0 {name=p10 lab=IBIAS}
C {devices/iopin.sym} -1600 -260 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -1600 -220 0 0 {name=p12 lab=VSS}
