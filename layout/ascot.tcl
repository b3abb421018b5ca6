# ascot-tiles primitive library, sourced into Magic with the sky130A technology loaded

source [file join [file dirname [info script]] rules.tcl]

namespace eval ascot {
    variable outdir build/mag
    variable built [dict create]
    variable stack {}
}

# geometry

proc ascot::snap {value} {
    return [format %.3f [expr {round($value / [rule grid]) * [rule grid]}]]
}

# derived pitches of a device row, on the grid
namespace eval ascot {
    variable contact_gap [snap [expr {max([rule licon.11], [rule licon.5c])}]]
    variable region_width [snap [expr {[rule licon.1] + 2 * $contact_gap}]]
    variable m1_stripe [snap [expr {max([rule ct.1] + 2 * [rule m1.5], [rule via.1a] + 2 * [rule via.5a])}]]
    variable bus_width $m1_stripe
    variable via_size [snap [expr {[rule via.1a] + 2 * [rule via.4a]}]]
    variable gate_strip_gap [snap [expr {max([rule licon.9] - [rule licon.8a], [rule li.3] + [rule li.5] - [rule licon.5c])}]]
    variable tap_width [snap [expr {[rule licon.1] + 2 * [rule licon.7]}]]
    variable riser_width [snap [expr {max([rule via2.1a] + 2 * [rule met3.4], [rule met3.1])}]]
    variable ring_clearance [snap [expr {max([rule difftap.15b], [rule m1.2] + 0.1)}]]
}

proc ascot::um {value} {
    return "[snap $value]um"
}

proc ascot::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc ascot::shift {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc ascot::grow {box margin} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
}

