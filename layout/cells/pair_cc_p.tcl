# pair_cc_p sample: pfet pair at the P input-pair size (60/4 a side), AB over BA, in its n-tap ring
source [file join [file dirname [info script]] .. samples.tcl]
sample_pair pair_cc_p p 15 4 1 2
