# neuron: M6/M7 pfet mirror over M15/M16 nfet mirror, rails to the row edge

set width 3
set length 12
set tap_gap 2.0
set supply_rail 0.8
set signal_rail 0.4

set nmirror [ascot::mirror n $width $length 1 2 out_top]
set pmirror [ascot::mirror p $width $length 1 2 in_top]

# ring offsets from each mirror's bounding box, so the cell starts at (0, 0)
set nring_cell [ascot::ring_for $nmirror]
set pring_cell [ascot::ring_for $pmirror]
set ring_width [expr {[lindex [dict get $nring_cell inner] 1] - [lindex [dict get $nring_cell outer] 1]}]
set left [expr {-min([lindex [dict get $nring_cell bbox] 0], [lindex [dict get $pring_cell bbox] 0])}]

ascot::begin neuron

# M15 (IN = B) and M16 (OUT = C) in the p-tap ring
set bottom [expr {$supply_rail - $ring_width - [lindex [dict get $nring_cell outer] 1]}]
set n [ascot::place $nmirror $left $bottom]
set nring [ascot::ring_around $n]
ascot::strap $n S $nring

# M6 (IN = A) and M7 (OUT = C) in the n-tap ring, above
lassign [dict get $nring outer] - nbottom - ntop
set bottom [expr {$ntop + $tap_gap - [lindex [dict get $pring_cell outer] 1]}]
set p [ascot::place $pmirror $left $bottom]
set pring [ascot::ring_around $p]
ascot::strap $p S $pring
lassign [dict get $pring outer] - pbottom - ptop

# rails across the whole cell
set right [expr {max([lindex [dict get $nring bbox] 2], [lindex [dict get $pring bbox] 2])}]
set rail(VSS) [list metal1 0 0 $right $supply_rail]
set rail(VDD) [list metal1 0 [expr {$ptop - $ring_width}] $right [expr {$ptop - $ring_width + $supply_rail}]]
set middle [expr {($ntop + $pbottom) / 2.0}]
set rail(C) [list metal2 0 [expr {$middle - $signal_rail / 2}] $right [expr {$middle + $signal_rail / 2}]]
set middle [expr {$ptop - $ring_width / 2.0}]
set rail(A) [list metal2 0 [expr {$middle - $signal_rail / 2}] $right [expr {$middle + $signal_rail / 2}]]
set middle [expr {$nbottom + $ring_width / 2.0}]
set rail(B) [list metal2 0 [expr {$middle - $signal_rail / 2}] $right [expr {$middle + $signal_rail / 2}]]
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
    puts [format "neuron rail %-3s %s y %.3f to %.3f" $name $layer $y1 $y2]
}
ascot::finish neuron [dict create cell neuron rails [array get rail]]
