# neuron: M6/M7 pfet mirror over M15/M16 nfet mirror, rails to the row edge

set width 2
set length 4
set tap_gap 2.0
set supply_rail 0.8
set signal_rail 0.4

set nmirror [ascot::mirror n $width $length 1 2 out_top]
set pmirror [ascot::mirror p $width $length 1 2 in_top]

ascot::begin neuron

# M15 (IN = B) and M16 (OUT = C) in the p-tap ring
set n [ascot::place $nmirror 0 0]
set nring [ascot::ring_around $n]
ascot::strap $n S $nring

# M6 (IN = A) and M7 (OUT = C) in the n-tap ring, above
set nring_top [lindex [dict get $nring outer] 3]
set lift [expr {[lindex [dict get $nring outer] 1] - [lindex [dict get $nring bbox] 1] \
    + [lindex [dict get $nring bbox] 3] - [lindex [dict get $nring outer] 3]}]
set p [ascot::place $pmirror 0 [expr {$nring_top + $tap_gap + $lift}]]
set pring [ascot::ring_around $p]
ascot::strap $p S $pring

# rails across the whole cell
set left [expr {min([lindex [dict get $nring bbox] 0], [lindex [dict get $pring bbox] 0])}]
set right [expr {max([lindex [dict get $nring bbox] 2], [lindex [dict get $pring bbox] 2])}]
lassign [dict get $nring outer] - nbottom - ntop
lassign [dict get $pring outer] - pbottom - ptop
set ring_width [expr {[lindex [ascot::pin $nring RING] 3] - $nbottom}]

set rail(VSS) [list metal1 $left [expr {$nbottom + $ring_width - $supply_rail}] $right [expr {$nbottom + $ring_width}]]
set rail(VDD) [list metal1 $left [expr {$ptop - $ring_width}] $right [expr {$ptop - $ring_width + $supply_rail}]]
set middle [expr {($ntop + $pbottom) / 2.0}]
set rail(C) [list metal2 $left [expr {$middle - $signal_rail / 2}] $right [expr {$middle + $signal_rail / 2}]]
set middle [expr {$ptop - $ring_width / 2.0}]
set rail(A) [list metal2 $left [expr {$middle - $signal_rail / 2}] $right [expr {$middle + $signal_rail / 2}]]
set middle [expr {$nbottom + $ring_width / 2.0}]
set rail(B) [list metal2 $left [expr {$middle - $signal_rail / 2}] $right [expr {$middle + $signal_rail / 2}]]
foreach name {VDD VSS A B C} {
    ascot::rect {*}$rail($name)
}

# drops from the mirror buses to their rails, at the middle of each row
set x [lindex [ascot::center [dict get $n bbox]] 0]
ascot::drop $n OUT $x [lindex $rail(C) 4]
ascot::drop $n IN $x [lindex $rail(B) 2]
set x [lindex [ascot::center [dict get $p bbox]] 0]
ascot::drop $p OUT $x [lindex $rail(C) 2]
ascot::drop $p IN $x [lindex $rail(A) 4]

foreach name {VDD VSS A B C} {
    lassign $rail($name) layer x1 y1 x2 y2
    ascot::label_port $name $layer [list $x1 $y1 [expr {$x1 + 1}] $y2]
}
ascot::finish neuron [dict create cell neuron rails [array get rail]]
