include = "tests/cases/datasheet/limits.toml"

[library]
cells = ["synapse", "neuron",
    "multiplier"]
layout = "build/mag/{cell}.mag"

[[cell]]
name = "synapse"
parasitics = "rc"
lef = "lef/synapse.lef"

[[cell]]
name = "neuron"
lef = "lef/neuron.lef"

[[cell]]
name = "multiplier"
lef = "lef/multiplier.lef"

[[cell]]
name = "row5"
lef = "lef/row5.lef"

[[cell]]
name = "weight_hold"
lef = "lef/weight_hold.lef"

[[cell]]
name = "row5_hold"
lef = "lef/row5_hold.lef"

[[cell]]
name = "multiplier_published"
layout = ""

[[spec]]
name = "offset"
figure = "offset.offset_high_pct"
min = -10
max = 10
unit = "%"
cell = "multiplier"
about = "Offset at full-scale weight, mean plus and minus 3 sigma"
samples = 40
statistic = "3sigma"
corners = ["tt", "ss_hot"]   # both corners
reason = "mismatch at both corners"

[[spec]]
name = "published_offset"
figure = "published_offset.offset_high_pct"
min = -10
max = 10
unit = "%"
cell = "multiplier_published"
about = "Offset of the published steering"
stretch = true

[[goal]]
figure = "efficiency_mcps_per_mw"
value = "2 * spec.bandwidth / (spec.supply_current * 3.3 / 1000)"
