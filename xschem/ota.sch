v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -400 0 0 {name=M7
W=w_load
L=l_load
nf=1
mult=m_load
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l1 sig_type=std_logic lab=Y1}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l2 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -400 0 0 {name=M8
W=w_load
L=l_load
nf=1
mult=m_load
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l5 sig_type=std_logic lab=Y2}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l6 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -250 0 0 {name=M9
W=w_load_cascode
L=l_load_cascode
nf=1
mult=m_load_cascode
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l9 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l10 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l11 sig_type=std_logic lab=Y1}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -250 0 0 {name=M10
W=w_load_cascode
L=l_load_cascode
nf=1
mult=m_load_cascode
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l13 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l14 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l15 sig_type=std_logic lab=Y2}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -100 0 0 {name=M3
W=w_cascode
L=l_cascode
nf=1
mult=m_cascode
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l17 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l18 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l19 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -100 0 0 {name=M4
W=w_cascode
L=l_cascode
nf=1
mult=m_cascode
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l21 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l22 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l23 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 50 0 0 {name=M1
W=w_pair
L=l_pair
nf=1
mult=m_pair
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 220 20 0 1 {name=l25 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 180 50 0 0 {name=l26 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 220 80 0 1 {name=l27 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 220 50 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 50 0 0 {name=M2
W=w_pair
L=l_pair
nf=1
mult=m_pair
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 520 20 0 1 {name=l29 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 480 50 0 0 {name=l30 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 520 80 0 1 {name=l31 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 520 50 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 350 200 0 0 {name=M5
W=w_unit
L=l_unit
nf=1
mult=tail_units
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 370 170 0 1 {name=l33 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 330 200 0 0 {name=l34 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 370 230 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 370 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -400 0 0 {name=MP1
W=w_divider
L=l_divider
nf=1
mult=m_divider
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} -380 -370 0 1 {name=l37 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l38 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -380 -430 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -380 -400 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -150 -400 0 0 {name=MP2
W=w_divider
L=l_divider
nf=1
mult=m_divider
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} -130 -370 0 1 {name=l41 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} -170 -400 0 0 {name=l42 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -130 -430 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -130 -400 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -150 -150 0 0 {name=MN3
W=w_replica
L=l_replica
nf=1
mult=m_replica
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} -130 -180 0 1 {name=l45 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} -170 -150 0 0 {name=l46 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} -130 -120 0 1 {name=l47 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -130 -150 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -150 0 0 0 {name=MN4
W=w_drop
L=l_drop
nf=1
mult=m_drop
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} -130 -30 0 1 {name=l49 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -170 0 0 0 {name=l50 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} -130 30 0 1 {name=l51 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} -130 0 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 200 0 0 {name=MB1
W=w_unit
L=l_unit
nf=1
mult=m_unit
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} -380 170 0 1 {name=l53 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -420 200 0 0 {name=l54 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -380 230 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 200 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -650 200 0 0 {name=MB0
W=w_unit
L=l_unit
nf=1
mult=m_unit
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} -630 170 0 1 {name=l57 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -670 200 0 0 {name=l58 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -630 230 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -630 200 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -150 200 0 0 {name=MB2
W=w_unit
L=l_unit
nf=1
mult=m_unit
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} -130 170 0 1 {name=l61 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} -170 200 0 0 {name=l62 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -130 230 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -130 200 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 -100 0 0 {name=C1 model=cap_mim_m3_1 W=w_comp L=l_comp MF=m_comp spiceprefix=X}
C {devices/lab_pin.sym} 750 -130 0 1 {name=l65 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 750 -70 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -900 -500 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -900 -460 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 900 -420 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -900 -380 0 0 {name=p4 lab=IBIAS}
C {devices/iopin.sym} 900 -340 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 900 -300 0 0 {name=p6 lab=VSS}
