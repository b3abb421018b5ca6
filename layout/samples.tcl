# Sample cells of single primitives, each in its own guard ring

# A leaf device with D, G and S run out to the left, and the ring as the bulk port.
proc sample_device {name type W L fingers} {
    set device [ascot::device $type $W $L $fingers]
    ascot::begin $name
    set placed [ascot::place $device 0 0]
    set ring [ascot::ring_around $placed]
    set edge [lindex [dict get $ring bbox] 0]
    foreach pin {D G S} {
        ascot::label_port $pin metal2 [ascot::run_out $placed $pin $edge]
    }
    ascot::label_port [dict get {n VSS p VDD} $type] metal1 [ascot::pin $ring RING]
    ascot::finish $name $placed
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
