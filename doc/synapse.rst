Synapse tile and multiplier
===========================

The synapse is one tile that abuts its neighbours in a row and the neuron at
the row's end. It holds the twelve devices of the string weight stage (see
the page "Weight law") in six groups, each drawn by library primitives and
enclosed by its own guard ring. The six rails run across the whole tile at
fixed heights and reach both side edges, so tiles join by abutment alone. The
multiplier is one synapse with the neuron abutted on its right.

Floor plan
----------

The tile has two bands. The pfet band at the top holds the P input pair, the
pfet replica mirror and, under the mirror, the M8 and M3 strings, each group
in an n-tap ring. Their n-wells overlap and so form one well tied to VDD.
The nfet mirror M11/M12 sits at the foot of that band in a p-tap ring,
0.76 um clear of the n-tap rings on its left and above, and a metal 1 strap
under the channel rails ties its ring to the ring of the nfet strings. The
nfet band at the bottom holds the N input pair and the M1 and M2 strings.
Between the bands a channel of 0.76 um (the spacing of n-well diffusion to
p tap) carries the four signal rails over the facing ring sides.

.. list-table:: Groups, with the lower-left corner of each ring's outer tap edge
   :header-rows: 1
   :widths: 18 30 26 10 16

   * - Group
     - Devices
     - Primitive
     - Ring
     - Corner (um)
   * - P input pair
     - M13 (side A, gate VIN, drain C), M14 (side B, gate VREF, drain B)
     - ``pair_cc p 15 4 2 1``, ABBA
     - n tap
     - (0.33, 9.66)
   * - N input pair
     - M5 (side A, gate VREF, drain C), M4 (side B, gate VIN, drain A)
     - ``pair_cc n 6 4 2 1``, ABBA
     - p tap
     - (0.33, 0)
   * - pfet strings
     - M8 (upper string, gate VW, drain T), M3 (lower string, gate VREF,
       drain E)
     - ``device_array p 0.6 2.5 2 series``, twice
     - n tap, shared
     - (45.62, 16.62)
   * - pfet replica mirror
     - M9 (IN, on D), M10 (OUT, on T), ratio 1
     - ``mirror p 2 2 1 2 out_top``
     - n tap
     - (45.62, 22.96)
   * - nfet replica mirror
     - M11 (IN, on E), M12 (OUT, on T), ratio 1
     - ``mirror n 2 2 1 2 out_top``
     - p tap
     - (45.88, 9.66)
   * - nfet strings
     - M2 (upper string, gate VREF, drain D), M1 (lower string, gate VW,
       drain T)
     - ``device_array n 0.42 3 6 series``, twice
     - p tap, shared
     - (45.62, 0)

Each pair puts the side whose gate is on VREF next to the channel, so its gate
strip reaches the VREF rail by a short metal 2 stub or a riser, and so does
M2, the upper nfet string. The strings are 0.42 and 0.6 um wide, so their source
buses run out to the left side of their ring on metal 1 instead of being
strapped over their whole length, which would put wide metal 1 too close to
the drain-end tie. The pfet strings' ring joins the mirror's ring on metal 1
at its right side. M1 against M2 and M8 against M3 are matched, so the ring
check takes device arrays as well as pairs and mirrors.

The ten-device tile synapse10 has the same floor plan without the nfet
mirror, with its strings at 6 x 0.5/3 and 3 x 0.5/2.5 and M3's drain on D.
The same script draws it when ``synapse_cell`` is set to synapse10. It is
built, checked in DRC, LVS and extraction and measured by the replica bench
in every CI run, but no block places it.

Rails and pins
--------------

.. list-table:: Rails, heights from the bottom of the tile
   :header-rows: 1

   * - Rail
     - Layer
     - Bottom (um)
     - Top (um)
   * - VSS
     - metal 1
     - 0.000
     - 0.410
   * - VREF
     - metal 2
     - 8.200
     - 8.500
   * - A
     - metal 2
     - 8.660
     - 8.960
   * - C
     - metal 2
     - 9.120
     - 9.420
   * - B
     - metal 2
     - 9.580
     - 9.880
   * - VDD
     - metal 1
     - 27.150
     - 27.560

VIN and VW enter from the top edge on metal 3, VIN at x = 20 um and VW at
x = 50 um, each 0.33 um wide. The ports are VDD VSS VW VIN VREF A B C in that
order, with the rails labelled at the left edge. VW comes down on its riser
past the pfet strings, where it takes the gate of M8, to the gate of M1 in
the bottom band.

