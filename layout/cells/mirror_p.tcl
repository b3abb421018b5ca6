# mirror_p sample: 1:2 pfet mirror (BAB) at the narrowest W and shortest L, in its n-tap ring
source [file join [file dirname [info script]] .. samples.tcl]
sample_mirror mirror_p p 0.78 0.5 2 1
