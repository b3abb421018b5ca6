# synapse: OTANPS synapse tile, Vw-driven strings against VREF replicas returned by mirrors of their own type
#
# With synapse_cell set to synapse10 the same floor plan draws the ten-device
# tile, whose one mirror M9/M10 returns I2 - I3 from D, with its own strings.

if {![info exists synapse_cell]} {
    set synapse_cell synapse
}
set twelve [expr {$synapse_cell eq "synapse"}]

set channel_gap [ascot::rule difftap.20]
set well_gap 0.5
set string_gap 1.0
set rail_width 0.3
set rail_space 0.16

# primitives
set ppair [ascot::pair_cc p 15 4 2 1]
set npair [ascot::pair_cc n 6 4 2 1]
set mirror [ascot::mirror p 2 2 1 2 out_top]
if {$twelve} {
    set nmirror [ascot::mirror n 2 2 1 2 out_top]
    set nstring [ascot::device_array n 0.42 3 6 series]
    set pstring [ascot::device_array p 0.6 2.5 2 series]
} else {
    set nstring [ascot::device_array n 0.5 3 6 series]
    set pstring [ascot::device_array p 0.5 2.5 3 series]
}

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
lassign [size_of $mirror] mirror_w mirror_h
lassign [size_of $nstring] nstring_w nstring_h
lassign [size_of $pstring] pstring_w pstring_h

ascot::begin $synapse_cell

# bottom band: N input pair, and the M1 and M2 strings in one p-tap ring
set left $well
set band [expr {$npair_h + 2 * $margin}]
lassign [ringed $npair $left 0] n nring
set right [expr {$left + $npair_w + 2 * $margin + $well_gap}]
set tail_box [list [expr {$right + $margin}] $margin \
    [expr {$right + $margin + $nstring_w}] [expr {$band - $margin}]]
set m2_placed [ascot::place $nstring [lindex $tail_box 0] [expr {[lindex $tail_box 3] - $nstring_h}]]
set m1_placed [ascot::place $nstring [lindex $tail_box 0] [expr {[lindex $tail_box 3] - $nstring_h - $string_gap - $nstring_h}]]
set tail_ring [ascot::guard_ring ptap [list 0 0 [expr {[lindex $tail_box 2] - [lindex $tail_box 0]}] [expr {[lindex $tail_box 3] - [lindex $tail_box 1]}]]]
set tail_ring [ascot::place $tail_ring $right 0]

# top band: P input pair, steering mirror at the top and the M8 and M3 strings
# under it in one n-tap ring, whose well overlaps the mirror's
set bottom [expr {$band + $channel_gap}]
lassign [ringed $ppair $left $bottom] p pring
set top [expr {$bottom + $ppair_h + 2 * $margin}]
set mirror_bottom [expr {$top - $mirror_h - 2 * $margin}]
lassign [ringed $mirror $right $mirror_bottom] m mring
set strings_top [expr {$mirror_bottom - $well_gap}]
set strings_box [list [expr {$right + $margin}] [expr {$strings_top - $margin - 2 * $pstring_h - $string_gap}] \
    [expr {$right + $margin + $pstring_w}] [expr {$strings_top - $margin}]]
set m8_placed [ascot::place $pstring [lindex $strings_box 0] [expr {[lindex $strings_box 3] - $pstring_h}]]
set m3_placed [ascot::place $pstring [lindex $strings_box 0] [lindex $strings_box 1]]
set strings_ring [ascot::ring_around [dict create type p bbox $strings_box]]
if {[lindex [dict get $strings_ring outer] 1] < $bottom} {
    error "$synapse_cell: the M8 and M3 strings do not fit under the mirror"
}
set width [expr {max([lindex [dict get $mring bbox] 2], [lindex [dict get $strings_ring bbox] 2], [lindex [dict get $tail_ring bbox] 2])}]

# M11 and M12 in a p-tap ring at the foot of the top band, clear of the
# n-wells on its left and above
if {$twelve} {
    set nmirror_left [expr {$right - $well_gap + $channel_gap}]
    lassign [ringed $nmirror $nmirror_left $bottom] nm nmring
    if {[lindex [dict get $nmring outer] 3] + $channel_gap > [lindex [dict get $strings_ring outer] 1]} {
        error "synapse: the M11 and M12 mirror does not fit under the M8 and M3 strings"
    }
    set width [expr {max($width, [lindex [dict get $nmring bbox] 2])}]
}
set height [expr {$top + $well}]
puts [format "%s tile %.3f x %.3f um" $synapse_cell $width $height]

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

