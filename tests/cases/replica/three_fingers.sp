replica bench with a copy of M9 one finger short
XC9a DCOPY DCOPY VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
XC9b DCOPY DCOPY VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
XC9c DCOPY DCOPY VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
