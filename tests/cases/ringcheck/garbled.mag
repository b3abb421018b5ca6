magic
tech sky130A
magscale 1 2
timestamp 1798082463
<< metal1 >>
rect 1 -76 2645 64
rect 1 -76 banana 64
use ascot_mirror_n_w2_l1_r1_u2_in_top  ascot_mirror_n_w2_l1_r1_u2_in_top_0
timestamp 1798082463
transform 1 0 4 0
