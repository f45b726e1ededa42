* a small array, its pins out of the column's order, 50 fF units
.subckt pga_array DUM F B8 A8 B4 A4 B2 A2 B1P A1P B1 A1 TOP
X0 TOP A8 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
X1 TOP F sky130_fd_pr__cap_mim_m3_1
+ w=4.85 l=4.85
X2 TOP B8 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
X3 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
Cw0 B8 untied_substrate 50f
Cw1 TOP DUM 1e-14
Cw2 A8 untied_substrate 7f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends pga_array
