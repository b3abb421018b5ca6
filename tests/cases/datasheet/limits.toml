# Two corners and three rows of a specification, for the datasheet's tests
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.3
temp = 85

[[spec]]
name = "supply_current"
figure = "supply.idd_ua"
max = 12
unit = "uA"
cell = "multiplier"
about = "Supply current of one synapse"

[[spec]]
name = "synapse_area"
figure = "synapse.area_um2"
max = 2500
unit = "um2"
about = "Bounding box of the synapse cell"

[[spec]]
name = "bandwidth"
figure = "bandwidth.f3db_mhz"
min = 1
unit = "MHz"
cell = "multiplier"
about = "Small-signal bandwidth"
stretch = true

[[spec]]
name = "bilinear_error"
figure = "bilinear.fit_error_pct"
max = 10
unit = "%"
cell = "multiplier"
about = "Largest error against the best-fit bilinear product"
stretch = true
