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
    variable gate_strip_gap

    set diff [dict get {n mvndiff p mvpdiff} $type]
    set contact [dict get {n mvndc p mvpdc} $type]
    set count [llength $gates]
    set pitch [expr {$region_width + $L}]
    set length [expr {$count * $pitch + $region_width}]
    set cut [rule licon.1]
    set enclosure [rule licon.5c]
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

    # diffusion and gates
    rect $diff 0 0 $length $W
    set strip_low [expr {$W + $strip_gap}]
    set strip_high [expr {$strip_low + $cut + 2 * [rule licon.8a]}]
    set pad_high [expr {-$strip_gap}]
    set pad_low [expr {$pad_high - $cut - 2 * [rule licon.8a]}]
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
    # the strips' poly reaches 5 nm past their buses
    set bbox [list [expr {$contact_gap - [rule li.5]}] [expr {min($pad_low, [lindex $lower_bus 1])}] \
        [expr {$length - $contact_gap + [rule li.5]}] [expr {max($strip_high, [lindex $gate_bus 3])}]]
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

# leaf device

proc ascot::device {type W L fingers} {
    check_type $type
    check_size $W $L
    check_count fingers $fingers 1
    set name "ascot_dev_${type}_w[name_part $W]_l[name_part $L]_f$fingers"
    set info [cached $name]
    if {$info ne ""} {return $info}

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

    # dummy, then two fingers round each drain region, then dummy
    set regions [list S S]
    set gates [list dummy]
    foreach drain $pattern {
        lappend regions [expr {$drain eq "A" ? "IN" : "OUT"}] S
        lappend gates G G
    }
    lappend regions S
    lappend gates dummy

    begin $name
    set buses [expr {$order eq "in_top" ? {IN OUT} : {OUT IN}}]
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

proc ascot::pair_row {name type W L pattern top bottom drains shared} {
    set regions [list S S]
    set gates [list dummy]
    foreach drain $pattern {
        lappend regions D$drain S
        set gate [expr {$drain eq $top ? "G" : "H"}]
        lappend gates $gate $gate
    }
    lappend regions S
    lappend gates dummy

    begin $name
    set row [paint_row $type $W $L $regions $gates $drains $shared]
    return [finish $name [dict create cell $name type $type \
        pins [dict get $row pins] bbox [dict get $row bbox] strips [dict get $row strips]]]
}

# Two devices A and B with a shared source, in one or two rows. A's gates
# join the strip over the first row (pin GA), B's the strip under it (pin GB),
# and the source and both drains run on metal 2 buses over the row. A second
# row sits under the first, sharing B's strip, and its buses are joined to the
# first row's at the row ends.
proc ascot::pair_cc {type W L units {rows 1}} {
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

    set base "ascot_pairrow_${type}_w[name_part $W]_l[name_part $L]_u$units"
    set shared [expr {$rows == 2 ? "H" : ""}]
    set first [pair_row ${base}_a$rows $type $W $L $pattern A B {DA DB} $shared]
    if {$rows == 2} {
        set swapped [string map {A B B A} $pattern]
        set second [pair_row ${base}_b$rows $type $W $L $swapped B A {DB DA} G]
    }

    begin $name
    set upper [place $first 0 0]
    set pins [dict create S [dict get $upper pins S] DA [dict get $upper pins DA] \
        DB [dict get $upper pins DB] GA [dict get $upper pins G] GB [dict get $upper pins H]]
    set bbox [dict get $upper bbox]
    if {$rows == 2} {
        # the second row's G bus lies on the first row's H bus
        set offset [expr {[lindex [pin $upper H] 1] - [lindex [pin $second G] 1]}]
        lassign [dict get $upper bbox] x1
        lassign [dict get $second bbox] - y1
        set lower [place $second $x1 [expr {$y1 + $offset}]]
        set bbox [join_rows $upper $lower]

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
    return [finish $name [dict create cell $name kind pair type $type pattern $pattern rows $rows \
        pins $pins bbox $bbox]]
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

    set clearance [expr {max([rule difftap.15b], [rule m1.2] + 0.1)}]
    set inner [grow [list $x1 $y1 $x2 $y2] $clearance]
    set outer [grow $inner $width]
    set name "ascot_ring_${kind}_[name_part [expr {$x2 - $x1}]]x[name_part [expr {$y2 - $y1}]]_w[name_part $width]"
    set info [cached $name]
    if {$info ne ""} {return $info}

    set tap [dict get {ptap mvpsd ntap mvnsd} $kind]
    set contact [dict get {ptap mvpsc ntap mvnsc} $kind]
    set cut [rule licon.1]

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
    set inset [expr {($width - $cut) / 2.0}]
    set middle_inner [grow $inner $inset]
    set middle_outer [grow $outer -$inset]
    lassign $middle_inner mx1 my1 mx2 my2
    lassign $middle_outer nx1 ny1 nx2 ny2
    foreach layer [list $contact viali] {
        rect $layer $nx1 $ny1 $nx2 $my1
        rect $layer $nx1 $my2 $nx2 $ny2
        rect $layer $nx1 $my1 $mx1 $my2
        rect $layer $mx2 $my1 $nx2 $my2
    }

    set bbox $outer
    if {$kind eq "ntap"} {
        set bbox [grow $outer [rule difftap.19]]
    }
    return [finish $name [dict create cell $name kind ring type $kind inner $inner outer $outer \
        pins [dict create RING [list metal1 [list $ox1 $oy1 $ox2 $iy1]]] bbox $bbox]]
}

# The ring that fits a primitive, built around a box of its size at the origin.
proc ascot::ring_for {info} {
    lassign [dict get $info bbox] x1 y1 x2 y2
    set kind [dict get {n ptap p ntap} [dict get $info type]]
    return [guard_ring $kind [list 0 0 [expr {$x2 - $x1}] [expr {$y2 - $y1}]]]
}

# Put a ring around a placed primitive, as a sibling instance in the parent.
proc ascot::ring_around {placed} {
    lassign [dict get $placed bbox] x1 y1
    set ring [ring_for $placed]
    lassign [dict get $ring bbox] bx by
    return [place $ring [expr {$x1 + $bx}] [expr {$y1 + $by}]]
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
