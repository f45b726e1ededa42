v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -160 100 -160 {}
L 4 100 -160 100 160 {}
L 4 100 160 -100 160 {}
L 4 -100 160 -100 -160 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -80 -100 -80 {}
L 4 100 -120 120 -120 {}
L 4 100 -80 120 -80 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 -120 120 -100 120 {}
L 4 -40 -180 -40 -160 {}
L 4 40 -180 40 -160 {}
L 4 40 160 40 180 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=PIX dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VREF dir=in}
B 5 117.5 -122.5 122.5 -117.5 {name=OUT dir=out}
B 5 117.5 -82.5 122.5 -77.5 {name=SHO dir=out}
B 5 -122.5 -22.5 -117.5 -17.5 {name=S1[4:0] dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=S2[4:0] dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=P1[4:0] dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=P2[4:0] dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=INIT dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=SH dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=IBIAS dir=in}
B 5 -42.5 -182.5 -37.5 -177.5 {name=VDD dir=inout}
B 5 37.5 177.5 42.5 182.5 {name=VSS dir=inout}
T {PIX} -95 -127 0 0 0.2 0.2 {}
T {VREF} -95 -87 0 0 0.2 0.2 {}
T {OUT} 95 -127 0 1 0.2 0.2 {}
T {SHO} 95 -87 0 1 0.2 0.2 {}
T {S1[4:0]} -95 -27 0 0 0.2 0.2 {}
T {S2[4:0]} -95 -7 0 0 0.2 0.2 {}
T {P1[4:0]} -95 13 0 0 0.2 0.2 {}
T {P2[4:0]} -95 33 0 0 0.2 0.2 {}
T {INIT} -95 53 0 0 0.2 0.2 {}
T {SH} -95 73 0 0 0.2 0.2 {}
T {IBIAS} -95 113 0 0 0.2 0.2 {}
T {VDD} -45 -155 0 0 0.2 0.2 {}
T {VSS} 35 140 0 0 0.2 0.2 {}
T {@symname} -30 -6 0 0 0.3 0.3 {}
T {@name} 60 -180 0 0 0.2 0.2 {}
