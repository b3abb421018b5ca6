* capacitor parameters with a garbled area term
.param
+ camimc=  2.00f  ; Units: farad/micrometer^2
+ cpmimc = 0.19e-15 ; Units: farad/micrometer
