# A device type that is not n or p
set grid_sets {
    grid_device_1    device nokit 2 1 2
}
