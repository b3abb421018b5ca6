* stand-in multiplier with one pole at pole_hz, which the test sets
.subckt multiplier VDD VSS VW VIN VREF OUT
Gin 0 POLE VIN VREF 1m
Rpole POLE 0 {1/(2*3.141592653589793*1p*pole_hz)}
Cpole POLE 0 1p
Gout OUT 0 POLE 0 10u
.ends multiplier
