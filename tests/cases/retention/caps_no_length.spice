* a hold cell whose capacitor has no length
.subckt nolength VW VSS
XC1 VW VSS sky130_fd_pr__cap_mim_m3_1 w=10
.ends nolength
