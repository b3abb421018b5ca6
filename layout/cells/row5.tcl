# row5: five synapse tiles abutted by their rails, the neuron at the row's end.
# Nothing is drawn between the tiles: A, B, C, VREF and the supplies run
# through the tiles' own rails, so the row only holds if the tiles abut.

if {[ascot::cached neuron] eq ""} {
    source [file join [file dirname [info script]] neuron.tcl]
}
set tile [ascot::cached synapse]
set neuron_cell [ascot::cached neuron]
array set rail [dict get $tile rails]
set count 5
set pitch [lindex [dict get $tile bbox] 2]
set height [lindex [dict get $tile bbox] 3]

ascot::begin row5
for {set k 0} {$k < $count} {incr k} {
    ascot::place [dict create cell synapse bbox [dict get $tile bbox] pins {}] [expr {$k * $pitch}] 0
}
set neuron_x [expr {$count * $pitch}]
ascot::place [dict create cell neuron bbox [dict get $neuron_cell bbox] pins {}] $neuron_x 0
set width [expr {$neuron_x + [lindex [dict get $neuron_cell bbox] 2]}]

# Labels sit on metal of this cell's own, laid over the rails and pins below.
ascot::rail_ports [array get rail] {VDD VSS}
for {set k 0} {$k < $count} {incr k} {
    set dx [expr {$k * $pitch}]
    foreach name {VW VIN} {
        lassign [dict get $tile pins $name] layer box
        lassign $box x1 y1 x2 y2
        ascot::own_port $name[expr {$k + 1}] $layer [list [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
    }
}
ascot::rail_ports [array get rail] {VREF}
lassign $rail(C) layer x1 y1 x2 y2
ascot::own_port OUT $layer [list [expr {$neuron_x + 2}] $y1 [expr {$neuron_x + 3}] $y2]
puts [format "row5 %.3f x %.3f um, tile pitch %.3f um" $width $height $pitch]
ascot::finish row5 [dict create cell row5 bbox [list 0 0 $width $height]]
