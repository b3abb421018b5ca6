* synapse: OTANPS synapse with the tail steered by a weight pair referred to VREF
.include otanps_sizes.spice
.subckt synapse VDD VSS VW VIN VREF A B C

* weight pair and its tail
XM1 VDD VW S VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1}
XM2 P VREF S VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1}
XM3 S VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m3} l={l_m3}

* steering mirror, M10 is four units of M9
XM9 P P VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m9} l={l_m9}
XM10a T P VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m9} l={l_m9}
XM10b T P VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m9} l={l_m9}
XM10c T P VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m9} l={l_m9}
XM10d T P VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m9} l={l_m9}

* fixed sink at T, two units of M3
XM8a T VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m3} l={l_m3}
XM8b T VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m3} l={l_m3}

* input pairs sharing the tail node T
XM4 A VIN T VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m4} l={l_m4}
XM5 C VREF T VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m4} l={l_m4}
XM13 C VIN T VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m13} l={l_m13}
XM14 B VREF T VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m13} l={l_m13}
.ends synapse
