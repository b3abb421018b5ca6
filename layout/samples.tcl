# Sample cells of single primitives, each in its own guard ring

# A primitive in its ring with the named pins run out to the left on metal 2,
# or labelled where they are, and the ring as the bulk port.
proc sample_primitive {name info pins {route run_out}} {
    ascot::begin $name
    set placed [ascot::place $info 0 0]
    sample_ports $placed [ascot::ring_around $placed] $pins $route
    ascot::finish $name $placed
}

# Pins run out to the ring's left edge or labelled in place, then the ring as the bulk port
proc sample_ports {placed ring pins route} {
    set edge [lindex [dict get $ring bbox] 0]
    foreach pin $pins {
        if {$route eq "run_out"} {
            ascot::label_port $pin metal2 [ascot::run_out $placed $pin $edge]
        } else {
            ascot::label_port $pin {*}[dict get $placed pins $pin]
        }
    }
    ascot::label_port [dict get {n VSS p VDD} [dict get $placed type]] metal1 [ascot::pin $ring RING]
}

proc sample_device {name type W L fingers} {
    sample_primitive $name [ascot::device $type $W $L $fingers] {D G S}
}

proc sample_array {name type W L count connection} {
    sample_primitive $name [ascot::device_array $type $W $L $count $connection] {D G S}
}

# The drain columns of a two-row pair enclose its inner buses, so its pins
# are labelled in place.
proc sample_pair {name type W L units rows} {
    set route [expr {$rows == 1 ? "run_out" : "in_place"}]
    sample_primitive $name [ascot::pair_cc $type $W $L $units $rows] {S DA DB GA GB} $route
}

# A mirror with its sources strapped to the ring, IN and OUT run out to the left.
proc sample_mirror {name type W L ratio units {order in_top}} {
    set mirror [ascot::mirror $type $W $L $ratio $units $order]
    ascot::begin $name
    set placed [ascot::place $mirror 0 0]
    set ring [ascot::ring_around $placed]
    ascot::strap $placed S $ring
    sample_ports $placed $ring {IN OUT} run_out
    ascot::finish $name $placed
}

# A ring around a box, with the smallest device of the ring's type at the
# middle of the box and its pins run out to the left.
proc sample_ring {name kind box {width ""}} {
    set type [dict get {ptap n ntap p} $kind]
    set device [ascot::device $type [ascot::rule model.wmin] [ascot::rule poly.13] 1]
    lassign $box x1 y1 x2 y2
    lassign [dict get $device bbox] dx1 dy1 dx2 dy2
    if {$dx2 - $dx1 > $x2 - $x1 + 1e-9 || $dy2 - $dy1 > $y2 - $y1 + 1e-9} {
        error "ascot: ring box '$box' cannot hold the sample device, which needs [ascot::snap [expr {$dx2 - $dx1}]] by [ascot::snap [expr {$dy2 - $dy1}]] um"
    }
    set ring [ascot::guard_ring $kind $box $width]

    ascot::begin $name
    set placed [ascot::place $device \
        [ascot::snap [expr {($x1 + $x2 - $dx2 + $dx1) / 2.0}]] [ascot::snap [expr {($y1 + $y2 - $dy2 + $dy1) / 2.0}]]]
    sample_ports $placed [ascot::place $ring {*}[lrange [dict get $ring bbox] 0 1]] {D G S} run_out
    ascot::finish $name $placed
}
