# The seven sample cells' parameters, as grid sets
set grid_sets {
    grid_mirror_1        mirror n 2 1 1 2 in_top
    grid_mirror_2        mirror p 0.78 0.5 2 1 in_top
    grid_device_1        device n 2 1 2
    grid_device_2        device p 0.42 0.5 1
    grid_pair_cc_1       pair_cc n 6 4 2 1
    grid_pair_cc_2       pair_cc p 15 4 1 2
    grid_device_array_1  device_array n 1 6 3 series
}
