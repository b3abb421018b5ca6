* guard_ring_p sample: one single-finger pfet at the smallest W and L, in its n-tap ring
.subckt guard_ring_p D G S VDD
XM1 D G S VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
.ends guard_ring_p
