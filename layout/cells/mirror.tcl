# mirror sample: 1:1 nfet mirror in its p-tap ring
set mirror [ascot::mirror n 2 1 1 2]
ascot::begin mirror
set placed [ascot::place $mirror 0 0]
set ring [ascot::ring_around $placed]
ascot::strap $placed S $ring
set edge [lindex [dict get $ring bbox] 0]

ascot::label_port IN metal2 [ascot::run_out $placed IN $edge]
ascot::label_port OUT metal2 [ascot::run_out $placed OUT $edge]
ascot::label_port VSS metal1 [ascot::pin $ring RING]
ascot::finish mirror $placed
