# synapse: OTANPS synapse tile with the tail steered by a weight pair referred to VREF

set channel_gap [ascot::rule difftap.20]
set well_gap 0.5
set string_gap 1.0
set rail_width 0.3
set rail_space 0.16

# primitives
set ppair [ascot::pair_cc p 15 4 2 1]
set npair [ascot::pair_cc n 6 4 2 1]
set wpair [ascot::pair_cc n 2.5 2 2 1]
set mirror [ascot::mirror p 2 2 4 1 out_top]
set m8 [ascot::device_array n 2 3 6 series]
set m3 [ascot::device_array n 1 3 6 series]

proc size_of {info} {
    lassign [dict get $info bbox] x1 y1 x2 y2
    list [expr {$x2 - $x1}] [expr {$y2 - $y1}]
}
set margin [expr {-[lindex [dict get [ascot::ring_for $npair] outer] 0]}]
set well [ascot::rule difftap.19]

# Put a primitive in its ring with the ring's outer tap edge at (x, y)
proc ringed {info x y} {
    global margin
    set placed [ascot::place $info [expr {$x + $margin}] [expr {$y + $margin}]]
    list $placed [ascot::ring_around $placed]
}

lassign [size_of $npair] npair_w npair_h
lassign [size_of $ppair] ppair_w ppair_h
lassign [size_of $wpair] wpair_w wpair_h
lassign [size_of $mirror] mirror_w mirror_h
lassign [size_of $m8] m8_w m8_h
lassign [size_of $m3] m3_w m3_h

ascot::begin synapse

# bottom band: N input pair, and the M3 and M8 strings in one p-tap ring
set left $well
set band [expr {$npair_h + 2 * $margin}]
lassign [ringed $npair $left 0] n nring
set right [expr {$left + $npair_w + 2 * $margin + $well_gap}]
set tail_box [list [expr {$right + $margin}] $margin \
    [expr {$right + $margin + max($m8_w, $m3_w)}] [expr {$band - $margin}]]
set m8_placed [ascot::place $m8 [lindex $tail_box 0] [expr {[lindex $tail_box 3] - $m8_h}]]
set m3_placed [ascot::place $m3 [lindex $tail_box 0] [expr {[lindex $tail_box 3] - $m8_h - $string_gap - $m3_h}]]
set tail_ring [ascot::guard_ring ptap [list 0 0 [expr {[lindex $tail_box 2] - [lindex $tail_box 0]}] [expr {[lindex $tail_box 3] - [lindex $tail_box 1]}]]]
set tail_ring [ascot::place $tail_ring $right 0]

# top band: P input pair, steering mirror at the top and weight pair over the channel
set bottom [expr {$band + $channel_gap}]
lassign [ringed $ppair $left $bottom] p pring
set top [expr {$bottom + $ppair_h + 2 * $margin}]
set mirror_bottom [expr {$top - $mirror_h - 2 * $margin}]
lassign [ringed $mirror $right $mirror_bottom] m mring
set wpair_left [expr {max($right, [lindex [dict get $pring bbox] 2] + [ascot::rule difftap.11] + $well_gap)}]
lassign [ringed $wpair $wpair_left $bottom] w wring

set width [expr {max([lindex [dict get $mring bbox] 2], [lindex [dict get $wring bbox] 2], [lindex [dict get $tail_ring bbox] 2])}]
set height [expr {$top + $well}]
puts [format "synapse tile %.3f x %.3f um" $width $height]

proc mid {box} {
    lindex [ascot::center $box] 1
}
proc pin_y {placed pin} {
    mid [ascot::pin $placed $pin]
}

# supply rails on the rings' outer sides, across the whole tile
set tap [expr {[lindex [dict get $nring inner] 1] - [lindex [dict get $nring outer] 1]}]
set rail(VSS) [list metal1 0 0 $width $tap]
set rail(VDD) [list metal1 0 [expr {$top - $tap}] $width $top]

# signal rails in the channel between the bands, VREF lowest
set y [expr {[lindex [dict get $n bbox] 3] + 0.08}]
foreach name {VREF A C B} {
    set rail($name) [list metal2 0 $y $width [expr {$y + $rail_width}]]
    set y [expr {$y + $rail_width + $rail_space}]
}
foreach name {VSS VDD VREF A C B} {
    ascot::rect {*}$rail($name)
}
proc rail_y {name} {
    global rail
    expr {([lindex $rail($name) 2] + [lindex $rail($name) 4]) / 2.0}
}

