# multiplier: one synapse abutted to the neuron, OUT is wire C

if {[ascot::cached neuron] eq ""} {
    source [file join [file dirname [info script]] neuron.tcl]
}
set tile [ascot::cached synapse]
set neuron_cell [ascot::cached neuron]
array set rail [dict get $tile rails]

ascot::begin multiplier
set synapse [ascot::place [dict create cell synapse bbox [dict get $tile bbox] pins {}] 0 0]
set width [lindex [dict get $tile bbox] 2]
ascot::place [dict create cell neuron bbox [dict get $neuron_cell bbox] pins {}] $width 0

# Labels sit on metal of this cell's own, laid over the rails and pins below.
ascot::rail_ports [array get rail] {VDD VSS}
foreach name {VW VIN} {
    ascot::own_port $name {*}[dict get $tile pins $name]
}
ascot::rail_ports [array get rail] {VREF}
lassign $rail(C) layer x1 y1 x2 y2
ascot::own_port OUT $layer [list [expr {$width + 2}] $y1 [expr {$width + 3}] $y2]
ascot::finish multiplier [dict create cell multiplier bbox [list 0 0 [expr {$width + [lindex [dict get $neuron_cell bbox] 2]}] [lindex [dict get $tile bbox] 3]]]
