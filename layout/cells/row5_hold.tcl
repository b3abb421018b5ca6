# row5_hold: row5's five synapses and neuron with a hold cell upside down over
# each synapse, written in turn from one write line WBL.

if {[ascot::cached neuron] eq ""} {
    source [file join [file dirname [info script]] neuron.tcl]
}
if {[ascot::cached weight_hold] eq ""} {
    source [file join [file dirname [info script]] weight_hold.tcl]
}
set tile [ascot::cached synapse]
set hold [ascot::cached weight_hold]
set neuron_cell [ascot::cached neuron]
array set rail [dict get $tile rails]
set count 5
set pitch [lindex [dict get $tile bbox] 2]
set height [lindex [dict get $tile bbox] 3]
set neuron_x [expr {$count * $pitch}]
set neuron_right [expr {$neuron_x + [lindex [dict get $neuron_cell bbox] 2]}]

ascot::begin row5_hold
set holds {}
for {set k 0} {$k < $count} {incr k} {
    ascot::place [dict create cell synapse bbox [dict get $tile bbox] pins {}] [expr {$k * $pitch}] 0
    lappend holds [ascot::place_upside_down $hold [expr {$k * $pitch}] $height]
}
ascot::place [dict create cell neuron bbox [dict get $neuron_cell bbox] pins {}] $neuron_x 0
array set upper [dict get [lindex $holds 0] rails]
set top [lindex [dict get [lindex $holds 0] bbox] 3]

# VDD: the two rails meet across the gap between the tiles' top edges
ascot::rect metal1 0 [lindex $rail(VDD) 2] $neuron_x [lindex $upper(VDD) 4]

# VSS: the hold cells' rail, along the top, joins the row's rail on a strap
# past the neuron's right edge
set strap_x1 [expr {$neuron_right + 0.5}]
set strap_x2 [expr {$strap_x1 + 1}]
ascot::rect metal1 $neuron_x [lindex $upper(VSS) 2] $strap_x2 [lindex $upper(VSS) 4]
ascot::rect metal1 $strap_x1 0 $strap_x2 $top
ascot::rect metal1 [expr {$neuron_right - 0.5}] [lindex $rail(VSS) 2] $strap_x2 [lindex $rail(VSS) 4]

# ports in the schematic's order, on metal of this cell's own
ascot::rail_ports [array get rail] {VDD VSS}
ascot::rail_ports [array get upper] {WBL}
for {set k 0} {$k < $count} {incr k} {
    ascot::own_port WE[expr {$k + 1}] {*}[dict get [lindex $holds $k] pins WE]
}
# VIN: each synapse's riser carried up through its hold cell's free column
for {set k 0} {$k < $count} {incr k} {
    lassign [dict get $tile pins VIN] layer box
    lassign $box x1 y1 x2
    set dx [expr {$k * $pitch}]
    ascot::rect $layer [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $top
    ascot::own_port VIN[expr {$k + 1}] $layer [list [expr {$x1 + $dx}] [expr {$top - 0.5}] [expr {$x2 + $dx}] $top]
}
ascot::rail_ports [array get rail] {VREF}
lassign $rail(C) layer x1 y1 x2 y2
ascot::own_port OUT $layer [list [expr {$neuron_x + 2}] $y1 [expr {$neuron_x + 3}] $y2]

# The held weights are named W1 to W5 where each hold cell meets its synapse,
# so that a bench can read them after extraction.
for {set k 0} {$k < $count} {incr k} {
    lassign [dict get [lindex $holds $k] pins VW] layer box
    ascot::rect $layer {*}$box
    ascot::label_net W[expr {$k + 1}] $layer $box
}

puts [format "row5_hold %.3f x %.3f um, tile pitch %.3f um" $strap_x2 $top $pitch]
ascot::finish row5_hold [dict create cell row5_hold bbox [list 0 0 $strap_x2 $top]]
