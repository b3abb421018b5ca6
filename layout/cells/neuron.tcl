# neuron: M6/M7 pfet mirror over M15/M16 nfet mirror, on the synapse tile's rails

if {[ascot::cached synapse] eq ""} {
    source [file join [file dirname [info script]] synapse.tcl]
}
set tile [ascot::cached synapse]
array set rail [dict get $tile rails]
set height [lindex [dict get $tile bbox] 3]

set width 3
set length 12
set left_gap 0.5

set nmirror [ascot::mirror n $width $length 1 2 out_top]
set pmirror [ascot::mirror p $width $length 1 2 in_top]
set margin [expr {-[lindex [dict get [ascot::ring_for $nmirror] outer] 0]}]
set well [ascot::rule difftap.19]

ascot::begin neuron

# M15 (IN = B) and M16 (OUT = C) in a p-tap ring on the VSS rail
set n [ascot::place $nmirror [expr {$left_gap + $margin}] $margin]
set nring [ascot::ring_around $n]
ascot::strap $n S $nring

# M6 (IN = A) and M7 (OUT = C) in an n-tap ring under the VDD rail
lassign [dict get $pmirror bbox] - py1 - py2
set top [lindex $rail(VDD) 4]
set p [ascot::place $pmirror [expr {$well + $margin}] [expr {$top - $margin - ($py2 - $py1)}]]
set pring [ascot::ring_around $p]
ascot::strap $p S $pring

# rails across the whole cell
set right [expr {max([lindex [dict get $nring bbox] 2], [lindex [dict get $pring bbox] 2])}]
foreach name {VSS VDD A B C} {
    lset rail($name) 1 0
    lset rail($name) 3 $right
    ascot::rect {*}$rail($name)
}

# mirror buses to their rails on metal 3
proc rail_y {name} {
    global rail
    expr {([lindex $rail($name) 2] + [lindex $rail($name) 4]) / 2.0}
}
proc pin_y {placed pin} {
    lindex [ascot::center [ascot::pin $placed $pin]] 1
}
set x [lindex [ascot::center [dict get $n bbox]] 0]
ascot::riser [expr {$x - 1}] [pin_y $n IN] [rail_y B]
ascot::riser [expr {$x + 1}] [pin_y $n OUT] [rail_y C]
set x [lindex [ascot::center [dict get $p bbox]] 0]
ascot::riser [expr {$x - 3}] [pin_y $p IN] [rail_y A]
ascot::riser [expr {$x + 3}] [pin_y $p OUT] [rail_y C]

foreach name {VDD VSS A B C} {
    lassign $rail($name) layer x1 y1 x2 y2
    ascot::label_port $name $layer [list $x1 $y1 [expr {$x1 + 1}] $y2]
    puts [format "neuron rail %-3s %s y %.3f to %.3f" $name $layer $y1 $y2]
}
ascot::finish neuron [dict create cell neuron rails [array get rail] bbox [list 0 0 $right $height]]
