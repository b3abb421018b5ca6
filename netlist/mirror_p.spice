* mirror_p sample: 1:2 pfet mirror, two input and four output fingers, in its n-tap ring
.subckt mirror_p IN OUT VDD
XM1a IN IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.78 l=0.5
XM1b IN IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.78 l=0.5
XM2a OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.78 l=0.5
XM2b OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.78 l=0.5
XM2c OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.78 l=0.5
XM2d OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.78 l=0.5
.ends mirror_p
