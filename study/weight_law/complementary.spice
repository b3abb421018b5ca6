* complementary: nfet weight pair for the upper half of Vw, pfet pair for the lower half
.subckt synapse VDD VSS VW VIN VREF A B C

* nfet weight pair, tail held on by VDD as a resistor
XM1 T VW SN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
XM2 VDD VREF SN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
XM3 SN VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4

* pfet weight pair, tail held on by VSS as a resistor
XM8 T VW SP VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=20
XM9 VSS VREF SP VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=20
XM10 SP VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4

* input pairs sharing the tail node T
XM4 A VIN T VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4
XM5 C VREF T VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4
XM13 C VIN T VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=4
XM14 B VREF T VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=4
.ends synapse
