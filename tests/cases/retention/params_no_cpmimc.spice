* capacitor parameters without the perimeter term
.param
+ camimc=  2.00e-15  ; Units: farad/micrometer^2
