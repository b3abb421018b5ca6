# A primitive the library does not have
set grid_sets {
    grid_resistor_1  resistor n 2 1 2
}
