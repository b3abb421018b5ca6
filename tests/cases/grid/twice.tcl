# One name on two sets
set grid_sets {
    grid_device_1    device n 2 1 2
    grid_device_1    device p 2 1 2
}
