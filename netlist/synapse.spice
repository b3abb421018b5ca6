* synapse: OTANPS synapse, Vw-driven strings against VREF replicas, each replica returned by a mirror of its own type
.include otanps_sizes.spice
.subckt synapse VDD VSS VW VIN VREF A B C

* M1, nfet driven by Vw, six units in series from VSS to T
XM1a X11 VW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM1b X12 VW X11 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM1c X13 VW X12 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM1d X14 VW X13 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM1e X15 VW X14 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM1f T VW X15 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}

* M2, the replica of M1 on VREF, from VSS to D
XM2a X21 VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2b X22 VREF X21 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2c X23 VREF X22 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2d X24 VREF X23 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2e X25 VREF X24 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}
XM2f D VREF X25 VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m1} l={l_m1u}

* M8, pfet driven by Vw, two units in series from VDD to T
XM8a X81 VW VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m8} l={l_m8u}
XM8b T VW X81 VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m8} l={l_m8u}

* M3, the replica of M8 on VREF, from VDD to E
XM3a X31 VREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m8} l={l_m8u}
XM3b E VREF X31 VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m8} l={l_m8u}

* M9 and M10 return I2 into T, four fingers a side
XM9a D D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m9} l={l_m9}
XM9b D D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m9} l={l_m9}
XM9c D D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m9} l={l_m9}
XM9d D D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m9} l={l_m9}
XM10a T D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m9} l={l_m9}
XM10b T D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m9} l={l_m9}
XM10c T D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m9} l={l_m9}
XM10d T D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m9} l={l_m9}

* M11 and M12 take I3 out of T, four fingers a side
XM11a E E VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m11} l={l_m11}
XM11b E E VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m11} l={l_m11}
XM11c E E VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m11} l={l_m11}
XM11d E E VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m11} l={l_m11}
XM12a T E VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m11} l={l_m11}
XM12b T E VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m11} l={l_m11}
XM12c T E VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m11} l={l_m11}
XM12d T E VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m11} l={l_m11}

* input pairs sharing the tail node T
XM4 A VIN T VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m4} l={l_m4}
XM5 C VREF T VSS sky130_fd_pr__nfet_g5v0d10v5 w={w_m4} l={l_m4}
XM13 C VIN T VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m13} l={l_m13}
XM14 B VREF T VDD sky130_fd_pr__pfet_g5v0d10v5 w={w_m13} l={l_m13}
.ends synapse
