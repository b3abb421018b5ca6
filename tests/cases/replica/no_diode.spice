* a tile netlist whose node D has no diode
.subckt synapse10 VDD VSS VW VIN VREF A B C
XM10a T D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
.ends synapse10
