# A device with one parameter too many
set grid_sets {
    grid_device_1    device n 2 1 2 4
}
