* guard_ring sample: one two-finger nfet in its p-tap ring
.subckt guard_ring D G S VSS
XM1a D G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM1b D G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
.ends guard_ring
