* pga_array, extracted by Magic
.subckt pga_array TOP A1 B1 A1P B1P A2 B2 A4 B4 A8 B8 F DUM
X0 TOP A1 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X1 TOP B1 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X2 TOP F sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X3 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
Cw0 A1 A1P 1.6556e-16
Cw1 A1 TOP 1.82733e-15
Cw2 A4 A8 4.8601e-16
Cw3 A8 DUM 1.55189e-14
Cw4 B1 B1P 1.6556e-16
Cw5 B1 TOP 1.82733e-15
Cw6 B4 B8 4.8601e-16
Cw7 B8 DUM 1.55189e-14
Cw8 F TOP 1.9019e-15
Cw9 DUM F 1.10445e-15
Cw10 TOP untied_substrate 1.65072e-14
Rsubstrate untied_substrate 0 1m
.ends pga_array
