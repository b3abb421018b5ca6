# device_array sample: the 1/18 tail as three 1/6 nfet units in series, in its p-tap ring
source [file join [file dirname [info script]] .. samples.tcl]
sample_array device_array n 1 6 3 series
