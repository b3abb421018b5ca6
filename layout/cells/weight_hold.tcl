# weight_hold: the weight VW held on two MIM capacitors, written from WBL
# through a transmission gate while WE is high.
#
# The tile has the synapse's width and rails (VSS at the bottom, VDD at the
# top) and is placed upside down over the synapse's top edge, where VW
# enters: its VW pin meets the synapse's VW riser and the two n-wells meet
# under the VDD rails. The capacitors cover the tile on metal 3 and capm,
# with a column kept clear of metal 3 where the synapse's VIN passes. The
# switch and its inverter sit under them and use metal 1 and metal 2 only.

if {[ascot::cached synapse] eq ""} {
    source [file join [file dirname [info script]] synapse.tcl]
}
set tile [ascot::cached synapse]
array set rail [dict get $tile rails]
lassign [dict get $tile bbox] - - width height
lassign [lindex [dict get $tile pins VW] 1] vw_x1 - vw_x2
lassign [lindex [dict get $tile pins VIN] 1] vin_x1 - vin_x2
set vw_x [expr {($vw_x1 + $vw_x2) / 2.0}]

set bus $ascot::bus_width
set lane 0.8
set rail_width 0.3

# devices: the gate MN and MP, L = 2 um, and the inverter MNI and MPI
set mn [ascot::device n 0.42 2 1]
set mp [ascot::device p 0.42 2 1]
set mni [ascot::device n 0.42 0.5 1]
set mpi [ascot::device p 0.84 0.5 1]

proc size_of {info} {
    lassign [dict get $info bbox] x1 y1 x2 y2
    list [expr {$x2 - $x1}] [expr {$y2 - $y1}]
}
lassign [size_of $mn] switch_w switch_h
lassign [size_of $mni] inverter_w inverter_h
lassign [size_of $mp] pswitch_w pswitch_h
lassign [size_of $mpi] pinverter_w pinverter_h
if {abs($switch_w - $pswitch_w) > 1e-6 || abs($inverter_w - $pinverter_w) > 1e-6} {
    error "weight_hold: the n and p devices of a column differ in width"
}

# Columns: the switch (MN under MP) left of VW's lane, the inverter (MNI
# under MPI) right of WEB's lane; WBL's lane on the far left, WE's on the
# far right.
set web_x [expr {$vw_x + $lane}]
set left_x2 [expr {$vw_x - $lane}]
set left_x1 [expr {$left_x2 - $switch_w}]
set right_x1 [expr {$web_x + $lane}]
set right_x2 [expr {$right_x1 + $inverter_w}]
set wbl_x [expr {$left_x1 - $lane}]
set we_x [expr {$right_x2 + $lane}]
set box_x1 [expr {$wbl_x - $lane}]
set box_x2 [expr {$we_x + $lane}]

set nbox_h [expr {max($switch_h, $inverter_h)}]
set pbox_h [expr {max($pswitch_h, $pinverter_h)}]
set probe [ascot::guard_ring ptap [list 0 0 1 1]]
set margin [expr {-[lindex [dict get $probe outer] 0]}]
set vdd_top [lindex $rail(VDD) 4]

ascot::begin weight_hold

# nfets in a p-tap ring on the VSS rail, pfets in an n-tap ring under VDD
set nbox [list $box_x1 $margin $box_x2 [expr {$margin + $nbox_h}]]
set pbox [list $box_x1 [expr {$vdd_top - $margin - $pbox_h}] $box_x2 [expr {$vdd_top - $margin}]]
set mn_placed [ascot::place $mn $left_x1 [lindex $nbox 1]]
set mni_placed [ascot::place $mni $right_x1 [lindex $nbox 1]]
set mp_placed [ascot::place $mp $left_x1 [expr {[lindex $pbox 3] - $pswitch_h}]]
set mpi_placed [ascot::place $mpi $right_x1 [expr {[lindex $pbox 3] - $pinverter_h}]]
set nring [ascot::ring_around [dict create type n bbox $nbox]]
set pring [ascot::ring_around [dict create type p bbox $pbox]]
ascot::strap $mni_placed S $nring
ascot::strap $mpi_placed S $pring

