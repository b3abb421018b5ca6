* device_array sample: three 1/6 nfet units in series from S to D, in its p-tap ring
.subckt device_array D G S VSS
XM1a X1 G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=6
XM1b X2 G X1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=6
XM1c D G X2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=6
.ends device_array
