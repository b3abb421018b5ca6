* capacitor parameters written as the kit writes them, with unequal values
.param
+ camimc=  3.00e-15  ; Units: farad/micrometer^2
+ cpmimc = 0.5e-15 ; Units: farad/micrometer
