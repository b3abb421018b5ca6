Neuron
======

The neuron sits at the end of a synapse row and turns the currents of up to
five synapses into one signed output current. Synapses that source current
draw it out of A through the pfet diode M6, and M7 copies it into C. Synapses
that sink current push it into B through the nfet diode M15, and M16 copies it
out of C. Both mirrors are 1:1, so the current at C is the difference of the
two sums. In a row, C is held at 1.65 V by the testbench's summing node.

Devices
-------

Each device is four fingers of W = 2 um and L = 4 um (W/L of 8/4 in all),
sized for five synapses of full-scale current with long L. The sizing code
will revisit these sizes.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Drain
     - Gate
     - Source and bulk
   * - M6
     - pfet_g5v0d10v5
     - A
     - A
     - VDD
   * - M7
     - pfet_g5v0d10v5
     - C
     - A
     - VDD
   * - M15
     - nfet_g5v0d10v5
     - B
     - B
     - VSS
   * - M16
     - nfet_g5v0d10v5
     - C
     - B
     - VSS

Layout
------

The cell is two ``ascot::mirror`` rows, each in its own guard ring. M15 and
M16 sit at the bottom in a p-tap ring, M6 and M7 above them in an n-tap ring
whose n-well is tied to VDD. Each row has a dummy finger at both ends, tied to
its source, so the extracted netlist holds four more devices than the
schematic. LVS drops them because every terminal is on one net.

The rails run across the whole cell and reach the left edge, where the last
synapse of a row abuts. Heights are from the bottom of the cell, which is
45.45 um wide and 11.96 um high (543.58 um2 in the sign-off run named under
Results).

.. list-table::
   :header-rows: 1

   * - Rail
     - Layer
     - Bottom (um)
     - Top (um)
   * - VSS
     - metal 1
     - 0.000
     - 0.800
   * - B
     - metal 2
     - 0.395
     - 0.795
   * - C
     - metal 2
     - 5.780
     - 6.180
   * - A
     - metal 2
     - 11.165
     - 11.565
   * - VDD
     - metal 1
     - 11.160
     - 11.960

A and B run over the ring sides on metal 2, and C runs between the two rings.
Each mirror bus reaches its rail through a vertical metal 2 wire at the middle
of the row.

Testbench
---------

The bench (benches/neuron.sp) holds C at 1.65 V with a voltage source and
reads the output current through it. It measures the gain error of each
mirror, 100 (Iout / Iin - 1) in percent, at 3 uA (one synapse at full scale)
and 15 uA (five synapses). The P side is fed by a current sink from A to
ground, the N side by a current source from VDD into B. The source on C sees
only the difference of the two outputs, so one mirror runs at a time with the
other input at zero.

The four values are printed as ``mirror_error_pct`` in the order P 3 uA,
P 15 uA, N 3 uA, N 15 uA, and the stretch row neuron_mirror_error holds each
to plus or minus 2.5 %. No mismatch is drawn, so the figure is the systematic
error alone.

Results
-------

The figures below are from ``signoff run signoff/otanps.toml`` at commit
92f6362, on the netlist extracted with RC parasitics. Every value is inside
the row. The worst is the N side at 3 uA at sf_hot (1.40 %).

.. csv-table:: mirror_error_pct (%)
   :header: Corner, P 3 uA, P 15 uA, N 3 uA, N 15 uA

   tt, 0.65, -0.09, 1.15, 0.66
   tt_cold, 0.53, -0.14, 1.06, 0.61
   tt_hot, 0.78, -0.04, 1.26, 0.71
   ss_cold, 0.44, -0.21, 0.99, 0.56
   ss_hot, 0.69, -0.12, 1.19, 0.65
   ff_cold, 0.63, -0.07, 1.12, 0.66
   ff_hot, 0.88, 0.04, 1.33, 0.77
   sf_cold, 0.37, -0.26, 1.18, 0.71
   sf_hot, 0.61, -0.17, 1.40, 0.83
   fs_cold, 0.71, -0.01, 0.94, 0.51
   fs_hot, 0.96, 0.10, 1.13, 0.60

The same bench on the schematic (``signoff sim signoff/otanps.toml neuron
--corner CORNER --schematic``, run at every corner on the tree of commit
43dfbcd) reads 0.02 to 0.10 points higher at every point, with the worst
again at sf_hot (1.42 %). We have not looked into the cause of that shift.

Hand calculation
----------------

The error of a simple mirror is set mostly by the difference in drain-source
voltage between the diode and the output device, so a first-order estimate is

    error = 100 gds (VDS_out - VDS_in) / ID

with gds the output conductance of the output device at its operating point.
The test tests/neuron_hand.test runs its own operating-point deck
(tests/cases/neuron_op.sp) on the schematic at tt, reads ID, gds and both VDS,
and holds the estimate against the simulated error. The values at tt are:

.. list-table::
   :header-rows: 1

   * - Point
     - ID (uA)
     - gds (nS)
     - VDS in (V)
     - VDS out (V)
     - Estimate (%)
     - Simulated (%)
   * - P 3 uA
     - 3
     - 50.16
     - 1.263
     - 1.650
     - 0.647
     - 0.691
   * - P 15 uA
     - 15
     - 215.9
     - 1.655
     - 1.649
     - -0.009
     - -0.009
   * - N 3 uA
     - 3
     - 39.79
     - 0.961
     - 1.650
     - 0.914
     - 1.177
   * - N 15 uA
     - 15
     - 194.3
     - 1.197
     - 1.650
     - 0.587
     - 0.710

The estimate reads low by up to 22 %, because gds falls as VDS rises, so its
value at the output point is smaller than the average slope between the two
VDS. The test accepts the estimate within 30 % of the simulated value plus
0.05 points, which still catches a factor of 2 either way and a wrong sign at
three of the four points. At P 15 uA the two VDS are within 6 mV and both
values are under 0.01 %, so only the 0.05-point floor applies there and that
point cannot catch a factor of 2.

The simulated column equals the bench's schematic figures at tt, so the bench
and the hand estimate agree on sign and size at the point where the error is
largest.