proc ascot::center {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# A via 1 centred on a point, with its metal 1 and metal 2 pads.
proc ascot::via1 {x y} {
    variable bus_width
    variable via_size
    set half [expr {$bus_width / 2.0}]
    rect metal1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect metal2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set half [expr {$via_size / 2.0}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A via 2 centred on a point. The metal 2 pad takes the larger enclosure
# along x and is no taller than a bus, and the metal 3 pad meets its own
# enclosure on every side.
proc ascot::via2 {x y} {
    set cut [expr {([rule via2.1a] + 2 * [rule via2.4]) / 2.0}]
    set wide [expr {[rule via2.1a] / 2.0 + [rule via2.4a]}]
    set tall [expr {max($cut, [rule m2.1] / 2.0) + 0.01}]
    set pad [expr {max([rule via2.1a] / 2.0 + [rule met3.4], [rule met3.1] / 2.0)}]
    rect metal2 [expr {$x - $wide}] [expr {$y - $tall}] [expr {$x + $wide}] [expr {$y + $tall}]
    rect metal3 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect via2 [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

# A vertical metal 3 riser at x between two metal 2 points, with a via 2 at
# each end. Where an end sits on metal 1, a via 1 goes under its via 2.
proc ascot::riser {x y1 y2 {metal1_ends {}}} {
    variable riser_width
    set half [expr {$riser_width / 2.0}]
    foreach y [list $y1 $y2] end {first second} {
        if {$end in $metal1_ends} {
            via1 $x $y
        }
        via2 $x $y
    }
    rect metal3 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# A port label on metal, numbered in the order the ports are made.
# Magic's label and port commands fail when called from inside a procedure,
# so they are run at global level.
proc ascot::label_port {name layer box} {
    lassign $box x1 y1 x2 y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    uplevel #0 [list label $name c $layer]
    uplevel #0 [list port make]
}

# A net name on metal, for probes after extraction, without a port
proc ascot::label_net {name layer box} {
    lassign $box x1 y1 x2 y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    uplevel #0 [list label $name c $layer]
}

# A block's port on metal of its own, laid over a subcell's rail or pin
proc ascot::own_port {name layer box} {
    rect $layer {*}$box
    label_port $name $layer $box
}

# Ports of a block of synapse tiles on 1 um at the left end of the named rails
proc ascot::rail_ports {rails names} {
    foreach name $names {
        lassign [dict get $rails $name] layer x1 y1 x2 y2
        own_port $name $layer [list $x1 $y1 [expr {$x1 + 1}] $y2]
    }
}

# latch-up

# Largest distance from any point of the diffusion boxes to the centre of the
# nearest tap contact, where the distance to a box is the larger of its x and
# y parts, as Magic's deck grows its tap reach. Boxes are x1 y1 x2 y2 in um.
proc ascot::tap_distance {diffusion contacts} {
    if {[llength $contacts] == 0} {
        error "ascot: no tap contact to measure the latch-up distance to"
    }
    if {[llength $diffusion] == 0} {
        error "ascot: no diffusion to measure the latch-up distance from"
    }
    set half [expr {[rule licon.1] / 2.0}]
    set centres {}
    foreach box $contacts {
        check_box "tap contact" $box
        lassign $box x1 y1 x2 y2
        set dx [expr {min($half, ($x2 - $x1) / 2.0)}]
        set dy [expr {min($half, ($y2 - $y1) / 2.0)}]
        lappend centres [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 - $dx}] [expr {$y2 - $dy}]]
    }
    set worst 0.0
    foreach box $diffusion {
        check_box diffusion $box
        set distance [box_reach $box $centres]
        if {$distance > $worst} {set worst $distance}
    }
    return $worst
}

proc ascot::check_box {what box} {
    if {[llength $box] != 4} {
        error "ascot: a $what box needs four numbers, got '$box'"
    }
    foreach value $box {
        if {![string is double -strict $value]} {
            error "ascot: a $what box holds '$value', which is not a number"
        }
    }
    lassign $box x1 y1 x2 y2
    if {$x2 < $x1 || $y2 < $y1} {
        error "ascot: a $what box '$box' is not lower-left then upper-right"
    }
}

# The farthest point of one box from the nearest of the centres. The answer
# is where the grown centres first cover the box, and as they grow a gap
# closes only where a grown edge meets the box's edge or another grown edge,
# so it is one of those distances. The least one that covers is found by
# bisection.
proc ascot::box_reach {box centres} {
    set candidates {0.0}
    foreach axis {0 1} {
        set edges {}
        foreach centre $centres {
            lappend edges [lindex $centre $axis] [lindex $centre [expr {$axis + 2}]]
        }
        foreach edge $edges {
            foreach side [list [lindex $box $axis] [lindex $box [expr {$axis + 2}]]] {
                lappend candidates [expr {abs($side - $edge)}]
            }
        }
        foreach first $edges {
            foreach second $edges {
                if {$second > $first} {
                    lappend candidates [expr {($second - $first) / 2.0}]
                }
            }
        }
    }
    set candidates [lsort -real -unique $candidates]
    set low 0
    set high [expr {[llength $candidates] - 1}]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[covered $box $centres [lindex $candidates $middle]]} {
            set high $middle
        } else {
            set low [expr {$middle + 1}]
        }
    }
    return [lindex $candidates $low]
}

# Whether the centres, each grown by a distance, cover the whole box. The
# box is cut at every grown edge, and each piece of some area is tested at
# its middle.
proc ascot::covered {box centres distance} {
    set tolerance 1e-9
    set grown [lmap centre $centres {grow $centre $distance}]
    lassign $box bx1 by1 bx2 by2
    set xs [list $bx1 $bx2]
    set ys [list $by1 $by2]
    foreach piece $grown {
        lassign $piece x1 y1 x2 y2
        foreach x [list $x1 $x2] {
            if {$x > $bx1 && $x < $bx2} {lappend xs $x}
        }
        foreach y [list $y1 $y2] {
            if {$y > $by1 && $y < $by2} {lappend ys $y}
        }
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set points {}
    foreach x [lrange $xs 0 end-1] x_next [lrange $xs 1 end] {
        if {$x_next - $x <= $tolerance && [llength $xs] > 2} continue
        foreach y [lrange $ys 0 end-1] y_next [lrange $ys 1 end] {
            if {$y_next - $y <= $tolerance && [llength $ys] > 2} continue
            lappend points [expr {($x + $x_next) / 2.0}] [expr {($y + $y_next) / 2.0}]
        }
    }
    foreach {x y} $points {
        set inside 0
        foreach piece $grown {
            lassign $piece x1 y1 x2 y2
            if {$x >= $x1 - $tolerance && $x <= $x2 + $tolerance && $y >= $y1 - $tolerance && $y <= $y2 + $tolerance} {
                set inside 1
                break
            }
        }
        if {!$inside} {return 0}
    }
    return 1
}

# Stop with an error when a distance is past the latch-up rule
proc ascot::check_reach {what distance} {
    if {$distance > [rule LU] + 1e-9} {
        error "ascot: $what has diffusion [format %.3f $distance] um from the nearest tap contact, over the [rule LU] um of LU.2 and LU.3"
    }
}

# Smallest fold, from 1 up, that brings a row within the latch-up distance.
# A fold of n draws n fingers of W/n for each finger, which keeps the sizes
# that LVS compares after merging parallel devices. distance_of is a command
# that takes n and returns the distance. Returns n, or stops with an error
# when no W/n on the grid of at least least um is close enough.
proc ascot::fold {what W least distance_of} {
    set distance [{*}$distance_of 1]
    if {$distance <= [rule LU] + 1e-9} {
        return 1
    }
    for {set n 2} {double($W) / $n >= $least - 1e-9} {incr n} {
        set part [expr {$W / double($n)}]
        if {abs([snap $part] - $part) > 1e-9} continue
        if {[{*}$distance_of $n] <= [rule LU] + 1e-9} {
            return $n
        }
    }
    error "ascot: $what has diffusion [format %.3f $distance] um from the nearest tap contact, over the [rule LU] um of LU.2 and LU.3, and no fold of its W=$W um fingers down to $least um brings it within"
}

# parameter checks

proc ascot::check_type {type} {
    if {$type ni {n p}} {
        error "ascot: unknown device type '$type' (use n or p)"
    }
}

proc ascot::check_size {W L} {
    if {![string is double -strict $W] || ![string is double -strict $L]} {
        error "ascot: W and L must be numbers in um, got W=$W L=$L"
    }
    if {$W < [rule model.wmin]} {
        error "ascot: W=$W is under the PDK minimum of [rule model.wmin] um"
    }
    if {$L < [rule poly.13]} {
        error "ascot: L=$L is under the thick-oxide minimum of [rule poly.13] um (poly.13)"
    }
    foreach value [list $W $L] {
        if {abs([snap $value] - $value) > 1e-9} {
            error "ascot: $value um is off the [rule grid] um grid"
        }
    }
}

proc ascot::check_count {what value minimum} {
    if {![string is integer -strict $value] || $value < $minimum} {
        error "ascot: $what must be a whole number of at least $minimum, got '$value'"
    }
}

proc ascot::name_part {value} {
    return [string map {. p - m} [format %g $value]]
}

# cell bookkeeping

# Cells nest while they are built: a block that asks for a primitive gets it
# built, saved and left, and is then loaded again to go on.
proc ascot::begin {name} {
    variable stack
    if {$name in [cellname list allcells]} {
        error "ascot: cell $name exists already"
    }
    lappend stack $name
    load $name -silent
    box values 0 0 0 0
}

proc ascot::finish {name info} {
    variable outdir
    variable built
    variable stack
    if {[lindex $stack end] ne $name} {
        error "ascot: finishing $name while [lindex $stack end] is open"
    }
    file mkdir $outdir
    set here [pwd]
    cd $outdir
    set failed [catch {save $name} message]
    cd $here
    if {$failed} {
        error "ascot: could not save $name: $message"
    }
    dict set built $name $info
    set stack [lrange $stack 0 end-1]
    if {[llength $stack] > 0} {
        load [lindex $stack end] -silent
    }
    return $info
}

proc ascot::cached {name} {
    variable built
    if {[dict exists $built $name]} {
        return [dict get $built $name]
    }
    return ""
}

# Place a built primitive with its lower-left bounding corner at (x, y).
# Returns its info with the pins and the bounding box moved into the parent.
proc ascot::place {info x y} {
    lassign [dict get $info bbox] bx by
    set dx [expr {$x - $bx}]
    set dy [expr {$y - $by}]
    box values 0 0 0 0
    getcell [dict get $info cell] child 0 0 parent [um $dx] [um $dy]
    set moved [dict create cell [dict get $info cell] bbox [shift [dict get $info bbox] $dx $dy]]
    dict for {pin shape} [dict get $info pins] {
        lassign $shape layer box
        dict set moved pins $pin [list $layer [shift $box $dx $dy]]
    }
    foreach key {kind type pattern} {
        if {[dict exists $info $key]} {dict set moved $key [dict get $info $key]}
    }
    foreach key {inner outer} {
        if {[dict exists $info $key]} {dict set moved $key [shift [dict get $info $key] $dx $dy]}
    }
    if {[dict exists $info taps]} {
        dict set moved taps [lmap box [dict get $info taps] {shift $box $dx $dy}]
    }
    return $moved
}

# A box mirrored about y = 0, then moved by (dx, dy)
proc ascot::flip {box dx dy} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 + $dx}] [expr {$dy - $y2}] [expr {$x2 + $dx}] [expr {$dy - $y1}]
}

