* otanps_published: the paper's synapse with stacked steering, sizes of its Table 1
.subckt otanps_published VDD VSS VW VIN VREF A B C

* n stack, I1 through M1 and the diode M2, mirrored by M3
XM1 VDD VW N VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XM2 N N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
XM3 T N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8

* p stack, I2 through M8 and the diode M9, mirrored by M10
XM8 VSS VW P VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XM9 P P VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
XM10 T P VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8

* input pairs sharing the tail node T
XM4 A VIN T VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3
XM5 C VREF T VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3
XM13 C VIN T VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=3
XM14 B VREF T VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=3
.ends otanps_published
