* mirror sample: 1:1 nfet mirror, four fingers a side, in its p-tap ring
.subckt mirror IN OUT VSS
XM1a IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM1b IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM1c IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM1d IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM2a OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM2b OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM2c OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM2d OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
.ends mirror
