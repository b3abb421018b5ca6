* complementary_ref: complementary weight stage, each half balanced against its own reference of the same type
.subckt synapse VDD VSS VW VIN VREF A B C

* nfet weight device M1 and its reference M2, five units of 0.42/4 in series each
XM1a M1_1 VW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
XM1b M1_2 VW M1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
XM1c M1_3 VW M1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
XM1d M1_4 VW M1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
XM1e T VW M1_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
XM2a M2_1 VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
XM2b M2_2 VREF M2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
XM2c M2_3 VREF M2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
XM2d M2_4 VREF M2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
XM2e P VREF M2_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4

* M9 and M10 return the current of M2 into T
XM9 P P VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8
XM10 T P VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8

* pfet weight device M8 and its reference M11, five units of 1.6/4 in series each
XM8a M8_1 VW VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=4
XM8b M8_2 VW M8_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=4
XM8c M8_3 VW M8_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=4
XM8d M8_4 VW M8_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=4
XM8e T VW M8_4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=4
XM11a M11_1 VREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=4
XM11b M11_2 VREF M11_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=4
XM11c M11_3 VREF M11_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=4
XM11d M11_4 VREF M11_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=4
XM11e N VREF M11_4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=4

* M12 and M3 take the current of M11 out of T
XM12 N N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
XM3 T N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8

* input pairs sharing the tail node T
XM4 A VIN T VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4
XM5 C VREF T VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4
XM13 C VIN T VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=4
XM14 B VREF T VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=4
.ends synapse