Every connection that crosses a rail or another group's bus runs on a metal 3
riser with a via 2 at each end, and a via 1 under it where the end is a gate
bus on metal 1. The risers stand at fixed x: 16 (M14 gate to VREF), 20 (VIN),
30 (M4 drain to A), 32 (M5 drain to C), 34 (M13 drain to C), 36 (M14 drain to
B), 38 (T between the two pair sources), 50 (VW), 52 (T, from the M12 output
past the M8 drain to the M10 output), 54.2 (M3 gate to VREF), 56 (M3 drain to
the M11 input, E) and 64 (M2 drain to the M9 input, D). D and E carry net
labels on their risers, so that benches can read them after extraction. Two short metal 3 bridges across the
gap between the columns join T to the mirror output and to the M1 string. Note that metal 3 is therefore taken over
much of the tile, so a hold capacitor on metal 3 and above cannot sit over
these risers.

Size
----

The tile is 73.83 um wide and 27.89 um high. Sign-off takes the box of the
GDS that Magic writes, which grows a little with the implants, and gives
2081.0 um2 against the limit of 2500 um2 (run at commit defa341). The plan's
budget was 2000 um2, so that budget is missed by 4 %. The P input pair
(60/4 a side) takes 39 % of the tile with its ring. The weight pair's tile
was 75.32 um wide (2116.9 um2).

The neuron was redrawn on the same rail heights, 125.45 um wide (3527.3 um2),
and the multiplier is 199.28 um by 27.89 um (5602.3 um2 in the same run).

Figures after extraction
------------------------

The extracted figures are from ``signoff run signoff/otanps.toml`` at
commit 640931c, on the multiplier with RC parasitics, at all 11 corners,
with 40 mismatch samples at every corner for the offset rows. The schematic
figures are from ``signoff sim signoff/otanps.toml BENCH --schematic`` at
commit 52fdb25 at every corner (with ``--samples 40`` for the offset). The
margin is the distance of the extracted worst figure from its limit. The
rows at the supply ends are on the page "Weight law".