# Place a built cell upside down with the lower-left corner of its flipped
# bounding box at (x, y). Returns its info with the bounding box, pins and
# rails flipped into the parent.
proc ascot::place_upside_down {info x y} {
    lassign [dict get $info bbox] bx - - by2
    set dx [expr {$x - $bx}]
    set dy [expr {$y + $by2}]
    box values 0 0 0 0
    getcell [dict get $info cell] v child 0 0 parent [um $dx] [um $dy]
    set moved [dict create cell [dict get $info cell] bbox [flip [dict get $info bbox] $dx $dy] pins {} rails {}]
    if {[dict exists $info pins]} {
        dict for {pin shape} [dict get $info pins] {
            lassign $shape layer box
            dict set moved pins $pin [list $layer [flip $box $dx $dy]]
        }
    }
    if {[dict exists $info rails]} {
        dict for {name shape} [dict get $info rails] {
            dict set moved rails $name [list [lindex $shape 0] {*}[flip [lrange $shape 1 4] $dx $dy]]
        }
    }
    return $moved
}

proc ascot::pin {info name} {
    return [lindex [dict get $info pins $name] 1]
}

# Where a device row's strips, buses and regions fall, worked out before
# anything is painted
proc ascot::row_outline {W L gates drains} {
    variable contact_gap
    variable region_width
    variable m1_stripe
    variable bus_width
    variable gate_strip_gap

    set count [llength $gates]
    set pitch [expr {$region_width + $L}]
    set length [expr {$count * $pitch + $region_width}]
    set cut [rule licon.1]
    set split [expr {"H" in $gates}]
    if {$split} {
        set gates [lmap gate $gates {expr {$gate eq "dummy" ? "tie" : $gate}}]
    }
    set ties [expr {"tie" in $gates}]

    # A strip that passes over the far end of the other net's gates must
    # clear their poly end caps.
    set strip_gap $gate_strip_gap
    if {$split} {
        set strip_gap [snap [expr {max($gate_strip_gap, [rule poly.8] + [rule poly.2])}]]
    }

    # buses
    set m1_margin [expr {($m1_stripe - $cut) / 2.0}]
    set x_low [expr {$contact_gap - $m1_margin}]
    set x_high [expr {$length - $contact_gap + $m1_margin}]
    set gate_bus_low [expr {$W + $strip_gap + [rule licon.8a] - $m1_margin}]
    set gate_bus [list $x_low $gate_bus_low $x_high [expr {$gate_bus_low + $bus_width}]]
    set lower_bus_high [expr {$W - $gate_bus_low}]
    set lower_bus [list $x_low [expr {$lower_bus_high - $bus_width}] $x_high $lower_bus_high]
    set metal2_nets $drains
    if {$split} {
        set metal2_nets [linsert $drains 0 S]
    }
    set buses [dict create]
    set top $W
    foreach net $metal2_nets {
        dict set buses $net [list $x_low [expr {$top - $bus_width}] $x_high $top]
        set top [expr {$top - $bus_width - [rule m2.2]}]
    }

    set strip_low [expr {$W + $strip_gap}]
    set strip_high [expr {$strip_low + $cut + 2 * [rule licon.8a]}]
    set pad_high [expr {-$strip_gap}]
    set pad_low [expr {$pad_high - $cut - 2 * [rule licon.8a]}]

    # the strips' poly reaches 5 nm past their buses
    set bbox [list [expr {$contact_gap - [rule li.5]}] [expr {min($pad_low, [lindex $lower_bus 1])}] \
        [expr {$length - $contact_gap + [rule li.5]}] [expr {max($strip_high, [lindex $gate_bus 3])}]]

    # source and drain regions, without the channels, which the latch-up rules leave out
    set diffusion {}
    for {set index 0} {$index <= $count} {incr index} {
        set x [expr {$index * $pitch}]
        lappend diffusion [list $x 0 [expr {$x + $region_width}] $W]
    }

    return [dict create count $count pitch $pitch length $length cut $cut split $split gates $gates \
        ties $ties strip_gap $strip_gap m1_margin $m1_margin x_low $x_low x_high $x_high \
        gate_bus $gate_bus lower_bus $lower_bus metal2_nets $metal2_nets buses $buses \
        strip_low $strip_low strip_high $strip_high pad_high $pad_high pad_low $pad_low \
        bbox $bbox diffusion $diffusion]
}

