* neuron: N-side mirror M6/M7 and P-side mirror M15/M16, summing on C
.subckt neuron VDD VSS A B C
XM6a A A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=12
XM6b A A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=12
XM6c A A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=12
XM6d A A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=12
XM7a C A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=12
XM7b C A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=12
XM7c C A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=12
XM7d C A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=12
XM15a B B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=12
XM15b B B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=12
XM15c B B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=12
XM15d B B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=12
XM16a C B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=12
XM16b C B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=12
XM16c C B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=12
XM16d C B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=12
.ends neuron
