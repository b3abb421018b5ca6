# Sample cells of single primitives, each in its own guard ring

# A primitive in its ring with the named pins run out to the left on metal 2,
# or labelled where they are, and the ring as the bulk port.
proc sample_primitive {name info pins {route run_out}} {
    ascot::begin $name
    set placed [ascot::place $info 0 0]
    set ring [ascot::ring_around $placed]
    set edge [lindex [dict get $ring bbox] 0]
    foreach pin $pins {
        if {$route eq "run_out"} {
            ascot::label_port $pin metal2 [ascot::run_out $placed $pin $edge]
        } else {
            ascot::label_port $pin {*}[dict get $placed pins $pin]
        }
    }
    ascot::label_port [dict get {n VSS p VDD} [dict get $info type]] metal1 [ascot::pin $ring RING]
    ascot::finish $name $placed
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
proc sample_mirror {name type W L ratio units} {
    set mirror [ascot::mirror $type $W $L $ratio $units]
    ascot::begin $name
    set placed [ascot::place $mirror 0 0]
    set ring [ascot::ring_around $placed]
    ascot::strap $placed S $ring
    set edge [lindex [dict get $ring bbox] 0]
    foreach pin {IN OUT} {
        ascot::label_port $pin metal2 [ascot::run_out $placed $pin $edge]
    }
    ascot::label_port [dict get {n VSS p VDD} $type] metal1 [ascot::pin $ring RING]
    ascot::finish $name $placed
}
