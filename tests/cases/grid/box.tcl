# A ring box of three numbers
set grid_sets {
    grid_guard_ring_1 guard_ring ntap {0 0 2}
}
