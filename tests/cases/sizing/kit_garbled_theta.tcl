param nfet tt {w 10 l 4} {vt 0.77 n 2.2 kp 2e-4 theta 0.1x}
param pfet tt {w 10 l 4} {vt 0.98 n 1.8 kp 5.6e-05 theta 0.1}
mismatch nfet {avt_mv_um 13}
mismatch pfet {avt_mv_um 19}
degradation {onset 0.8}
