# A unit count of zero
set grid_sets {
    grid_device_array_1 device_array n 2 1 0 series
}