# rails across the tile, the supplies where the synapse has them
set wbl_y [expr {($height - $rail_width) / 2.0}]
set rail(WBL) [list metal1 0 $wbl_y $width [expr {$wbl_y + $rail_width}]]
foreach name {VSS VDD} {
    lset rail($name) 3 $width
}
foreach name {VSS VDD WBL} {
    ascot::rect {*}$rail($name)
}
proc mid {box} {
    lindex [ascot::center $box] 1
}
proc pin_y {placed pin} {
    mid [ascot::pin $placed $pin]
}
proc rail_y {name} {
    global rail
    expr {([lindex $rail($name) 2] + [lindex $rail($name) 4]) / 2.0}
}

# A bus or pin run along its own layer to a lane at x, and a via 1 there
# when it is on metal 1. Unlike ascot::run_out, a metal 1 pin stays on metal
# 1 up to the lane, so that MP's gate passes under VW's lane to WEB's.
proc to_lane {placed pin x} {
    global bus
    lassign [dict get $placed pins $pin] layer box
    lassign $box x1 y1 x2 y2
    set half [expr {$bus / 2.0}]
    if {$x < $x1} {
        ascot::rect $layer [expr {$x - $half}] $y1 $x2 $y2
    } else {
        ascot::rect $layer $x1 $y1 [expr {$x + $half}] $y2
    }
    if {$layer eq "metal1"} {
        ascot::via1 $x [mid $box]
    }
}
proc lane {x y1 y2} {
    global bus
    set half [expr {$bus / 2.0}]
    ascot::rect metal2 [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# WBL: both switch sources to the rail
to_lane $mn_placed S $wbl_x
to_lane $mp_placed S $wbl_x
lane $wbl_x [pin_y $mn_placed S] [pin_y $mp_placed S]
ascot::via1 $wbl_x [rail_y WBL]

# WE: from the bottom edge to the gates of MN, MNI and MPI
ascot::rect metal1 [lindex [ascot::pin $mn_placed G] 0] [lindex [ascot::pin $mn_placed G] 1] \
    [lindex [ascot::pin $mni_placed G] 0] [lindex [ascot::pin $mni_placed G] 3]
to_lane $mni_placed G $we_x
to_lane $mpi_placed G $we_x
lane $we_x 0 [pin_y $mpi_placed G]

# WEB: the inverter's drains to the gate of MP
to_lane $mni_placed D $web_x
to_lane $mpi_placed D $web_x
lane $web_x [pin_y $mni_placed D] [pin_y $mp_placed G]
to_lane $mp_placed G $web_x

# VW: both switch drains, up to the pad where the synapse's VW riser meets
# the tile's top edge
# The pad's metal 3 encloses via 3 by via3.5 and, with the piece up to the
# edge, holds met3.6's area.
set pad_half [expr {[ascot::rule via3.1] / 2.0 + [ascot::rule via3.5]}]
set pad_y [ascot::snap [expr {$height + $pad_half - [ascot::rule met3.6] / (2 * $pad_half) - 0.05}]]
to_lane $mn_placed D $vw_x
to_lane $mp_placed D $vw_x
lane $vw_x [pin_y $mn_placed D] $pad_y
ascot::via2 $vw_x $pad_y
ascot::via3 $vw_x $pad_y
set riser_half [expr {$ascot::riser_width / 2.0}]
ascot::rect metal3 [expr {$vw_x - $pad_half}] $pad_y [expr {$vw_x + $pad_half}] $height
set vw [list [expr {$vw_x - $riser_half}] [expr {$height - 0.3}] [expr {$vw_x + $riser_half}] $height]

# capacitors: one each side of VIN's column, capm.11 clear of the column,
# of the VW pad and of the tile's top edge, and half of capm.2a inside the
# side edges so that tiles abut
set keep [ascot::rule capm.11]
set side [expr {[ascot::rule capm.2a] / 2.0 + 0.03}]
set cap_y1 0.5
set vss_y [rail_y VSS]
set via2_half [expr {([ascot::rule via2.1a] + 2 * [ascot::rule via2.4]) / 2.0}]
if {$cap_y1 < $vss_y + $via2_half + [ascot::rule capm.8] || $cap_y1 < $side} {
    error "weight_hold: the capacitors' lower edge at y = $cap_y1 is within capm.8 of the plate vias or within half of capm.2a of the edge"
}
set cap_y2 [ascot::snap [expr {$pad_y - $pad_half - $keep}]]
set caps [list \
    [list $side [ascot::snap [expr {$vin_x1 - $keep - 0.005}]]] \
    [list [ascot::snap [expr {$vin_x2 + $keep + 0.005}]] [ascot::snap [expr {$width - $side}]]]]
set placed_caps {}
foreach span $caps {
    lassign $span x1 x2
    set cap [ascot::mim [ascot::snap [expr {$x2 - $x1}]] [ascot::snap [expr {$cap_y2 - $cap_y1}]]]
    lassign [dict get $cap bbox] bx1 by1
    lappend placed_caps [ascot::place $cap [expr {$x1 + $bx1}] [expr {$cap_y1 + $by1}]]
    puts [format "weight_hold capacitor %s x %.3f to %.3f y %.3f to %.3f" [dict get $cap cell] $x1 $x2 $cap_y1 $cap_y2]
}

# Plates out to the side edges and down over the VSS rail, with via 1 and
# via 2 stacks on the rail clear of WE's lane
lassign [ascot::pin [lindex $placed_caps 0] PLATE] - - left_x2 plate_y2
lassign [ascot::pin [lindex $placed_caps 1] PLATE] right_x1
ascot::rect metal3 0 0 $left_x2 $plate_y2
ascot::rect metal3 $right_x1 0 $width $plate_y2
foreach x [list 2 9 16 [expr {$right_x1 + 1.5}] 30 40 [expr {$we_x + 6}] 70] {
    if {abs($x - $we_x) < 1.5} {
        error "weight_hold: a plate via at x = $x meets WE's lane"
    }
    ascot::via1 $x $vss_y
    ascot::via2 $x $vss_y
}

# Top plates: both metal 4 bars joined over VIN's column, and down to the VW pad
lassign [ascot::pin [lindex $placed_caps 0] TOP] - bar_y1 bar_x2 bar_y2
lassign [ascot::pin [lindex $placed_caps 1] TOP] bar_x3
ascot::rect metal4 [expr {$bar_x2 - 0.5}] $bar_y1 [expr {$bar_x3 + 0.5}] $bar_y2
ascot::rect metal4 [expr {$vw_x - 0.165}] $bar_y1 [expr {$vw_x + 0.165}] $pad_y

# ports in the schematic's order
ascot::label_port VDD metal1 [list 0 [lindex $rail(VDD) 2] 1 [lindex $rail(VDD) 4]]
ascot::label_port VSS metal1 [list 0 [lindex $rail(VSS) 2] 1 [lindex $rail(VSS) 4]]
ascot::label_port WBL metal1 [list 0 [lindex $rail(WBL) 2] 1 [lindex $rail(WBL) 4]]
set we [list [expr {$we_x - $bus / 2.0}] 0 [expr {$we_x + $bus / 2.0}] 0.5]
ascot::label_port WE metal2 $we
ascot::label_port VW metal3 $vw
puts [format "weight_hold tile %.3f x %.3f um, WE at x = %.3f, WBL rail y %.3f to %.3f" \
    $width $height $we_x [lindex $rail(WBL) 2] [lindex $rail(WBL) 4]]
ascot::finish weight_hold [dict create cell weight_hold rails [array get rail] bbox [list 0 0 $width $height] \
    pins [dict create VW [list metal3 $vw] WE [list metal2 $we]]]
