* a hold cell with no capacitor
.subckt nocap VW VSS
XM1 VW VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2
.ends nocap
