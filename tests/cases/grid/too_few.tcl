# A mirror without its bus order
set grid_sets {
    grid_mirror_1    mirror n 2 1 1 2
}
