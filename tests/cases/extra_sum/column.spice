* a column netlist cut down to what the copy needs
.subckt ota INP INN OUT IBIAS VDD VSS
rload OUT VSS 1meg
.ends
.subckt pga PIX VREF OUT SHO INIT VDD VSS
xota VREF SUM OUT IBIAS VDD VSS ota
cin PIX SUM 320f
.ends
