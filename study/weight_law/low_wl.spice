* synapse low_wl: weight pair 1/8, M8 trimmed to 1.35/3 units against the triode tail
.subckt synapse VDD VSS VW VIN VREF A B C

* weight pair
XM1 VDD VW S VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
XM2 P VREF S VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8

* weight-pair tail M3, 6 units in series from VSS to S
XM3a X31 VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3
XM3b X32 VREF X31 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3
XM3c X33 VREF X32 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3
XM3d X34 VREF X33 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3
XM3e X35 VREF X34 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3
XM3f S VREF X35 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3

* steering mirror, M10 is 4 units of M9
XM9 P P VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XM10a T P VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XM10b T P VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XM10c T P VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XM10d T P VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2

* fixed sink at T, 6 units of 1.35/3 in series
XM8a X81 VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.35 l=3
XM8b X82 VREF X81 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.35 l=3
XM8c X83 VREF X82 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.35 l=3
XM8d X84 VREF X83 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.35 l=3
XM8e X85 VREF X84 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.35 l=3
XM8f T VREF X85 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.35 l=3

* input pairs sharing the tail node T
XM4 A VIN T VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4
XM5 C VREF T VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4
XM13 C VIN T VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=4
XM14 B VREF T VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=4
.ends synapse