# Device row: one diffusion strip, gates across it, a contact column in every
# source or drain region. Each drain net runs on its own metal 2 bus over the
# row. Gates marked G join a poly strip over the row with a metal 1 bus above
# it. When some gates are marked H they join a second strip under the row
# instead, and the source moves from its metal 1 bus under the row to the top
# metal 2 bus. End gates may be dummies tied to the source bus under the row,
# or ties, whose pad over the row joins the end region on metal 1. Regions
# named X1, X2 and so on are left without contacts, as the inner nodes of a
# series string.
proc ascot::paint_row {type W L regions gates drains {shared ""}} {
    variable contact_gap
    variable region_width
    variable m1_stripe
    variable bus_width

    set diff [dict get {n mvndiff p mvpdiff} $type]
    set contact [dict get {n mvndc p mvpdc} $type]
    set enclosure [rule licon.5c]
    set outline [row_outline $W $L $gates $drains]
    dict with outline {}

    # diffusion and gates
    rect $diff 0 0 $length $W
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$index * $pitch + $region_width}]
        set middle [expr {$x + $L / 2.0}]
        set half [expr {$cut / 2.0}]
        switch -- [lindex $gates $index] {
            G {
                rect poly $x [expr {-[rule poly.8]}] [expr {$x + $L}] $strip_low
            }
            H {
                rect poly $x $pad_high [expr {$x + $L}] [expr {$W + [rule poly.8]}]
            }
            default {
                if {$ties} {
                    rect poly $x [expr {-[rule poly.8]}] [expr {$x + $L}] $strip_high
                    set contact_low [expr {$strip_low + [rule licon.8a]}]
                } else {
                    rect poly $x $pad_low [expr {$x + $L}] [expr {$W + [rule poly.8]}]
                    set contact_low [expr {$pad_low + [rule licon.8a]}]
                }
                set contact_box [list [expr {$middle - $half}] $contact_low [expr {$middle + $half}] [expr {$contact_low + $cut}]]
                rect polycont {*}$contact_box
                rect locali {*}[grow $contact_box [rule li.5]]
                rect viali {*}$contact_box
                if {$ties} {
                    set tie [expr {$index == 0 ? 0 : $index + 1}]
                    set stripe [expr {$tie * $pitch + $contact_gap - $m1_margin}]
                    set pad_left [expr {min($stripe, $middle - $m1_stripe / 2.0)}]
                    set pad_right [expr {max($stripe + $m1_stripe, $middle + $m1_stripe / 2.0)}]
                    rect metal1 $pad_left [expr {$contact_low - $m1_margin}] $pad_right [expr {$contact_low + $cut + $m1_margin}]
                    rect metal1 $stripe [expr {$W - 0.01}] [expr {$stripe + $m1_stripe}] [expr {$contact_low + $cut + $m1_margin}]
                }
            }
        }
    }

    # gate strips with their contacts, local interconnect and metal 1 buses.
    # A strip named in shared is left to the parent, which draws it once for
    # two rows.
    set pins [dict create]
    set strips [dict create]
    foreach net {G H} low [list $strip_low $pad_low] bus [list $gate_bus $lower_bus] {
        set fingers [lsearch -all -exact $gates $net]
        if {[llength $fingers] == 0} {
            continue
        }
        set first [expr {[lindex $fingers 0] * $pitch + $region_width}]
        set last [expr {[lindex $fingers end] * $pitch + $region_width + $L}]
        if {$ties} {
            lset bus 0 [expr {$first + [rule licon.8a] - $m1_margin}]
            lset bus 2 [expr {$last - [rule licon.8a] + $m1_margin}]
        }
        dict set strips $net [list $first $last $low]
        dict set pins $net [list metal1 $bus]
        if {$net ni $shared} {
            gate_strip $first $last $low $bus
        }
    }
    if {!$split} {
        rect metal1 {*}$lower_bus
        dict set pins S [list metal1 $lower_bus]
    }

    # source and drain regions
    for {set index 0} {$index <= $count} {incr index} {
        set net [lindex $regions $index]
        if {[regexp {^X[0-9]+$} $net]} {
            continue
        }
        set x [expr {$index * $pitch + $contact_gap}]
        set cut_box [list $x $enclosure [expr {$x + $cut}] [expr {$W - $enclosure}]]
        rect $contact {*}$cut_box
        rect locali {*}[grow $cut_box [rule li.5]]
        rect viali {*}$cut_box
        set stripe_low 0
        if {$net ni $metal2_nets} {
            set stripe_low [lindex $lower_bus 1]
        }
        rect metal1 [expr {$x - $m1_margin}] $stripe_low [expr {$x + $cut + $m1_margin}] $W
        if {$net in $metal2_nets} {
            set bus [dict get $buses $net]
            rect metal2 {*}$bus
            via1 [expr {$x + $cut / 2.0}] [lindex [center $bus] 1]
        }
    }

    dict for {net bus} $buses {
        dict set pins $net [list metal2 $bus]
    }
    return [dict create pins $pins bbox $bbox pitch $pitch length $length strips $strips]
}

# Poly strip over gate ends from x first to last, bottom at low, with its
# contact bar and metal 1 bus
proc ascot::gate_strip {first last low bus} {
    set cut [rule licon.1]
    rect poly $first $low $last [expr {$low + $cut + 2 * [rule licon.8a]}]
    set contact_low [expr {$low + [rule licon.8a]}]
    set contact_box [list [expr {$first + [rule licon.8a]}] $contact_low \
        [expr {$last - [rule licon.8a]}] [expr {$contact_low + $cut}]]
    rect polycont {*}$contact_box
    rect locali {*}[grow $contact_box [rule li.5]]
    rect viali {*}$contact_box
    rect metal1 {*}$bus
}

# Smallest W that holds a number of stacked drain buses.
proc ascot::row_min_width {buses} {
    variable bus_width
    return [snap [expr {max([rule model.wmin], $buses * $bus_width + ($buses - 1) * [rule m2.2])}]]
}

# Latch-up distance of one row in the ring that ring_for gives it
proc ascot::row_distance {W L gates drains} {
    set outline [row_outline $W $L $gates $drains]
    return [tap_distance [dict get $outline diffusion] [ring_taps [dict get $outline bbox]]]
}

# A generator that folds returns the cell of its folded parameters, which is
# kept under its own name too
proc ascot::folded {name info} {
    variable built
    dict set built $name $info
    return $info
}

# leaf device

proc ascot::device {type W L fingers} {
    check_type $type
    check_size $W $L
    check_count fingers $fingers 1
    set name "ascot_dev_${type}_w[name_part $W]_l[name_part $L]_f$fingers"
    set info [cached $name]
    if {$info ne ""} {return $info}
    set n [fold "device $name" $W [rule model.wmin] [list ascot::device_distance $W $L $fingers]]
    if {$n > 1} {
        return [folded $name [device $type [snap [expr {$W / double($n)}]] $L [expr {$fingers * $n}]]]
    }

    set regions {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend regions [expr {$index % 2 ? "D" : "S"}]
    }
    set gates [lrepeat $fingers G]

    begin $name
    set row [paint_row $type $W $L $regions $gates D]
    return [finish $name [dict create cell $name kind device type $type \
        pins [dict get $row pins] bbox [dict get $row bbox]]]
}

proc ascot::device_distance {W L fingers n} {
    return [row_distance [expr {$W / double($n)}] $L [lrepeat [expr {$fingers * $n}] G] D]
}

# matched mirror

# Drain-region order for an interdigitated mirror: input regions A, output
# regions B, arranged as a palindrome so both centroids sit at the middle.
proc ascot::mirror_pattern {units ratio} {
    set input $units
    set output [expr {$units * $ratio}]
    set total [expr {$input + $output}]
    if {$input % 2 && $output % 2} {
        error "ascot: a mirror of $units input and [expr {$units * $ratio}] output regions cannot be interdigitated symmetrically"
    }
    set half [expr {$total / 2}]
    set left {}
    set placed_input 0
    for {set index 0} {$index < $half} {incr index} {
        # spread the input regions evenly over the half row
        set due [expr {int(floor(($index + 1) * ($input / 2) / double($half) + 0.5))}]
        if {$placed_input < $due} {
            lappend left A
            incr placed_input
        } else {
            lappend left B
        }
    }
    set middle {}
    if {$total % 2} {
        set middle [expr {$input % 2 ? "A" : "B"}]
    }
    return [concat $left $middle [lreverse $left]]
}

