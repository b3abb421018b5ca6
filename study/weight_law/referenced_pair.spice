* referenced_pair: the landed weight pair referred to VREF (commit 2af5420), kept for the weight-law study
.param w_m1=10 l_m1=2 w_m3=1 l_m3=18 w_m9=4 l_m9=2 w_m4=24 l_m4=4 w_m13=60 l_m13=4 l_m3u=3 w_m8=2
.subckt synapse VDD VSS VW VIN VREF A B C

* weight pair
XM1 VDD VW S VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1}
XM2 P VREF S VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1}

* weight-pair tail M3, six units in series from VSS to S
XM3a X31 VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m3} l={l_m3u}
XM3b X32 VREF X31 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m3} l={l_m3u}
XM3c X33 VREF X32 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m3} l={l_m3u}
XM3d X34 VREF X33 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m3} l={l_m3u}
XM3e X35 VREF X34 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m3} l={l_m3u}
XM3f S VREF X35 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m3} l={l_m3u}

* steering mirror, M10 is four units of M9
XM9 P P VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m9} l={l_m9}
XM10a T P VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m9} l={l_m9}
XM10b T P VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m9} l={l_m9}
XM10c T P VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m9} l={l_m9}
XM10d T P VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m9} l={l_m9}

* fixed sink at T, a string like M3 at twice its width
XM8a X81 VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m8} l={l_m3u}
XM8b X82 VREF X81 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m8} l={l_m3u}
XM8c X83 VREF X82 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m8} l={l_m3u}
XM8d X84 VREF X83 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m8} l={l_m3u}
XM8e X85 VREF X84 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m8} l={l_m3u}
XM8f T VREF X85 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m8} l={l_m3u}

* input pairs sharing the tail node T
XM4 A VIN T VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m4} l={l_m4}
XM5 C VREF T VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m4} l={l_m4}
XM13 C VIN T VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m13} l={l_m13}
XM14 B VREF T VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m13} l={l_m13}
.ends synapse
