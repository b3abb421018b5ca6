* quarter26_8: replica strings of 26 and 8 units into 1:4 mirrors, typed out by study/weight_stage/quarter.tcl
.include otanps_sizes.spice
.subckt synapse VDD VSS VW VIN VREF A B C

* strings on Vw
XM1_1 M1_1 VW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM1_2 M1_2 VW M1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM1_3 M1_3 VW M1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM1_4 M1_4 VW M1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM1_5 M1_5 VW M1_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM1_6 T VW M1_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM8_1 M8_1 VW VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m8} l={l_m8u}
XM8_2 T VW M8_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m8} l={l_m8u}

* replicas on VREF
XM2_1 M2_1 VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2_2 M2_2 VREF M2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2_3 M2_3 VREF M2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2_4 M2_4 VREF M2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2_5 M2_5 VREF M2_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2_6 M2_6 VREF M2_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2_7 M2_7 VREF M2_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2_8 M2_8 VREF M2_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2_9 M2_9 VREF M2_8 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2_10 M2_10 VREF M2_9 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2_11 M2_11 VREF M2_10 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2_12 M2_12 VREF M2_11 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2_13 M2_13 VREF M2_12 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2_14 M2_14 VREF M2_13 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2_15 M2_15 VREF M2_14 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2_16 M2_16 VREF M2_15 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2_17 M2_17 VREF M2_16 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2_18 M2_18 VREF M2_17 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2_19 M2_19 VREF M2_18 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2_20 M2_20 VREF M2_19 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2_21 M2_21 VREF M2_20 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2_22 M2_22 VREF M2_21 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2_23 M2_23 VREF M2_22 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2_24 M2_24 VREF M2_23 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2_25 M2_25 VREF M2_24 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2_26 D VREF M2_25 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM3_1 M3_1 VREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m8} l={l_m8u}
XM3_2 M3_2 VREF M3_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m8} l={l_m8u}
XM3_3 M3_3 VREF M3_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m8} l={l_m8u}
XM3_4 M3_4 VREF M3_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m8} l={l_m8u}
XM3_5 M3_5 VREF M3_4 VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m8} l={l_m8u}
XM3_6 M3_6 VREF M3_5 VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m8} l={l_m8u}
XM3_7 M3_7 VREF M3_6 VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m8} l={l_m8u}
XM3_8 E VREF M3_7 VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m8} l={l_m8u}

* mirrors into T
XM9_1 D D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m9} l={l_m9}
XM10_1 T D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m9} l={l_m9}
XM10_2 T D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m9} l={l_m9}
XM10_3 T D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m9} l={l_m9}
XM10_4 T D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m9} l={l_m9}
XM11_1 E E VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m11} l={l_m11}
XM12_1 T E VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m11} l={l_m11}
XM12_2 T E VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m11} l={l_m11}
XM12_3 T E VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m11} l={l_m11}
XM12_4 T E VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m11} l={l_m11}

* input pairs
XM4 A VIN T VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m4} l={l_m4}
XM5 C VREF T VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m4} l={l_m4}
XM13 C VIN T VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m13} l={l_m13}
XM14 B VREF T VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m13} l={l_m13}
.ends synapse