# Dummy, then two fingers round each drain region, then dummy
proc ascot::mirror_plan {pattern} {
    set regions [list S S]
    set gates [list dummy]
    foreach drain $pattern {
        lappend regions [expr {$drain eq "A" ? "IN" : "OUT"}] S
        lappend gates G G
    }
    lappend regions S
    lappend gates dummy
    return [list $regions $gates]
}

proc ascot::mirror_distance {W L ratio units buses n} {
    lassign [mirror_plan [mirror_pattern [expr {$units * $n}] $ratio]] - gates
    return [row_distance [expr {$W / double($n)}] $L $gates $buses]
}

proc ascot::mirror {type W L ratio {units 2} {order in_top}} {
    check_type $type
    check_size $W $L
    check_count units $units 1
    if {![string is integer -strict $ratio] || $ratio < 1 || $ratio > 8} {
        error "ascot: mirror ratio must be a whole number from 1 to 8, got '$ratio'"
    }
    if {$order ni {in_top out_top}} {
        error "ascot: mirror bus order must be in_top or out_top, got '$order'"
    }
    set pattern [mirror_pattern $units $ratio]
    if {$W < [row_min_width 2]} {
        error "ascot: mirror W=$W cannot hold two drain buses, use at least [row_min_width 2] um"
    }
    set name "ascot_mirror_${type}_w[name_part $W]_l[name_part $L]_r${ratio}_u${units}_$order"
    set info [cached $name]
    if {$info ne ""} {return $info}
    set buses [expr {$order eq "in_top" ? {IN OUT} : {OUT IN}}]
    set n [fold "mirror $name" $W [row_min_width 2] [list ascot::mirror_distance $W $L $ratio $units $buses]]
    if {$n > 1} {
        return [folded $name [mirror $type [snap [expr {$W / double($n)}]] $L $ratio [expr {$units * $n}] $order]]
    }
    lassign [mirror_plan $pattern] regions gates

    begin $name
    set row [paint_row $type $W $L $regions $gates $buses]

    # diode connection: every input stripe runs up into the gate bus
    variable contact_gap
    variable m1_stripe
    set pitch [dict get $row pitch]
    set gate_bus [lindex [dict get $row pins G] 1]
    foreach index [lsearch -all -exact $regions IN] {
        set x [expr {$index * $pitch + $contact_gap + [rule licon.1] / 2.0}]
        rect metal1 [expr {$x - $m1_stripe / 2.0}] 0 [expr {$x + $m1_stripe / 2.0}] [lindex $gate_bus 3]
    }

    return [finish $name [dict create cell $name kind mirror type $type pattern $pattern \
        pins [dict get $row pins] bbox [dict get $row bbox]]]
}

# single-device array

# One logical device of equal units on one diffusion, with a dummy at each
# end tied to its end region. In parallel the units share alternate source
# and drain regions. In series they form one string from S to D, so the
# logical device has L times the unit count.
proc ascot::device_array {type W L count connection} {
    check_type $type
    check_size $W $L
    check_count count $count 1
    if {$connection ni {parallel series}} {
        error "ascot: device_array connection must be parallel or series, got '$connection'"
    }
    set name "ascot_array_${type}_w[name_part $W]_l[name_part $L]_n${count}_[string index $connection 0]"
    set info [cached $name]
    if {$info ne ""} {return $info}
    if {$connection eq "parallel"} {
        set n [fold "device_array $name" $W [rule model.wmin] [list ascot::array_distance $W $L $count]]
        if {$n > 1} {
            return [folded $name [device_array $type [snap [expr {$W / double($n)}]] $L [expr {$count * $n}] parallel]]
        }
    } else {
        # a string folded would be strings in parallel, another device
        check_reach "device_array $name, a series string that cannot be folded," [array_distance $W $L $count 1]
    }

    set regions [list S S]
    if {$connection eq "parallel"} {
        for {set index 1} {$index <= $count} {incr index} {
            lappend regions [expr {$index % 2 ? "D" : "S"}]
        }
    } else {
        for {set index 1} {$index < $count} {incr index} {
            lappend regions X$index
        }
        lappend regions D
    }
    lappend regions [lindex $regions end]
    set gates [concat tie [lrepeat $count G] tie]

    begin $name
    set row [paint_row $type $W $L $regions $gates D]
    return [finish $name [dict create cell $name kind array type $type \
        pins [dict get $row pins] bbox [dict get $row bbox]]]
}

proc ascot::array_distance {W L count n} {
    return [row_distance [expr {$W / double($n)}] $L [concat tie [lrepeat [expr {$count * $n}] G] tie] D]
}

# common-centroid pair

# Drain-region order of the first row of a pair. One row is a palindrome of
# ABBA groups, so both centroids sit at its middle. With two rows the second
# row swaps A and B, so every position holds one region of each device and
# any unit count shares a centroid.
proc ascot::pair_pattern {units rows} {
    if {$rows == 1 && $units % 2} {
        error "ascot: a pair of $units units a side cannot share a centroid in one row, use an even count or two rows"
    }
    set pattern {}
    for {set index 0} {[llength $pattern] < 2 * $units} {incr index} {
        lappend pattern {*}[lindex {{A B} {B A}} [expr {$index % 2}]]
    }
    return $pattern
}

proc ascot::pair_row_plan {pattern top} {
    set regions [list S S]
    set gates [list dummy]
    foreach drain $pattern {
        lappend regions D$drain S
        set gate [expr {$drain eq $top ? "G" : "H"}]
        lappend gates $gate $gate
    }
    lappend regions S
    lappend gates dummy
    return [list $regions $gates]
}

proc ascot::pair_row {name type W L pattern top bottom drains shared} {
    lassign [pair_row_plan $pattern $top] regions gates
    begin $name
    set row [paint_row $type $W $L $regions $gates $drains $shared]
    return [finish $name [dict create cell $name type $type \
        pins [dict get $row pins] bbox [dict get $row bbox] strips [dict get $row strips]]]
}

# How far the second row of a pair sits under the first, from the rows' boxes
# and the buses of B's strips, each in its own row's coordinates. The second
# row shares B's strip with the first, or leaves room for a tap row.
proc ascot::pair_offset {upper_box upper_strip lower_box lower_strip tap_row} {
    variable ring_clearance
    variable tap_width
    if {$tap_row} {
        return [expr {[lindex $upper_box 1] - 2 * $ring_clearance - $tap_width - [lindex $lower_box 3]}]
    }
    return [expr {[lindex $upper_strip 1] - [lindex $lower_strip 1]}]
}

