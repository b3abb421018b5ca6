Five-synapse row
================

The row puts five synapse tiles on one neuron, which is how the client's
arrays use the library. The tiles abut by their rails from the left and the
neuron abuts the fifth tile, so VDD, VSS, VREF, A, B and C run through the
tiles' own metal and nothing is drawn between them. A row that passes LVS
therefore shows that the tiles join by abutment alone. Each synapse keeps its
own weight and input, and all five sum their currents into the neuron's
mirrors on A and B and out on C.

Floor plan
----------

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Lower-left corner (um)
   * - synapse 1 to 5
     - synapse (73.83 x 27.89 um)
     - (0, 0), (73.83, 0), (147.66, 0), (221.49, 0), (295.32, 0)
   * - neuron
     - neuron
     - (369.15, 0)

The row is 494.60 x 27.89 um in Magic, and signoff's bounding box is
13902 um2 (row5.area_um2 of `signoff run --only drc,lvs,pex` at commit
6ef9b54). The tile pitch is the synapse's width, so every VWk and VINk pin
sits 73.83 um from its neighbour on metal 3 at the top edge.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - VDD, VSS
     - metal 1
     - rails at the top and bottom edge, labelled at the left end
   * - VW1 to VW5
     - metal 3
     - top edge of tile k, x = 50 um in the tile
   * - VIN1 to VIN5
     - metal 3
     - top edge of tile k, x = 20 um in the tile
   * - VREF
     - metal 2
     - rail at y = 8.20 to 8.50 um, labelled at the left end
   * - OUT
     - metal 2
     - rail C at the neuron

The schematic (netlist/row5.spice) is typed out by netlist/row5.tcl. The
Makefile's netlist target fails when the committed netlist differs from what
the script types out, and tests/row5_netlist.test holds its ports and tiles.

Testbench
---------

benches/row5.sp holds the extracted row and the extracted multiplier side by
side, each with its own supply source, and drives every VIN and VREF through
10 kOhm. Both outputs are held at 1.65 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - What is measured
   * - row5.gain_error_pct
     - row_gain, -5 to 5 %
     - 100 (I_row5 / (5 I_multiplier) - 1) with every Vw at 0 or 3.3 V and
       every Vin at 1.55 or 1.75 V (four values a corner)
   * - row5.position_error_pct
     - own stretch row row5_position, -5 to 5 %
     - one tile driven alone (its Vin at 1.55 or 1.75 V, the others at
       Vref, every Vw at 0 or 3.3 V), taken less the read with every Vin at
       Vref, against the multiplier read the same way (20 values a corner)
   * - row5.idd_per_pair_ua
     - none
     - the row's supply current over five, at both ends of the Vw range
       and Vin of 1.55, 1.65 and 1.75 V

We subtract the baseline in the position figure because each of the other
four tiles adds its own offset at Vin = Vref. Without the subtraction the
position figure would carry four offsets (up to about 7 % of full scale
each under mismatch, from the offset rows) and could not tell a weak tile from its neighbours.

A dead tile shows plainly. In a probe on a scratch copy, synapse 3's C was
left on a net of its own in the row's schematic, and the row bench at tt on
the schematic then read -100 % and -85 % for tile 3 and -44 % for the gain,
while the other tiles stayed within 0.8 %. The probe is not part of CI.

Figures after extraction
------------------------

From `signoff sim signoff/otanps.toml row5` at commit 48620a4, on the
extracted row and multiplier at every corner. The CI run at the same
commit gives the same values.

.. list-table::
   :header-rows: 1

   * - Corner
     - row_gain (%)
     - row5_position (%)
     - Supply per pair, worst (uA)
   * - tt
     - -1.074 to +0.230
     - -0.785 to -0.088
     - 6.74
   * - tt_cold
     - -0.904 to +0.108
     - -0.830 to -0.075
     - 8.72
   * - tt_hot
     - -1.221 to +0.340
     - -0.758 to -0.106
     - 5.63
   * - ss_cold
     - -0.845 to +0.103
     - -0.793 to -0.065
     - 7.63
   * - ss_hot
     - -1.158 to +0.331
     - -0.725 to -0.094
     - 4.94
   * - ff_cold
     - -0.965 to +0.115
     - -0.864 to -0.087
     - 9.86
   * - ff_hot
     - -1.287 to +0.352
     - -0.791 to -0.118
     - 6.35
   * - sf_cold
     - -0.904 to +0.088
     - -0.843 to -0.081
     - 9.42
   * - sf_hot
     - -1.238 to +0.313
     - -0.781 to -0.110
     - 6.03
   * - fs_cold
     - -0.943 to +0.134
     - -0.833 to -0.071
     - 8.10
   * - fs_hot
     - -1.207 to +0.360
     - -0.732 to -0.108
     - 5.21

The worst row gain is -1.287 % at ff_hot (Vw = 3.3 V, Vin = 1.75 V), which
leaves 3.7 points to the limit. The worst position figure is -0.864 % at
ff_cold, 4.1 points inside its band. Within a corner the position figure
grows by about 0.07 points from tile 1 to tile 5. On the schematic the five
tiles read the same, so this comes from extraction, most likely from the
longer rails to the neuron (not traced further).