# bulk ties: the strings' ring joins the mirror's ring on its right side
set x [expr {[lindex [dict get $strings_ring outer] 2] - $tap}]
ascot::rect metal1 $x [expr {[lindex [dict get $strings_ring outer] 3] - $tap}] [expr {$x + $tap}] [expr {[lindex [dict get $mring outer] 1] + $tap}]
ascot::strap $m S $mring

# M11 and M12's ring reaches the nfet strings' ring on metal 1 under the channel rails
if {$twelve} {
    ascot::strap $nm S $nmring
    set x [expr {[lindex [dict get $nmring outer] 2] - 2 * $tap}]
    ascot::rect metal1 $x [expr {[lindex [dict get $tail_ring outer] 3] - $tap}] [expr {$x + $tap}] [expr {[lindex [dict get $nmring outer] 1] + $tap}]
}

# The narrow strings' source buses run out to their ring's left side, because
# a strap over the whole bus is wide metal 1 too close to the drain-end tie.
foreach {placed ring} [list $m1_placed $tail_ring $m2_placed $tail_ring $m8_placed $strings_ring $m3_placed $strings_ring] {
    lassign [ascot::pin $placed S] x1 y1 x2 y2
    ascot::rect metal1 [expr {[lindex [dict get $ring inner] 0] - 0.01}] $y1 $x2 $y2
}

# VREF: gates next to the channel by via 1, the rest by risers
proc vref_stub {placed pin x} {
    global rail
    set y [pin_y $placed $pin]
    ascot::via1 $x $y
    ascot::rect metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [lindex $rail(VREF) 2]
}
vref_stub $n GA 10
vref_stub $m2_placed G 60
ascot::riser 16 [pin_y $p GB] [rail_y VREF] first
ascot::riser [expr {$twelve ? 54.2 : 56}] [pin_y $m3_placed G] [rail_y VREF] first

# drains to their rails
ascot::riser 30 [pin_y $n DB] [rail_y A]
ascot::riser 32 [pin_y $n DA] [rail_y C]
ascot::riser 34 [pin_y $p DA] [rail_y C]
ascot::riser 36 [pin_y $p DB] [rail_y B]

# T: both pair sources, the mirror output and the M1 and M8 strings
ascot::riser 38 [pin_y $n S] [pin_y $p S]
proc bridge {x1 y1 x2 y2} {
    ascot::via2 $x1 $y1
    ascot::via2 $x2 $y2
    ascot::rect metal3 $x1 [expr {min($y1, $y2) - 0.165}] $x2 [expr {max($y1, $y2) + 0.165}]
}
bridge 44.0 [pin_y $p S] 47.0 [pin_y $m OUT]
bridge 44.0 [pin_y $n S] 47.0 [pin_y $m1_placed D]
if {$twelve} {
    ascot::riser 52 [pin_y $m8_placed D] [pin_y $m OUT]
    ascot::riser 52 [pin_y $nm OUT] [pin_y $m8_placed D]
} else {
    ascot::riser 58 [pin_y $m8_placed D] [pin_y $m OUT]
}

# D: M2's drain and the M9 diode; E: M3's drain and the M11 diode, or D too
ascot::riser 64 [pin_y $m2_placed D] [pin_y $m IN]
ascot::label_net D metal3 [list 63.835 [pin_y $m2_placed D] 64.165 [expr {[pin_y $m2_placed D] + 1}]]
if {$twelve} {
    ascot::riser 56 [pin_y $nm IN] [pin_y $m3_placed D]
    ascot::label_net E metal3 [list 55.835 [pin_y $nm IN] 56.165 [expr {[pin_y $nm IN] + 1}]]
} else {
    ascot::riser 60 [pin_y $m3_placed D] [pin_y $m IN]
}

# VIN and VW enter from the top edge on metal 3
ascot::riser 20 [pin_y $n GB] [pin_y $p GA] {first second}
set riser_half 0.165
ascot::rect metal3 [expr {20 - $riser_half}] [pin_y $p GA] [expr {20 + $riser_half}] $height
set vin [list [expr {20 - $riser_half}] [expr {$height - 0.5}] [expr {20 + $riser_half}] $height]
foreach placed [list $m1_placed $m8_placed] {
    ascot::via1 50 [pin_y $placed G]
    ascot::via2 50 [pin_y $placed G]
}
ascot::rect metal3 [expr {50 - $riser_half}] [pin_y $m1_placed G] [expr {50 + $riser_half}] $height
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
    puts [format "%s rail %-4s %s y %.3f to %.3f" $synapse_cell $name $layer $y1 $y2]
}
ascot::finish $synapse_cell [dict create cell $synapse_cell rails [array get rail] bbox [list 0 0 $width $height] \
    pins [dict create VW [list metal3 $vw] VIN [list metal3 $vin]]]
unset synapse_cell
