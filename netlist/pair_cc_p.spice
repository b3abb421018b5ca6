* pair_cc_p sample: pfet pair of four 15/4 fingers a side in two rows on a shared source, in its n-tap ring
.subckt pair_cc_p S DA DB GA GB VDD
XMAa DA GA S VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=4
XMAb DA GA S VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=4
XMAc DA GA S VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=4
XMAd DA GA S VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=4
XMBa DB GB S VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=4
XMBb DB GB S VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=4
XMBc DB GB S VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=4
XMBd DB GB S VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=4
.ends pair_cc_p