# bulk ties: the weight pair's ring joins the tail ring across the channel
set x [expr {[lindex [dict get $wring outer] 2] - $tap}]
ascot::rect metal1 $x [expr {[lindex [dict get $tail_ring outer] 3] - $tap}] [expr {$x + $tap}] [expr {[lindex [dict get $wring outer] 1] + $tap}]
ascot::strap $m S $mring
ascot::strap $m3_placed S $tail_ring
lassign [ascot::pin $m8_placed S] x1 y1 x2 y2
ascot::rect metal1 [expr {[lindex [dict get $tail_ring inner] 0] - 0.01}] $y1 $x2 $y2

# VREF: gates next to the channel by via 1, the rest by risers
proc vref_stub {placed pin x} {
    global rail
    set y [pin_y $placed $pin]
    ascot::via1 $x $y
    ascot::rect metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [lindex $rail(VREF) 2]
}
vref_stub $n GA 10
vref_stub $m8_placed G 60
ascot::riser 52 [pin_y $m3_placed G] [rail_y VREF] first
ascot::riser 16 [pin_y $p GB] [rail_y VREF] first
ascot::riser 56 [pin_y $w GB] [rail_y VREF] first

# drains to their rails
ascot::riser 30 [pin_y $n DB] [rail_y A]
ascot::riser 32 [pin_y $n DA] [rail_y C]
ascot::riser 34 [pin_y $p DA] [rail_y C]
ascot::riser 36 [pin_y $p DB] [rail_y B]

# T: both pair sources, the mirror output and M8
ascot::riser 38 [pin_y $n S] [pin_y $p S]
proc bridge {x1 y1 x2 y2} {
    ascot::via2 $x1 $y1
    ascot::via2 $x2 $y2
    ascot::rect metal3 $x1 [expr {min($y1, $y2) - 0.165}] $x2 [expr {max($y1, $y2) + 0.165}]
}
bridge 44.0 [pin_y $p S] 47.0 [pin_y $m OUT]
bridge 44.0 [pin_y $n S] 47.0 [pin_y $m8_placed D]

# S, P and the M1 drain
ascot::riser 64 [pin_y $m3_placed D] [pin_y $w S]
ascot::riser 66 [pin_y $w DB] [pin_y $m IN]
ascot::riser 68 [pin_y $w DA] [mid [list 0 [lindex [dict get $mring outer] 1] 0 [lindex [dict get $mring inner] 1]]] second

# VIN and VW enter from the top edge on metal 3
ascot::riser 20 [pin_y $n GB] [pin_y $p GA] {first second}
set riser_half 0.165
ascot::rect metal3 [expr {20 - $riser_half}] [pin_y $p GA] [expr {20 + $riser_half}] $height
set vin [list [expr {20 - $riser_half}] [expr {$height - 0.5}] [expr {20 + $riser_half}] $height]
ascot::via1 50 [pin_y $w GA]
ascot::via2 50 [pin_y $w GA]
ascot::rect metal3 [expr {50 - $riser_half}] [pin_y $w GA] [expr {50 + $riser_half}] $height
set vw [list [expr {50 - $riser_half}] [expr {$height - 0.5}] [expr {50 + $riser_half}] $height]

# ports in the schematic's order, rails labelled at the left edge
foreach name {VDD VSS} {
    lassign $rail($name) layer x1 y1 x2 y2
    ascot::label_port $name $layer [list $x1 $y1 [expr {$x1 + 1}] $y2]
}
ascot::label_port VW metal3 $vw
ascot::label_port VIN metal3 $vin
foreach name {VREF A B C} {
    lassign $rail($name) layer x1 y1 x2 y2
    ascot::label_port $name $layer [list $x1 $y1 [expr {$x1 + 1}] $y2]
}
foreach name {VSS VDD VREF A B C} {
    lassign $rail($name) layer x1 y1 x2 y2
    puts [format "synapse rail %-4s %s y %.3f to %.3f" $name $layer $y1 $y2]
}
ascot::finish synapse [dict create cell synapse rails [array get rail] bbox [list 0 0 $width $height] \
    pins [dict create VW [list metal3 $vw] VIN [list metal3 $vin]]]
