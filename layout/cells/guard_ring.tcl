# guard_ring sample: one two-finger nfet in its p-tap ring
source [file join [file dirname [info script]] .. samples.tcl]
sample_device guard_ring n 2 1 2
