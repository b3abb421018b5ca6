# A ring with one parameter past its width
set grid_sets {
    grid_guard_ring_1 guard_ring ptap {0 0 2 2} 0.41 1
}