# The bottom of the tap row under a pair's first row, from that row's box
proc ascot::tap_row_bottom {upper_box} {
    variable ring_clearance
    variable tap_width
    return [expr {[lindex $upper_box 1] - $ring_clearance - $tap_width}]
}

# The metal 2 columns of join_rows lie outside the source bus's ends
proc ascot::join_margin {} {
    variable bus_width
    return [expr {2 * ($bus_width + [rule m2.2])}]
}

# The contact bar of a tap row whose tap runs from x1 to x2 with its bottom at y
proc ascot::tap_row_contact {x1 x2 y} {
    set inset [rule licon.7]
    return [list [expr {$x1 + $inset}] [expr {$y + $inset}] [expr {$x2 - $inset}] [expr {$y + $inset + [rule licon.1]}]]
}

# Where a pair's diffusion and taps fall, in the first row's coordinates,
# before anything is painted: its box, its diffusion and the contact bars of
# its tap row and of the ring that ring_for gives it
proc ascot::pair_plan {W L units rows tap_row} {
    set pattern [pair_pattern $units $rows]
    lassign [pair_row_plan $pattern A] - gates
    set upper [row_outline $W $L $gates {DA DB}]
    set diffusion [dict get $upper diffusion]
    lassign [dict get $upper bbox] x1 y1 x2 y2
    set taps {}
    if {$rows == 2} {
        lassign [pair_row_plan [string map {A B B A} $pattern] B] - gates
        set lower [row_outline $W $L $gates {DB DA}]
        set offset [pair_offset [dict get $upper bbox] [dict get $upper lower_bus] \
            [dict get $lower bbox] [dict get $lower gate_bus] $tap_row]
        foreach box [dict get $lower diffusion] {
            lappend diffusion [shift $box 0 $offset]
        }
        set x1 [expr {[dict get $upper x_low] - [join_margin]}]
        set x2 [expr {[dict get $upper x_high] + [join_margin]}]
        set y1 [expr {[lindex [dict get $lower bbox] 1] + $offset}]
        if {$tap_row} {
            lappend taps [tap_row_contact $x1 $x2 [tap_row_bottom [dict get $upper bbox]]]
        }
    }
    set bbox [list $x1 $y1 $x2 $y2]
    return [dict create bbox $bbox diffusion $diffusion taps [concat [ring_taps $bbox] $taps]]
}

# Latch-up distance of a pair folded n times
proc ascot::pair_distance {W L units rows tap_row n} {
    set plan [pair_plan [expr {$W / double($n)}] $L [expr {$units * $n}] $rows $tap_row]
    return [tap_distance [dict get $plan diffusion] [dict get $plan taps]]
}

# Two devices A and B with a shared source, in one or two rows. A's gates
# join the strip over the first row (pin GA), B's the strip under it (pin GB),
# and the source and both drains run on metal 2 buses over the row. A second
# row sits under the first, sharing B's strip, and its buses are joined to the
# first row's at the row ends. Where the rows would stand too far from the
# ring, a tap row goes between them and B's two strips are joined on metal 2
# across it. Fingers that are still too far are folded.
proc ascot::pair_cc {type W L units {rows 1}} {
    variable bus_width
    check_type $type
    check_size $W $L
    check_count units $units 1
    if {$rows ni {1 2}} {
        error "ascot: a pair has one or two rows, got '$rows'"
    }
    set pattern [pair_pattern $units $rows]
    if {$W < [row_min_width 3]} {
        error "ascot: pair W=$W cannot hold its source and two drain buses, use at least [row_min_width 3] um"
    }
    set name "ascot_pair_${type}_w[name_part $W]_l[name_part $L]_u${units}_r$rows"
    set info [cached $name]
    if {$info ne ""} {return $info}

    # latch-up: the tap row first, then a fold
    set tap_row [expr {$rows == 2 && [pair_distance $W $L $units 2 0 1] > [rule LU] + 1e-9}]
    set n [fold "pair $name" $W [row_min_width 3] [list ascot::pair_distance $W $L $units $rows $tap_row]]
    if {$n > 1} {
        return [folded $name [pair_cc $type [snap [expr {$W / double($n)}]] $L [expr {$units * $n}] $rows]]
    }

    set base "ascot_pairrow_${type}_w[name_part $W]_l[name_part $L]_u$units"
    set shared [expr {$rows == 2 && !$tap_row ? "H" : ""}]
    set first [pair_row ${base}_a$rows $type $W $L $pattern A B {DA DB} $shared]
    if {$rows == 2} {
        set swapped [string map {A B B A} $pattern]
        set second [pair_row ${base}_b$rows $type $W $L $swapped B A {DB DA} [expr {$tap_row ? "" : "G"}]]
    }

    begin $name
    set upper [place $first 0 0]
    set pins [dict create S [dict get $upper pins S] DA [dict get $upper pins DA] \
        DB [dict get $upper pins DB] GA [dict get $upper pins G] GB [dict get $upper pins H]]
    set bbox [dict get $upper bbox]
    if {$rows == 2} {
        set offset [expr {[pair_offset [dict get $first bbox] [pin $first H] [dict get $second bbox] [pin $second G] $tap_row] \
            - [lindex [dict get $first bbox] 1]}]
        lassign [dict get $upper bbox] x1
        lassign [dict get $second bbox] - y1
        set lower [place $second $x1 [expr {$y1 + $offset}]]
        set bbox [join_rows $upper $lower]
    }
    if {$rows == 2 && $tap_row} {
        set taps [list [tap_row $type [lindex $bbox 0] [lindex $bbox 2] [tap_row_bottom [dict get $upper bbox]]]]

        # B's strips, joined on metal 2 across the tap row at both ends
        set half [expr {$bus_width / 2.0}]
        lassign [pin $upper H] ax1 ay1 ax2 ay2
        lassign [pin $lower G] bx1 by1 bx2 by2
        foreach x [list [expr {max($ax1, $bx1) + $half}] [expr {min($ax2, $bx2) - $half}]] {
            via1 $x [expr {($ay1 + $ay2) / 2.0}]
            via1 $x [expr {($by1 + $by2) / 2.0}]
            rect metal2 [expr {$x - $half}] [expr {($by1 + $by2) / 2.0}] [expr {$x + $half}] [expr {($ay1 + $ay2) / 2.0}]
        }
    } elseif {$rows == 2} {
        # B's strip, drawn once over the gates of both rows
        lassign [dict get $first strips H] first_a last_a low
        lassign [dict get $second strips G] first_b last_b
        lassign [dict get $first bbox] fx fy
        set dx [expr {[lindex [dict get $upper bbox] 0] - $fx}]
        set dy [expr {[lindex [dict get $upper bbox] 1] - $fy}]
        set start [expr {min($first_a, $first_b)}]
        set end [expr {max($last_a, $last_b)}]
        set bus [pin $upper H]
        set bus [lreplace $bus 0 0 [expr {min([lindex $bus 0], [lindex [pin $lower G] 0])}]]
        set bus [lreplace $bus 2 2 [expr {max([lindex $bus 2], [lindex [pin $lower G] 2])}]]
        gate_strip [expr {$start + $dx}] [expr {$end + $dx}] [expr {$low + $dy}] $bus
        dict set pins GB [list metal1 $bus]
    }
    set info [dict create cell $name kind pair type $type pattern $pattern rows $rows pins $pins bbox $bbox]
    if {$tap_row} {
        dict set info taps $taps
    }
    return [finish $name $info]
}

