* stand-in multiplier with a pole at 3 MHz when Vw = 3.3 V and a flat response when Vw = 0 V
.subckt multiplier VDD VSS VW VIN VREF OUT
Gin 0 POLE VIN VREF 1m
Rpole POLE 0 1k
Cpole POLE 0 53.05p
Bout OUT 0 I = 10u*(v(VW)/3.3*v(POLE) + (1 - v(VW)/3.3)*v(VIN, VREF))
.ends multiplier
