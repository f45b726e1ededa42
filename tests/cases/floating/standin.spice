* capacitor array of plain capacitors for the floating-group bench
.param unit = 40f
.param bottom = 4f
.param top_dum = 6f
.param top_ground = 3f
.param a1_a8 = 0
.param b1_a8 = 0
.param f_a8 = 0
.param a1_extra = 0
.param a1p_extra = 0
.param a2_extra = 0
.param a4_extra = 0
.param a8_extra = 0

.subckt pga_array TOP A1 B1 A1P B1P A2 B2 A4 B4 A8 B8 F DUM
* top plate
ca1 TOP A1 {unit+a1_extra}
cb1 TOP B1 {unit}
ca1p TOP A1P {unit+a1p_extra}
cb1p TOP B1P {unit}
ca2 TOP A2 {2*unit+a2_extra}
cb2 TOP B2 {2*unit}
ca4 TOP A4 {4*unit+a4_extra}
cb4 TOP B4 {4*unit}
ca8 TOP A8 {8*unit+a8_extra}
cb8 TOP B8 {8*unit}
cf TOP F {unit}
ctd TOP DUM {top_dum}
ctg TOP 0 {top_ground}

* bottom plates to ground
cga1 A1 0 {bottom}
cgb1 B1 0 {bottom}
cga1p A1P 0 {bottom}
cgb1p B1P 0 {bottom}
cga2 A2 0 {2*bottom}
cgb2 B2 0 {2*bottom}
cga4 A4 0 {4*bottom}
cgb4 B4 0 {4*bottom}
cga8 A8 0 {8*bottom}
cgb8 B8 0 {8*bottom}
cgf F 0 {bottom}

* couplings into the floating A8
cxa1 A1 A8 {a1_a8}
cxb1 B1 A8 {b1_a8}
cxf F A8 {f_a8}
.ends
