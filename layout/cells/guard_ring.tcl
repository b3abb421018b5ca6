# guard_ring sample: one nfet of two fingers in its p-tap ring
set device [ascot::device n 2 1 2]
ascot::begin guard_ring
set placed [ascot::place $device 0 0]
set ring [ascot::ring_around $placed]
set edge [lindex [dict get $ring bbox] 0]

foreach pin {D G S} {
    set end($pin) [ascot::run_out $placed $pin $edge]
}
ascot::label_port D metal2 $end(D)
ascot::label_port G metal2 $end(G)
ascot::label_port S metal2 $end(S)
ascot::label_port VSS metal1 [ascot::pin $ring RING]
ascot::finish guard_ring $placed
