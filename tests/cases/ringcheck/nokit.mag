magic
tech nokit
magscale 1 2
timestamp 1798082463
<< metal1 >>
rect 1 -76 2645 64
<< end >>
