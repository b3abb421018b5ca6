# A table that does not read as Tcl
set grid_sets {
    grid_device_1    device n 2 1 2
