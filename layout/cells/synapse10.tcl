# synapse10: the ten-device synapse tile, whose one replica mirror returns I2 - I3 into T
set synapse_cell synapse10
source [file join [file dirname [info script]] synapse.tcl]
