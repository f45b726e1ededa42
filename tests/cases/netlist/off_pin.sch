v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=MP
W=w_p
L=l_p
nf=nf_p
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=MN
W=w_n
L=l_n
nf=nf_n
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 60 0 0 {name=C1 model=cap_mim_m3_1 W=w_c L=l_c MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l4 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -20 60 0 0 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 35 0 1 {name=l6 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 60 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 90 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 30 0 1 {name=l9 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 100 90 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -120 -160 0 0 {name=p1 lab=A}
C {devices/opin.sym} 120 -160 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} 120 -200 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 120 160 0 0 {name=p4 lab=VSS}
