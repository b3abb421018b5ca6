replica bench with a width that is not a number
XC9a DCOPY DCOPY VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=2u0 l=2
