magic
tech sky130A
magscale 1 2
timestamp 1798082463
<< metal1 >>
rect 1 -76 2645 64
use ascot_ring_ptap_13p23x3p03_w0p41  ascot_ring_ptap_13p23x3p03_w0p41_0
timestamp 1798082463
transform 1 0 0 0 1 0
box -156 -156 2802 762
<< end >>
