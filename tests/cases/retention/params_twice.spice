* capacitor parameters with the area term set twice
.param
+ camimc=  2.00e-15  ; Units: farad/micrometer^2
+ camimc=  4.00e-15  ; Units: farad/micrometer^2
+ cpmimc = 0.19e-15 ; Units: farad/micrometer
