* pair_cc sample: nfet pair of four 6/4 fingers a side on a shared source, in its p-tap ring
.subckt pair_cc S DA DB GA GB VSS
XMAa DA GA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4
XMAb DA GA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4
XMAc DA GA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4
XMAd DA GA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4
XMBa DB GB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4
XMBb DB GB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4
XMBc DB GB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4
XMBd DB GB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4
.ends pair_cc
