# Fingers that are not a whole number
set grid_sets {
    grid_device_1    device n 2 1 1.5
}