The row draws 9.86 uA per synapse-neuron pair at ff_cold (Vw = 3.3 V,
Vin = 1.75 V), against 9.90 uA for the multiplier at the same point and the
12 uA limit.

The figures above are of the row of ten-device tiles. With the twelve-device
stage (page "Weight law") the worst row_gain is -1.318 % (ff_hot), the worst
row5_position -0.884 % (ff_cold) and the supply 10.96 uA a pair (ff_cold),
against 11.01 uA for the multiplier, in ``signoff run signoff/otanps.toml``
at commit 640931c. The headroom study below, run again for the new stage
at commit 62316e2, gives a largest mirror current of 18.8 uA (ff_cold, N
side) and smallest margins of 0.794 V for M7 (ff_hot), 0.458 V for M4
(sf_cold), 1.172 V for M16 (ff_hot) and 1.250 V for M14 (fs_hot). The row shares one neuron, whose mirrors draw no bias of their
own, so the current per pair is almost the single pair's. The supply bench
of the multiplier finds its worst at the same end of the Vw range, so the
row bench prints the supply only at the ends and not over the whole sweep
(a sweep of 34 weights would cost about 2 minutes a corner).

Neuron headroom at five synapses
--------------------------------

At full scale the row's whole current flows through one side of the neuron.
On the N side (every Vw at 3.3 V, Vin at 1.75 V) the five M4 devices pull
the current out of A through the pfet diode M6, and M7 copies it into C. On
the P side (Vw at 0 V) the five M14 devices push it into B and the nfet
mirror M15/M16 copies it out of C. The tight spots are M7, whose source-drain
voltage is fixed at 1.65 V by the summing node while its overdrive grows with
the current, and M4, whose drain sits on A as the diode's gate voltage grows.

The study deck study/row5/headroom.sp runs the row's schematic with device
probes (devices are renumbered after extraction), by
`signoff sim study/row5/headroom.toml headroom --schematic` at commit
48620a4. Margin is abs(vds) - abs(vdsat) from the model.

.. list-table::
   :header-rows: 1

   * - Corner
     - N-side current (uA)
     - VSG of M6 (V)
     - M7 margin (V)
     - M4 margin (V)
     - P-side current (uA)
     - M16 margin (V)
     - M14 margin (V)
   * - tt
     - 14.23
     - 2.00
     - 0.851
     - 0.544
     - 9.63
     - 1.291
     - 1.510
   * - tt_cold
     - 18.51
     - 2.10
     - 0.880
     - 0.522
     - 11.05
     - 1.340
     - 1.581
   * - tt_hot
     - 11.89
     - 1.91
     - 0.832
     - 0.568
     - 8.78
     - 1.250
     - 1.454
   * - ss_cold
     - 16.30
     - 2.09
     - 0.920
     - 0.550
     - 9.38
     - 1.362
     - 1.620
   * - ss_hot
     - 10.51
     - 1.90
     - 0.873
     - 0.596
     - 7.64
     - 1.273
     - 1.494
   * - ff_cold
     - 20.47
     - 2.10
     - 0.848
     - 0.506
     - 12.86
     - 1.319
     - 1.542
   * - ff_hot
     - 13.24
     - 1.92
     - 0.796
     - 0.546
     - 10.01
     - 1.228
     - 1.413
   * - sf_cold
     - 18.88
     - 2.20
     - 0.862
     - 0.384
     - 10.62
     - 1.346
     - 1.698
   * - sf_hot
     - 11.89
     - 2.00
     - 0.824
     - 0.442
     - 8.57
     - 1.256
     - 1.572
   * - fs_cold
     - 18.28
     - 2.01
     - 0.894
     - 0.655
     - 11.57
     - 1.333
     - 1.461
   * - fs_hot
     - 11.58
     - 1.81
     - 0.851
     - 0.708
     - 9.38
     - 1.236
     - 1.324

The largest current is 20.5 uA at ff_cold, a little above the 18 uA that
five times the synapse's best full scale suggests. The mirror carries the M4
currents, which exceed the output because M5 takes the rest of each tail out
of C directly. At tt the mirror carries 14.2 uA (headroom study) while the
row puts out 11.7 uA (row bench). Every device stays in
saturation with at least 0.38 V to spare (M4 at sf_cold), and the pfet
mirror's output keeps 0.80 V (ff_hot). The neuron therefore needs no
redraw for the row. The gain figures agree, since the row compresses by
at most 1.3 %.

The node voltages on the extracted row agree with the schematic within
about 25 mV (A = 1.117 V extracted against 1.095 V on the schematic at
sf_cold, N side). The row bench prints A, B and tile 1's T at every
full-scale point for this comparison.

Not done
--------

The headroom study is not part of CI and runs on the schematic only. The row
has no Monte Carlo run, so the gain and position figures hold the systematic
error only. Under mismatch each tile's share would also carry its own gain
error, which no run here measures.
