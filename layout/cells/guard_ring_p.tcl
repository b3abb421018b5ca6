# guard_ring_p sample: the smallest pfet the library draws, in its n-tap ring
source [file join [file dirname [info script]] .. samples.tcl]
sample_device guard_ring_p p 0.42 0.5 1
