kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "supply_current"
figure = "supply.idd_ua"
max = 12
unit = "uA"
cell = "multiplier"

[[spec]]
name = "row_gain"
figure = "row5.gain_error_pct"
min = -5
max = 5
unit = "%"
cell = "row5"

[[spec]]
name = "full_scale"
figure = "fullscale.signed_iout_ua"
min = 1
unit = "uA"
cell = "multiplier"

[[spec]]
name = "synapse_area"
figure = "synapse.area_um2"
max = 2500

[[spec]]
name = "offset_weight_high"
figure = "offset.offset_high_pct"
min = -10
max = 10
unit = "%"
cell = "multiplier"
samples = 40
statistic = "3sigma"

[[spec]]
name = "full_scale_twin"
figure = "fullscale.signed_iout_ua"
min = 1
unit = "uA"
cell = "multiplier"