# A tap row of the ring's kind from x1 to x2 with its bottom at y, drawn
# like a ring side. ring_around joins it to the ring. Returns its box.
proc ascot::tap_row {type x1 x2 y} {
    variable tap_width
    set box [list $x1 $y $x2 [expr {$y + $tap_width}]]
    set bar [tap_row_contact $x1 $x2 $y]
    rect [dict get {n mvpsd p mvnsd} $type] {*}$box
    rect [dict get {n mvpsc p mvnsc} $type] {*}$bar
    rect viali {*}$bar
    rect locali {*}$box
    rect metal1 {*}$box
    return $box
}

# Drains on metal 2 columns at the left end, the source and A's gates at the
# right end. The second row's drain buses are in the other order, so no bus
# run crosses a column of another net.
proc ascot::join_rows {upper lower} {
    variable bus_width
    set half [expr {$bus_width / 2.0}]
    set space [rule m2.2]
    set low [lindex [pin $upper S] 0]
    set high [lindex [pin $upper S] 2]

    set x [expr {$low - $space - $half}]
    foreach net {DB DA} {
        set top [lindex [center [pin $upper $net]] 1]
        set bottom [lindex [center [pin $lower $net]] 1]
        rect metal2 [expr {$x - $half}] [expr {$bottom - $half}] [expr {$x + $half}] [expr {$top + $half}]
        foreach row [list $upper $lower] {
            lassign [pin $row $net] - y1 - y2
            rect metal2 [expr {$x - $half}] $y1 $low $y2
        }
        set left [expr {$x - $half}]
        set x [expr {$x - $bus_width - $space}]
    }

    set x [expr {$high + $space + $half}]
    set top [lindex [center [pin $upper S]] 1]
    set bottom [lindex [center [pin $lower S]] 1]
    rect metal2 [expr {$x - $half}] [expr {$bottom - $half}] [expr {$x + $half}] [expr {$top + $half}]
    foreach row [list $upper $lower] {
        lassign [pin $row S] - y1 - y2
        rect metal2 $high $y1 [expr {$x + $half}] $y2
    }

    # A's gate: from the end of each bus round the source column
    set x [expr {$x + $bus_width + $space}]
    set right [expr {$x + $half}]
    set ends {}
    foreach bus [list [pin $upper G] [pin $lower H]] {
        lassign $bus x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        via1 [expr {$x2 - $half}] $y
        rect metal2 [expr {$x2 - $bus_width}] $y1 $right $y2
        lappend ends $y
    }
    rect metal2 [expr {$x - $half}] [expr {[lindex $ends 1] - $half}] $right [expr {[lindex $ends 0] + $half}]

    lassign [dict get $upper bbox] - - - top
    lassign [dict get $lower bbox] - bottom
    return [list $left $bottom $right $top]
}

# MIM capacitor

# A cap_mim_m3_1 of w by l um (x by y): the capm rectangle on its metal 3
# plate, which encloses it by capm.3, and a contact bar of one row of via 3
# along its top edge under a metal 4 bar. The parent joins the plate (pin
# PLATE, metal 3) and the top plate (pin TOP, metal 4), and keeps other
# metal 3 capm.11 away from the capm.
proc ascot::mim {w l} {
    foreach value [list $w $l] {
        if {![string is double -strict $value]} {
            error "ascot: MIM sides must be numbers in um, got w=$w l=$l"
        }
        if {$value < [rule capm.1]} {
            error "ascot: MIM side $value um is under the capm width of [rule capm.1] um (capm.1)"
        }
        if {abs([snap $value] - $value) > 1e-9} {
            error "ascot: $value um is off the [rule grid] um grid"
        }
    }
    set name "ascot_mim_w[name_part $w]_l[name_part $l]"
    set info [cached $name]
    if {$info ne ""} {return $info}

    # Magic's mimcc is the via 3 cut with its own enclosure, so it sits
    # capm.4 less that enclosure inside the capm.
    set inset [expr {[rule capm.4] - [rule via3.4]}]
    set bar_height [expr {[rule via3.1] + 2 * [rule via3.4]}]
    set bar [list $inset [expr {$l - $inset - $bar_height}] [expr {$w - $inset}] [expr {$l - $inset}]]
    set top [grow $bar [expr {[rule met4.3] - [rule via3.4]}]]
    set plate [grow [list 0 0 $w $l] [rule capm.3]]

    begin $name
    rect metal3 {*}$plate
    rect mimcap 0 0 $w $l
    rect mimcc {*}$bar
    rect metal4 {*}$top
    return [finish $name [dict create cell $name kind mim w $w l $l \
        pins [dict create TOP [list metal4 $top] PLATE [list metal3 $plate]] bbox $plate]]
}

