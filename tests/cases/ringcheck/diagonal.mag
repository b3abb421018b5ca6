magic
tech sky130A
magscale 1 2
timestamp 1798082463
<< mvpsubdiff >>
tri 0 0 100 100 se
rect 100 0 200 100
<< end >>
