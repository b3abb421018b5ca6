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

Each device is four fingers of W = 3 um and L = 12 um (W/L of 12/12 in all),
sized for five synapses of full-scale current with long L. The Sizing study
moved them from four fingers of 2/4, because the mirror
mismatch took too much of the offset budget. Strong inversion and the larger
area bring the mirror's share of the offset sigma down to about 0.6 % of full
scale.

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

The cell takes the synapse tile's height and rail heights, so a row of
synapses abuts its left edge with every rail in line. The rails run across
the whole cell. Its LEF abstract is 125.45 um wide and 27.89 um high, and
signoff's bounding box of the layout is 3527 um2 in the sign-off run that the
datasheet is typed out from (commit c292a24). The table gives each rail's pin
in the LEF, with heights from the bottom of the cell.

.. list-table::
   :header-rows: 1

   * - Rail
     - Layer
     - Bottom (um)
     - Top (um)
   * - VSS
     - metal 1
     - 0.000
     - 0.410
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

A, B and C run on metal 2 between the two rings. Each mirror bus reaches its
rail on a vertical metal 3 riser near the middle of the row, with a via 2 at
each end, so that a riser can cross the other buses.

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

The figures below are from ``signoff run signoff/otanps.toml`` in the
clean-clone CI at commit 84b1dae, on the netlist extracted with RC
parasitics. Every value is inside the row. The worst is the N side at 3 uA
at sf_hot (0.52 %).

.. csv-table:: mirror_error_pct (%)
   :header: Corner, P 3 uA, P 15 uA, N 3 uA, N 15 uA

   tt, 0.25, -0.27, 0.42, 0.15
   tt_cold, 0.21, -0.29, 0.39, 0.15
   tt_hot, 0.29, -0.26, 0.47, 0.16
   ss_cold, 0.15, -0.32, 0.38, 0.14
   ss_hot, 0.23, -0.28, 0.45, 0.14
   ff_cold, 0.28, -0.25, 0.41, 0.17
   ff_hot, 0.34, -0.23, 0.48, 0.18
   sf_cold, 0.09, -0.34, 0.44, 0.19
   sf_hot, 0.19, -0.30, 0.52, 0.20
   fs_cold, 0.34, -0.23, 0.35, 0.12
   fs_hot, 0.39, -0.21, 0.42, 0.12

With the earlier fingers of 2/4 the worst value was 1.40 % (N side, 3 uA,
sf_hot) in the sign-off run of commit 92f6362. At the new size the schematic
was run at tt only, where it reads 0.01 to 0.04 points above the extracted
figures.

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
     - 36.76
     - 1.427
     - 1.650
     - 0.273
     - 0.274
   * - P 15 uA
     - 15
     - 93.40
     - 2.031
     - 1.649
     - -0.237
     - -0.228
   * - N 3 uA
     - 3
     - 16.87
     - 1.040
     - 1.650
     - 0.343
     - 0.438
   * - N 15 uA
     - 15
     - 85.28
     - 1.372
     - 1.650
     - 0.158
     - 0.182

The estimate reads low by up to 22 % on the N side, because gds falls as VDS
rises, so its value at the output point is smaller than the average slope
between the two VDS. The test accepts the estimate within 30 % of the
simulated value plus 0.05 points. That catches a wrong sign at every point
and a doubled error at every point, but a halved error only at P 3 uA and
N 3 uA, where the allowance is smaller than half the value.

The simulated column equals the bench's schematic figures at tt
(``signoff sim signoff/otanps.toml neuron --corner tt --schematic`` at commit
1082c74), so the bench and the hand estimate agree on sign and size at the
point where the error is largest.