.. list-table:: Worst corner of every row
   :header-rows: 1

   * - Row
     - Limit
     - Extracted, worst
     - Margin
     - Schematic, worst
   * - supply_current
     - 12 uA or less
     - 11.01 uA (ff_cold)
     - 0.99 uA
     - 11.10 uA (ff_cold)
   * - full_scale
     - 1 uA or more
     - 1.494 uA (ss_hot)
     - 0.494 uA
     - 1.495 uA (ss_hot)
   * - offset_weight_high
     - within 10 %
     - +5.79 % (fs_cold)
     - 4.2 points
     - +5.83 % (fs_hot)
   * - offset_weight_low
     - within 10 %
     - -6.41 % (sf_hot)
     - 3.6 points
     - -6.88 % (sf_hot)
   * - quadrant_sign
     - 0 nA or more, after the 0.1 nA floor
     - 125.2 nA (sf_hot)
     - 125.2 nA
     - 123.7 nA (ss_hot)
   * - synapse_area
     - 2500 um2 or less
     - 2081.0 um2
     - 419 um2
     - not applicable
   * - bilinear_error (stretch)
     - 10 % or less
     - 29.97 % (sf_cold), missed
     - -20.0 points
     - 29.77 % (sf_cold)
   * - bandwidth (stretch, at Vin of 1.60, 1.65 and 1.70 V, not at the
       input range's ends of 1.55 and 1.75 V)
     - 1 MHz or more
     - 1.839 MHz (ss_hot)
     - 0.839 MHz
     - 2.34 MHz (ss_hot)
   * - zero_crossing (stretch, 1.60 to 1.70 V)
     - budget of the plan
     - 1.630 to 1.676 V
     - 24 mV
     - 1.630 to 1.672 V

Extraction changes the DC figures by 1 % or less. The ten-device tile gave
9.90 uA of supply, 1.249 uA of full scale and 43.0 % of bilinear error in
the run at commit defa341.

Bandwidth
---------

The bandwidth bench puts a 1 V AC source on VIN, behind its 10 kOhm
resistor, and takes Iout as the current into Vout, which holds OUT at
1.65 V. It runs at Vw = 3.3 and 0 V with Vin at 1.60, 1.65 and 1.70 V, and
each point reports the first frequency at which the response falls 3 dB below
its value at 100 Hz. A sweep that never falls that far, or whose low end is
not flat within 0.1 dB by 1 kHz, makes the measure fail and voids the run.
The stretch row bandwidth asks for 1 MHz or more.

.. list-table:: Bandwidth of the ten-device stage, all 11 corners, commit 0145d17
   :header-rows: 1

   * - Netlist
     - Worst
     - Point
     - Range over 66 values
   * - extracted (RC)
     - 1.835 MHz (ss_hot)
     - Vw = 3.3 V, Vin = 1.60 V
     - 1.835 to 8.23 MHz
   * - schematic
     - 2.362 MHz (ss_hot)
     - Vw = 3.3 V, Vin = 1.60 V
     - 2.362 to 15.57 MHz

The commands were ``signoff sim signoff/otanps.toml bandwidth`` and the same
with ``--schematic``, after ``make layout benches``. Extraction lowers the
figure by about 20 % at tt (3.74 to 2.96 MHz at Vw = 3.3 V, Vin = 1.65 V).
We have not traced which capacitance adds it. Note that the schematic devices
carry no junction area (ad = as = 0), so only their gate capacitance loads
the mirror nodes. The twelve-device stage leaves the neuron's nodes as they
were, and its worst figure is 1.839 MHz extracted and 2.34 MHz on the
schematic, both at ss_hot (runs of the section above).

The dominant pole is at the gate node of the active neuron mirror: node A
(M6/M7) when Vw = 3.3 V and the N pair carries the signal, node B (M15/M16)
when Vw = 0 V and the P pair does. Its frequency is gm / (2 pi C), with gm of
the four diode fingers and C the cgg of all eight fingers on the node. Only
half of the signal passes through the mirror, because the pair's other drain
(M5 or M13) drives C directly. The mirror pole therefore comes with a zero at
twice its frequency, and the response falls 3 dB at sqrt(2) times the pole.
``tests/bandwidth_hand.test`` holds this estimate against the schematic at tt
with Vin = 1.65 V, and the ratio must lie between 0.8 and 1.25.

The figures below are from that test's deck at commit 0145d17.

.. list-table:: Hand estimate against simulation, schematic at tt, Vin = 1.65 V
   :header-rows: 1

   * - Node
     - gm
     - C
     - Pole
     - Hand, sqrt(2) times the pole
     - Simulated
     - Ratio
   * - A (Vw = 3.3 V)
     - 9.54 uS
     - 529 fF
     - 2.87 MHz
     - 4.06 MHz
     - 3.74 MHz
     - 1.09
   * - B (Vw = 0 V)
     - 12.8 uS
     - 615 fF
     - 3.32 MHz
     - 4.69 MHz
     - 4.99 MHz
     - 0.94

Faults
------

Four fault entries plant a deliberate bug in a copy of the project and
rebuild the layouts. The first three were caught in ``signoff run
signoff/otanps.toml --only faults`` at commit 34b1dde, in 1185 s on eight
cores, and again with the twelve-device stage in ``signoff run
signoff/otanps.toml`` at commit 640931c.

.. list-table::
   :header-rows: 1

   * - Fault
     - What the patch changes
     - Caught by
   * - m4_width_doubled
     - a second M4 of the same size is placed in parallel with M4, in the
       schematic and in the layout under the tile, so LVS still matches
       while M4 is twice as wide as M5. Its p-tap ring lies over the VSS
       rail, whose contacts it overlaps, which the copy does not need to
       pass in DRC
     - offset_weight_high, whose mean plus 3 sigma reaches 55.3 % at
       ff_hot (run at commit 640931c); now its twin at ss_cold, where
       the fault misses by the least, 42.23 % (CI run at 469aa52)
   * - wire_b_open
     - the first micrometre of the neuron's B rail is erased, so wire B no
       longer joins the synapse to the neuron in the multiplier
     - full_scale; now its twin at ss_hot, ss_cold and sf_hot, -2.138 uA
       at sf_hot (CI run at 469aa52)
   * - vin_vref_short (lvs)
     - a via 2 joins the VIN riser to the VREF rail in the synapse
     - lvs, on the item multiplier
   * - vin_vref_short (full scale)
     - the same short
     - not caught by signoff, which refuses to extract a cell whose ports
       VIN and VREF are shorted. Our own check ``make fullscale-check``
       stands in (entry vin_vref_short_full_scale_own)

The own check flattens the multiplier in Magic, extracts it without
parasitics and keeps merged ports merged. Magic then drops VREF from the
ports and warns that VREF and VIN are shorted, so the check joins VREF back
to VIN with a 0 V source and runs the fullscale bench at tt. The bench's
10 kOhm resistors keep the two input sources apart. With the short the least
signed Iout is -0.036 uA, against 1.651 uA on the clean layout at tt (fault
run at commit 34b1dde). The weight pair gave -0.035 and 1.815 uA, and the
twelve-device stage gives -0.044 and 2.037 uA (CI run at commit 5d36976).

