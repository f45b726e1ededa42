* pga_array, extracted by Magic
.subckt pga_array TOP A1 B1 A1P B1P A2 B2 A4 B4 A8 B8 F DUM
X0 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X1 TOP B8 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X2 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X3 TOP B8 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X4 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X5 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X6 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X7 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X8 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X9 TOP F sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X10 TOP A8 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X11 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=1 w=3
X12 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X13 TOP B4 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X14 TOP A8 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X15 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=1 w=3
X16 TOP B1P sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X17 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X18 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X19 TOP A8 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X20 TOP B2 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X21 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X22 TOP A8 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X23 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X24 TOP A2 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X25 TOP A4 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X26 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X27 TOP A8 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X28 TOP B8 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X29 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X30 TOP B8 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X31 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X32 TOP A1 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X33 TOP A8 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X34 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X35 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X36 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X37 TOP B2 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X38 TOP B4 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X39 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X40 TOP A8 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X41 TOP B4 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X42 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X43 TOP B8 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X44 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X45 TOP B4 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X46 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X47 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X48 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X49 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X50 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X51 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X52 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X53 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=1 w=3
X54 TOP B1 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X55 TOP A4 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X56 TOP A4 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X57 TOP A8 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X58 TOP A1P sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X59 TOP A4 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X60 TOP A2 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X61 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X62 TOP B8 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X63 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=1 w=3
X64 TOP B8 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X65 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X66 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
X67 TOP B8 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=3
X68 DUM DUM sky130_fd_pr__cap_mim_m3_1 l=6.2 w=1
Cw0 A1 A1P 1.643e-16
Cw1 A1 DUM 1.38584e-15
Cw2 A1 TOP 1.82728e-15
Cw3 A1 untied_substrate 7.2562e-16
Cw4 A1P A2 1.6651e-16
Cw5 A1P DUM 3.183e-15
Cw6 A1P TOP 1.87233e-15
Cw7 A1P untied_substrate 8.1914e-16
Cw8 A2 A4 2.7468e-16
Cw9 A2 DUM 5.82087e-15
Cw10 A2 TOP 3.75816e-15
Cw11 A2 untied_substrate 1.775e-15
Cw12 A4 A8 4.6137e-16
Cw13 A4 DUM 9.78779e-15
Cw14 A4 TOP 7.52993e-15
Cw15 A4 untied_substrate 3.98318e-15
Cw16 A8 DUM 1.55069e-14
Cw17 A8 TOP 1.50815e-14
Cw18 A8 untied_substrate 9.96662e-15
Cw19 B1 B1P 1.643e-16
Cw20 B1 DUM 1.38584e-15
Cw21 B1 TOP 1.82728e-15
Cw22 B1 untied_substrate 7.2562e-16
Cw23 B1P B2 1.6651e-16
Cw24 B1P DUM 3.183e-15
Cw25 B1P TOP 1.87233e-15
Cw26 B1P untied_substrate 8.1914e-16
Cw27 B2 B4 2.7468e-16
Cw28 B2 DUM 5.82087e-15
Cw29 B2 TOP 3.75816e-15
Cw30 B2 untied_substrate 1.775e-15
Cw31 B4 B8 4.6137e-16
Cw32 B4 DUM 9.78779e-15
Cw33 B4 TOP 7.52993e-15
Cw34 B4 untied_substrate 3.98318e-15
Cw35 B8 DUM 1.55069e-14
Cw36 B8 TOP 1.50815e-14
Cw37 B8 untied_substrate 9.96662e-15
Cw38 DUM F 1.10445e-15
Cw39 DUM TOP 7.04216e-15
Cw40 DUM untied_substrate 3.68009e-14
Cw41 F TOP 1.9019e-15
Cw42 F untied_substrate 8.5213e-16
Cw43 TOP untied_substrate 1.6667e-14
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends pga_array
