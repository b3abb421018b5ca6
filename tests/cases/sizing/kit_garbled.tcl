# garbled
param nfet tt 4 {vt 0.77 n 2.2 kp
