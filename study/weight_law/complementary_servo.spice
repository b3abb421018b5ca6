* complementary_servo: complementary weight stage whose nfet source node is servoed so that each half matches a replica of its own type
.subckt synapse VDD VSS VW VIN VREF A B C

* weight devices on T, five units in series each
XM1a M1_1 VW Y VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=4
XM1b M1_2 VW M1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=4
XM1c M1_3 VW M1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=4
XM1d M1_4 VW M1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=4
XM1e T VW M1_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=4
XM8a M8_1 VW VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=4
XM8b M8_2 VW M8_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=4
XM8c M8_3 VW M8_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=4
XM8d M8_4 VW M8_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=4
XM8e T VW M8_4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=4

* replicas of M1 and M8 at VREF, meeting at Z
XM2a M2_1 VREF Y VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=4
XM2b M2_2 VREF M2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=4
XM2c M2_3 VREF M2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=4
XM2d M2_4 VREF M2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=4
XM2e Z VREF M2_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=4
XM9a M9_1 VREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=4
XM9b M9_2 VREF M9_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=4
XM9c M9_3 VREF M9_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=4
XM9d M9_4 VREF M9_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=4
XM9e Z VREF M9_4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=4

* M3 moves Y until M2 carries exactly the current of M9. It must stay wide, so that
* Y never reaches VSS at fs_hot, where the nfet is weakest against the pfet.
XM3 Y Z VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2

* input pairs sharing the tail node T
XM4 A VIN T VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4
XM5 C VREF T VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4
XM13 C VIN T VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=4
XM14 B VREF T VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=4
.ends synapse
