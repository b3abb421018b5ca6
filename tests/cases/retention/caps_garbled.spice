* a hold cell whose second capacitor has a garbled width
.subckt garbled VW VSS
XC1 VW VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2 VW VSS sky130_fd_pr__cap_mim_m3_1 w=5u0 l=10
.ends garbled
