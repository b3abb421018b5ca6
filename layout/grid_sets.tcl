# Parameter grid of the primitives: one sample cell a line, signed off in every run.
# Each line is the cell name, the primitive and its parameters in call order
# (guard_ring: kind, box and width, with the width left out for the default).
# A ring sample holds the smallest device of its type, 1.12 by 1.46 um, at
# the middle of its box.

set grid_sets {
    grid_device_1          device n 0.42 0.5 1
    grid_device_2          device p 0.42 0.5 1
    grid_device_3          device n 0.42 0.5 2
    grid_device_4          device p 0.42 0.5 3
    grid_device_5          device n 100 0.5 1
    grid_device_6          device p 100 1 2
    grid_device_7          device n 0.42 100 1
    grid_device_8          device p 1 100 3
    grid_device_9          device n 5 2 5
    grid_device_10         device p 5 2 8
    grid_device_11         device n 2 0.5 16
    grid_device_12         device p 10 20 4

    grid_mirror_1          mirror n 0.78 0.5 1 2 in_top
    grid_mirror_2          mirror p 0.78 0.5 1 2 out_top
    grid_mirror_3          mirror n 2 1 2 1 in_top
    grid_mirror_4          mirror p 2 1 2 1 out_top
    grid_mirror_5          mirror n 1 0.5 8 1 out_top
    grid_mirror_6          mirror p 4 2 8 2 in_top
    grid_mirror_7          mirror n 3 4 3 2 in_top
    grid_mirror_8          mirror p 1 8 5 2 out_top
    grid_mirror_9          mirror n 2 0.5 4 3 out_top
    grid_mirror_10         mirror p 20 20 1 4 in_top
    grid_mirror_11         mirror n 100 1 1 2 out_top
    grid_mirror_12         mirror p 1.5 0.5 7 2 in_top
    grid_mirror_13         mirror n 1 0.5 6 1 in_top
    grid_mirror_14         mirror n 40 2 2 2 in_top

    grid_pair_cc_1         pair_cc n 1.24 0.5 2 1
    grid_pair_cc_2         pair_cc p 1.24 0.5 2 1
    grid_pair_cc_3         pair_cc n 1.24 0.5 1 2
    grid_pair_cc_4         pair_cc p 1.24 0.5 1 2
    grid_pair_cc_5         pair_cc n 6 4 4 1
    grid_pair_cc_6         pair_cc p 15 4 3 2
    grid_pair_cc_7         pair_cc n 3 2 8 1
    grid_pair_cc_8         pair_cc p 5 1 5 2
    grid_pair_cc_9         pair_cc n 40 20 2 2
    grid_pair_cc_10        pair_cc p 100 0.5 2 1
    grid_pair_cc_11        pair_cc n 2 0.5 6 2
    grid_pair_cc_12        pair_cc p 2 1 8 2
    grid_pair_cc_13        pair_cc n 2 20 2 2
    grid_pair_cc_14        pair_cc p 4 1 3 2
    grid_pair_cc_15        pair_cc p 20 2 4 2

    grid_device_array_1    device_array n 0.42 0.5 1 series
    grid_device_array_2    device_array p 0.42 0.5 1 parallel
    grid_device_array_3    device_array n 0.42 3 6 series
    grid_device_array_4    device_array p 0.6 2.5 2 series
    grid_device_array_5    device_array n 1 6 3 series
    grid_device_array_6    device_array p 2 1 8 series
    grid_device_array_7    device_array n 4 1 8 parallel
    grid_device_array_8    device_array p 5 2 3 parallel
    grid_device_array_9    device_array n 10 10 2 parallel
    grid_device_array_10   device_array p 100 1 4 parallel
    grid_device_array_11   device_array n 1 100 2 series
    grid_device_array_12   device_array p 3 0.5 7 parallel
    grid_device_array_13   device_array p 60 2 12 parallel

    grid_guard_ring_1      guard_ring ptap {0 0 1.12 1.46}
    grid_guard_ring_2      guard_ring ntap {0 0 1.12 1.46}
    grid_guard_ring_3      guard_ring ptap {0 0 2 2} 2
    grid_guard_ring_4      guard_ring ntap {0 0 2 2} 3
    grid_guard_ring_5      guard_ring ptap {0 0 1.5 40}
    grid_guard_ring_6      guard_ring ntap {0 0 60 1.5}
    grid_guard_ring_7      guard_ring ptap {-3 -2 7 8} 1
    grid_guard_ring_8      guard_ring ntap {0 0 1.12 20} 0.41
    grid_guard_ring_9      guard_ring ptap {0 0 30 1.46} 5
}
