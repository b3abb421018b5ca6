# pair_cc sample: nfet pair at the N input-pair size (24/4 a side), ABBA in one row, in its p-tap ring
source [file join [file dirname [info script]] .. samples.tcl]
sample_pair pair_cc n 6 4 2 1
