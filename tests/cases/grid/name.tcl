# A mirror set named as a pair
set grid_sets {
    grid_pair_cc_1   mirror n 2 1 1 2 in_top
}
