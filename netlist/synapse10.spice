* synapse10: the ten-device stage, one replica mirror M9/M10 returning I2 - I3 into T
.subckt synapse10 VDD VSS VW VIN VREF A B C

* M1, nfet driven by Vw, six units in series from VSS to T
XM1a X11 VW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3
XM1b X12 VW X11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3
XM1c X13 VW X12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3
XM1d X14 VW X13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3
XM1e X15 VW X14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3
XM1f T VW X15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3

* M2, the replica of M1 on VREF, from VSS to D
XM2a X21 VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3
XM2b X22 VREF X21 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3
XM2c X23 VREF X22 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3
XM2d X24 VREF X23 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3
XM2e X25 VREF X24 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3
XM2f D VREF X25 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3

* M8, pfet driven by Vw, three units in series from VDD to T
XM8a X81 VW VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2.5
XM8b X82 VW X81 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2.5
XM8c T VW X82 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2.5

* M3, the replica of M8 on VREF, from VDD to D
XM3a X31 VREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2.5
XM3b X32 VREF X31 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2.5
XM3c D VREF X32 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2.5

* M9 and M10 return the replica difference into T, four fingers a side
XM9a D D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
XM9b D D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
XM9c D D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
XM9d D D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
XM10a T D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
XM10b T D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
XM10c T D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
XM10d T D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2

* input pairs sharing the tail node T
XM4 A VIN T VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4
XM5 C VREF T VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4
XM13 C VIN T VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=4
XM14 B VREF T VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=4
.ends synapse10
