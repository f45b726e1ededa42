* pixel source follower and column bus for the benches
.subckt pixel_standin fd vpix bus vss
XM1 vpix fd source vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1.18 nf=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 nrd=0.245762711864 nrs=0.245762711864 sa=0 sb=0 sd=0 mult=1 m=1
Rwire source bus 2.3k
Cbus bus vss 5.5p

* sink on the bus end of the wire, where the column current source sits beside the amplifier
Isink bus vss 15u
.ends