# A via 3 centred on a point, with its metal 3 and metal 4 pads.
proc ascot::via3 {x y} {
    set cut [expr {[rule via3.1] / 2.0 + [rule via3.4]}]
    set pad [expr {max([rule via3.1] / 2.0 + [rule via3.5], [rule met3.1] / 2.0)}]
    rect metal3 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    set pad [expr {max([rule via3.1] / 2.0 + [rule met4.3], [rule met4.1] / 2.0)}]
    rect metal4 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect via3 [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

# guard ring

# A closed tap ring around a box: p tap for nfets, n tap in n-well for pfets.
# The ring's inner edge clears the box by the spacing that the enclosed
# devices need. Returns the ring cell with its metal 1 ring as pin RING.
proc ascot::guard_ring {kind box {width ""}} {
    variable tap_width
    if {$kind ni {ptap ntap}} {
        error "ascot: unknown guard ring kind '$kind' (use ptap or ntap)"
    }
    if {[llength $box] != 4} {
        error "ascot: a guard ring box needs four numbers, got '$box'"
    }
    foreach value $box {
        if {![string is double -strict $value]} {
            error "ascot: guard ring box '$box' holds a value that is not a number"
        }
    }
    if {$width eq ""} {set width $tap_width}
    if {![string is double -strict $width] || $width < $tap_width} {
        error "ascot: guard ring width must be at least $tap_width um, got '$width'"
    }
    lassign $box x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "ascot: guard ring box '$box' cannot close, its corners are not lower-left then upper-right"
    }

    variable ring_clearance
    set inner [grow [list $x1 $y1 $x2 $y2] $ring_clearance]
    set outer [grow $inner $width]
    set name "ascot_ring_${kind}_[name_part [expr {$x2 - $x1}]]x[name_part [expr {$y2 - $y1}]]_w[name_part $width]"
    set info [cached $name]
    if {$info ne ""} {return $info}

    set tap [dict get {ptap mvpsd ntap mvnsd} $kind]
    set contact [dict get {ptap mvpsc ntap mvnsc} $kind]

    begin $name
    if {$kind eq "ntap"} {
        rect nwell {*}[grow $outer [rule difftap.19]]
    }
    lassign $inner ix1 iy1 ix2 iy2
    lassign $outer ox1 oy1 ox2 oy2
    set sides [list \
        [list $ox1 $oy1 $ox2 $iy1] [list $ox1 $iy2 $ox2 $oy2] \
        [list $ox1 $iy1 $ix1 $iy2] [list $ix2 $iy1 $ox2 $iy2]]
    foreach side $sides {
        rect $tap {*}$side
        rect locali {*}$side
        rect metal1 {*}$side
    }

    # contact and mcon rings down the middle of the tap
    foreach layer [list $contact viali] {
        foreach bar [ring_contacts $inner $width] {
            rect $layer {*}$bar
        }
    }

    set bbox $outer
    if {$kind eq "ntap"} {
        set bbox [grow $outer [rule difftap.19]]
    }
    return [finish $name [dict create cell $name kind ring type $kind inner $inner outer $outer \
        pins [dict create RING [list metal1 [list $ox1 $oy1 $ox2 $iy1]]] bbox $bbox]]
}

# The four contact bars down the middle of a ring side of the given width,
# bottom, top, left and right
proc ascot::ring_contacts {inner width} {
    set inset [expr {($width - [rule licon.1]) / 2.0}]
    lassign [grow $inner $inset] mx1 my1 mx2 my2
    lassign [grow $inner [expr {$width - $inset}]] nx1 ny1 nx2 ny2
    return [list [list $nx1 $ny1 $nx2 $my1] [list $nx1 $my2 $nx2 $ny2] \
        [list $nx1 $my1 $mx1 $my2] [list $mx2 $my1 $nx2 $my2]]
}

# The contact bars of the ring that ring_for puts round a box
proc ascot::ring_taps {bbox} {
    variable ring_clearance
    variable tap_width
    return [ring_contacts [grow $bbox $ring_clearance] $tap_width]
}

# The ring that fits a primitive, built around a box of its size at the origin.
proc ascot::ring_for {info} {
    lassign [dict get $info bbox] x1 y1 x2 y2
    set kind [dict get {n ptap p ntap} [dict get $info type]]
    return [guard_ring $kind [list 0 0 [expr {$x2 - $x1}] [expr {$y2 - $y1}]]]
}

# Put a ring around a placed primitive, as a sibling instance in the parent,
# and join the primitive's tap rows to its sides on local interconnect and
# metal 1.
proc ascot::ring_around {placed} {
    variable tap_width
    lassign [dict get $placed bbox] x1 y1
    set ring [ring_for $placed]
    lassign [dict get $ring bbox] bx by
    set ring [place $ring [expr {$x1 + $bx}] [expr {$y1 + $by}]]
    if {[dict exists $placed taps]} {
        lassign [dict get $ring inner] ix1 - ix2
        foreach box [dict get $placed taps] {
            lassign $box tx1 ty1 tx2 ty2
            foreach layer {locali metal1} {
                rect $layer [expr {$ix1 - 0.01}] $ty1 [expr {$tx1 + $tap_width}] $ty2
                rect $layer [expr {$tx2 - $tap_width}] $ty1 [expr {$ix2 + 0.01}] $ty2
            }
        }
    }
    return $ring
}

# Run a pin out to a vertical line at x on metal 2, through a via where the
# pin is on metal 1. Returns the metal 2 end box for a port label.
proc ascot::run_out {placed pin x} {
    variable bus_width
    lassign [dict get $placed pins $pin] layer box
    lassign $box x1 y1 x2 y2
    set y [lindex [center $box] 1]
    set half [expr {$bus_width / 2.0}]
    set start [expr {$x < $x1 ? $x1 + $half : $x2 - $half}]
    if {$layer eq "metal1"} {
        via1 $start $y
    }
    rect metal2 $x [expr {$y - $half}] $start [expr {$y + $half}]
    set end [expr {$x < $x1 ? $x + $bus_width : $x - $bus_width}]
    return [list [expr {min($x, $end)}] [expr {$y - $half}] [expr {max($x, $end)}] [expr {$y + $half}]]
}

# Join a primitive's metal 1 pin to the inner edge of its ring, straight
# down or up, over the pin's whole length.
proc ascot::strap {placed pin ring} {
    lassign [dict get $placed pins $pin] layer box
    if {$layer ne "metal1"} {
        error "ascot: pin $pin is on $layer, a strap to the ring needs metal1"
    }
    lassign $box x1 y1 x2 y2
    lassign [dict get $ring inner] ix1 iy1 ix2 iy2
    if {abs($y1 - $iy1) < abs($iy2 - $y2)} {
        rect metal1 $x1 [expr {$iy1 - 0.01}] $x2 $y2
    } else {
        rect metal1 $x1 $y1 $x2 [expr {$iy2 + 0.01}]
    }
}

# Vertical metal 2 drop from a bus to a rail, at x.
proc ascot::drop {placed pin x y} {
    variable bus_width
    lassign [dict get $placed pins $pin] layer box
    lassign $box x1 y1 x2 y2
    set half [expr {$bus_width / 2.0}]
    rect metal2 [expr {$x - $half}] [expr {min($y, $y1)}] [expr {$x + $half}] [expr {max($y, $y2)}]
}
