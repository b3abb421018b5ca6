* resize10: the landed ten-device stage with the nfet strings 2.4 times as wide
.subckt synapse VDD VSS VW VIN VREF A B C
XM1a M1_1 VW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=3
XM1b M1_2 VW M1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=3
XM1c M1_3 VW M1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=3
XM1d M1_4 VW M1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=3
XM1e M1_5 VW M1_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=3
XM1f T VW M1_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=3
XM2a M2_1 VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=3
XM2b M2_2 VREF M2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=3
XM2c M2_3 VREF M2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=3
XM2d M2_4 VREF M2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=3
XM2e M2_5 VREF M2_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=3
XM2f D VREF M2_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=3
XM8a M8_1 VW VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2.5
XM8b M8_2 VW M8_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2.5
XM8c T VW M8_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2.5
XM3a M3_1 VREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2.5
XM3b M3_2 VREF M3_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2.5
XM3c D VREF M3_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2.5
XM9a D D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XM9b D D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XM10a T D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XM10b T D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XM4 A VIN T VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4
XM5 C VREF T VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4
XM13 C VIN T VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=4
XM14 B VREF T VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=4
.ends synapse
