# mirror sample: 1:1 nfet mirror of four fingers a side, in its p-tap ring
source [file join [file dirname [info script]] .. samples.tcl]
sample_mirror mirror n 2 1 1 2
