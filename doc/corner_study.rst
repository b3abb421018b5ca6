Corner-crossing study
=====================

Every row of the specification is signed off at the 11 corners of the
limits file, all at 3.3 V. A 3.3 V rail is held within 10 %, so before the
corners count as closed we ran each block's shortest bench once on its
extracted netlist at the crossings that this supply range and the kit's
passive corners allow. The study runs outside CI with ``make -j4
crossings`` from the project's root. It took 8 min 35 s on eight cores
(see the README's notes) and writes the table at the end of this page.

Crossings
---------

signoff/crossings.toml includes the project's configuration and adds one
``[[corner]]`` for each crossing. The kit moves res and cap together, so the
hold cell's droop crossing (cap low with fs at 85 C) takes both low.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature
     - Supply
     - Res and cap
     - What it looks for
   * - x_ss_cold_3v0
     - ss
     - -40 C
     - 3.0 V
     - typical
     - slow and cold at low supply
   * - x_ss_hot_3v0
     - ss
     - 85 C
     - 3.0 V
     - typical
     - slow and hot at low supply, the full-scale case of design review U2
   * - x_ff_hot_3v0
     - ff
     - 85 C
     - 3.0 V
     - typical
     - fast and hot at low supply
   * - x_ff_cold_3v6
     - ff
     - -40 C
     - 3.6 V
     - typical
     - fast and cold at high supply, the largest currents
   * - x_sf_cold_3v0, x_sf_cold_3v6, x_sf_hot_3v0, x_sf_hot_3v6
     - sf
     - -40 and 85 C
     - 3.0 and 3.6 V
     - typical
     - the skewed corners at both supply ends
   * - x_fs_cold_3v0, x_fs_cold_3v6, x_fs_hot_3v0, x_fs_hot_3v6
     - fs
     - -40 and 85 C
     - 3.0 and 3.6 V
     - typical
     - the same, and the replica mirror where the pfet is fast and the
       supply high (design review U1)
   * - x_ss_hot_3v0_rc_high
     - ss
     - 85 C
     - 3.0 V
     - high
     - passives against slow transistors
   * - x_ss_cold_3v0_rc_high
     - ss
     - -40 C
     - 3.0 V
     - high
     - the hold cell's write, with the largest capacitor and slowest switch
   * - x_ff_cold_3v6_rc_low
     - ff
     - -40 C
     - 3.6 V
     - low
     - passives against fast transistors
   * - x_fs_hot_3v0_rc_low, x_fs_hot_3v6_rc_low
     - fs
     - 85 C
     - 3.0 and 3.6 V
     - low
     - the hold cell's droop, with the smallest capacitor and the leakiest
       pfet switch

Benches
-------

Each crossing gets two ``signoff sim`` calls at that corner alone, so every
verdict in the table is signoff's verdict at the crossing.

.. list-table::
   :header-rows: 1

   * - Block
     - Benches
     - Rows judged
   * - multiplier
     - supply, fullscale, quadrants, crossing, and offset with 40 mismatch
       samples
     - supply_current, full_scale, quadrant_sign, zero_crossing (stretch),
       offset_weight_high and offset_weight_low, and the supply-end rows
   * - row5
     - row5
     - row_gain, row5_position (stretch)
   * - weight_hold
     - retention
     - weight_droop, weight_step and weight_write_error (all stretch)
   * - row5_hold
     - pattern
     - pattern_read, pattern_full_scale, pattern_write_level

The offset Monte Carlo was run at every crossing, not only at the worst
one, because 40 samples cost about a minute of one core a crossing. The
rows with ``at = {vdd = ...}`` (the supply-end rows and
weight_droop_low_supply) also run each crossing's process and temperature at
their own supplies, and the table gives that supply under "Where". Twin rows
repeat their rows' figures and are left out. The neuron, bilinear, bandwidth
and model benches were not run at the crossings.

The written level is limited to VDD (design review U4). The retention and
pattern benches now write, and park WBL, at 3.3 V or VDD, whichever is
lower, so at 3.0 V the top stored level is 3.0 V. At 3.3 V and above they
are the benches they were: at tt, sf_hot and ss_cold the 51 figures of the
pattern bench and the 19 of the retention bench are the same as in the CI
run at commit 0f06455.

Results
-------

Every figure here is from the run named in the table, ``make -j4
crossings`` on the tree of commit 104fa6e, in which only this page, the
design review's table and the README were edited (hence "-dirty"). Every
binding row holds at every crossing except the supply current at 3.6 V with
a fast nfet and cold. The stretch budget of the zero crossing is missed at
the same point. The worst crossing of each row below was read off the
table.

.. list-table:: Worst crossing of each row
   :header-rows: 1

   * - Block
     - Row
     - Limit
     - Worst
     - Crossing
   * - multiplier
     - supply_current
     - 12 uA or less
     - **13.96 uA**, missed (12.47 uA at x_fs_cold_3v6, also missed)
     - x_ff_cold_3v6
   * - multiplier
     - full_scale
     - 1 uA or more
     - 1.100 uA
     - x_ss_hot_3v0
   * - multiplier
     - offset_weight_high
     - within 10 %
     - -6.27 %
     - x_ss_cold_3v0
   * - multiplier
     - offset_weight_low
     - within 10 %
     - -6.81 %
     - x_sf_cold_3v0
   * - multiplier
     - quadrant_sign
     - 0 nA or more
     - 60.9 nA
     - x_ff_cold_3v6
   * - multiplier
     - zero_crossing (stretch)
     - 1.60 to 1.70 V
     - **1.7055 V**, missed
     - x_ff_cold_3v6
   * - row5
     - row_gain
     - within 5 %
     - -1.44 %
     - x_fs_hot_3v6
   * - row5
     - row5_position (stretch)
     - within 5 %
     - -0.96 %
     - x_fs_cold_3v6
   * - weight_hold
     - weight_droop (stretch)
     - 10 mV or less
     - 4.22 mV
     - x_sf_hot_3v0
   * - weight_hold
     - weight_step (stretch)
     - 10 mV or less
     - 2.51 mV
     - x_fs_hot_3v6_rc_low
   * - weight_hold
     - weight_write_error (stretch)
     - 10 mV or less
     - 0.003 mV
     - x_ss_cold_3v0_rc_high
   * - row5_hold
     - pattern_read
     - 0 nA or more
     - 483.7 nA
     - x_ss_hot_3v0
   * - row5_hold
     - pattern_full_scale
     - 1 uA or more
     - 1.070 uA
     - x_ss_hot_3v0_rc_high
   * - row5_hold
     - pattern_write_level
     - 50 mV or less
     - 2.61 mV
     - x_fs_hot_3v6_rc_low

The worst crossing is slow and hot at 3.0 V for the full scale of the
multiplier and of row5_hold (the neuron and the M8 string lose headroom),
fast and cold at 3.6 V for the multiplier's supply, sign and crossing, fs
at 85 C and 3.6 V for the row, and the skewed and passive corners at 85 C
for the hold cell. The passives move only the hold cell, whose held node
is 4.08 pF with cap high and 3.23 pF with cap low against 3.65 pF (the
retention bench's cap_pf). The other blocks hold no kit resistor or capacitor, so their
figures at the rc crossings are those of the same process, temperature and
supply.

Supply current at 3.6 V
~~~~~~~~~~~~~~~~~~~~~~~

At ff -40 C and 3.6 V the multiplier draws 13.96 uA at Vw = 3.3 V and Vin =
1.75 V. The page "Weight law" found the same figure, and the 12 uA limit
holds there up to about 3.4 V. Device probes on the schematic at that point
(``signoff sim study/weight_stage/currents.toml currents --schematic
--corner ff_cold,x_ff_cold_3v6`` at commit c292a24) give the split:

.. list-table:: Schematic, Vw = 3.3 V, Vin = 1.75 V, uA
   :header-rows: 1

   * - Device
     - ff -40 C, 3.3 V
     - ff -40 C, 3.6 V
   * - M1 string (I1)
     - 4.42
     - 4.38
   * - M3 replica (I3)
     - 1.14
     - 2.36
   * - M2 replica (I2)
     - 0.99
     - 0.99
   * - M4, and each of M6 and M7
     - 3.76
     - 4.45
   * - supply
     - 11.10
     - 14.10

I1 is set by Vw and does not move with the supply, but I3 is set by VDD -
VREF and doubles. At Vw = 3.3 V the supply is about I3 + 2 I2 + 2 I4 (13.2
of the 14.1 uA at 3.6 V), and the N pair's tail is I1 - I2 + I3, so the
growth of I3 is paid three times. The
full scale at ss 85 C and 3.0 V has 10 % to spare, while the supply at ff
-40 C and 3.6 V is 16 % over, so scaling every string down cannot meet both.

The candidate mend cuts the replica branches instead. The replica strings
carry a quarter of the current and return it through 1:4 mirrors (one diode
finger and four output fingers), so the N pair's tail stays the same and
the wasted branches shrink. A string four times as long gives 4.1 to 4.4
times less current in saturation, because only its top unit sees the drain,
so the counts were trimmed to balance the crossing. Both candidates are in
study/weight_stage, typed out by ``tclsh study/weight_stage/quarter.tcl M2
M3``, and were run on the schematic with ``signoff sim
signoff/crossings.toml supply fullscale quadrants crossing --schematic`` at
twelve corners and crossings, copied over netlist/synapse.spice on the tree
of commit 0f06455.

.. list-table:: Schematic, worst of the twelve corners
   :header-rows: 1

   * - Row
     - Shipped stage
     - M2 24 units, M3 8 units
     - M2 26 units, M3 8 units
   * - supply_current
     - **14.10 uA**
     - 11.33 uA
     - 11.39 uA
   * - full_scale
     - 1.104 uA
     - 1.117 uA
     - 1.097 uA
   * - quadrant_sign
     - 92.9 nA
     - 59.5 nA
     - 102.0 nA
   * - zero_crossing (stretch)
     - 1.624 to 1.696 V
     - 1.625 to **1.711 V**
     - 1.605 to 1.697 V
   * - offset_weight_high, 40 samples at fs_cold
     - 5.79 %
     - 6.17 %
     - 5.23 %
   * - offset_weight_low, 40 samples at sf_hot
     - -6.88 %
     - -6.77 %
     - -6.44 %

The 26-unit candidate meets every row on the schematic, but it was not
taken in this study, and the miss stays in signoff/pending for three
reasons. The M2 string of 26 units needs three to four more rows of 26.65
um in the tile's nfet column, 7.4 to 9.8 um more height or 550 to 730 um2,
and only 419 um2 is left under the synapse's 2500 um2. Its crossing has
3.5 mV to spare on the schematic, and extraction moved the shipped stage's
crossing up by 10 mV at this corner. The single-finger diodes raise the
crossing's mismatch sigma from 22 to 32 mV (100 samples at x_ff_cold_3v6),
so mean plus 3 sigma reaches 1.793 V against the dead band's 1.80 V. A
redrawn tile with the M2 rows placed where the removed mirror fingers were
is the next step, followed by a new fit of the Verilog-A model.

Zero crossing at 3.6 V
~~~~~~~~~~~~~~~~~~~~~~

The crossing at ff -40 C and 3.6 V is 1.7055 V after extraction, against
the stretch budget of 1.60 to 1.70 V. On the schematic it is 1.696 V
(``signoff sim signoff/crossings.toml crossing --schematic --corner
x_ff_cold_3v6`` at commit 104fa6e), where the page "Weight law" gives 1.680 V
from a run at commit 7604a24, so extraction adds 10 mV on today's tree. The
crossing lies inside the dead band, and the quadrant sign holds there by
60.9 nA. It stays in signoff/pending with the supply, because the quarter
replica candidate moves it too.

Hold cell at the low supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the benches as they were, the hold cell wrote and parked 3.3 V at a
supply of 3.0 V. The switch pfet's junction on that side is then forward
biased into its well, and the droop over 2 ms reached 57.8 mV at
x_fs_hot_3v0 (design review U4). This was mended in the benches, which now
keep every level at VDD or below, as the datasheet's operating conditions
state. The before column is from ``signoff sim signoff/crossings.toml
retention`` on the tree of commit 0f06455 with the old bench, and the after
column from the run named in the table.

.. list-table:: weight_droop, largest of the six cases
   :header-rows: 1

   * - Crossing
     - Before
     - After
   * - x_fs_hot_3v0
     - 57.8 mV
     - 0.74 mV
   * - x_fs_hot_3v0_rc_low
     - 65.2 mV
     - 0.84 mV
   * - x_ff_hot_3v0
     - 32.6 mV
     - 2.18 mV
   * - x_ss_hot_3v0
     - 5.34 mV
     - 0.94 mV

Kept in CI and pending
----------------------

.. list-table::
   :header-rows: 1

   * - Case
     - Where it stays
   * - hold cell droop at 3.0 V
     - own stretch row weight_droop_low_supply of signoff/otanps.toml, at
       fs_hot and ff_hot with ``at = {vdd = 3.0}``
   * - full scale at ss 85 C, 3.0 V (U2), quadrant sign and crossing at
       fs 85 C, 3.6 V (U1)
     - the rows full_scale_supply_ends, quadrant_sign_supply_ends and
       zero_crossing_supply_ends, already in CI at fs_hot and ss_hot, 3.0
       and 3.6 V
   * - supply current at ff and fs -40 C, 3.6 V
     - signoff/pending, rows study:crossing:multiplier/x_ff_cold_3v6,
       x_ff_cold_3v6_rc_low and x_fs_cold_3v6
   * - zero crossing at ff -40 C, 3.6 V (stretch)
     - signoff/pending, rows study:crossing:multiplier/x_ff_cold_3v6 and
       x_ff_cold_3v6_rc_low

Table
-----

One line for each row and crossing, typed out by ``tclsh
checks/crossings.tcl`` (``make crossings``) from the logs of the run named
in the last column. "Worst" is signoff's worst value at that crossing,
"Values" the number of values judged and "Outside" how many missed.

.. csv-table::
   :file: corner_study.csv
   :header-rows: 1
