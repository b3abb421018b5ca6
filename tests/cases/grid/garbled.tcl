# A set whose box is not closed
set grid_sets {
    grid_device_1    device n 2 1 2
    grid_guard_ring_1 guard_ring ptap "0 0 2 2
}
