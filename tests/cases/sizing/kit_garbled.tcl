# garbled
param nfet tt {w 10 l 4} {vt 0.77 n 2.2 kp
