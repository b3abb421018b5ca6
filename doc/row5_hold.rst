Row with hold cells
===================

row5_hold is the five-synapse row with a weight-hold cell over each synapse,
so the weights are written from one write line instead of being driven from
outside. It is the block that the client's arrays are built from, and the
first one in which the whole path from WBL through the hold capacitor to the
output current is measured after extraction. Each hold cell is written in
turn through the shared WBL while its own write enable WEk is high, and
then holds its synapse's weight while the row computes.

Floor plan
----------

The bottom half is placed as row5 is (five synapse tiles and the neuron, page
"Five-synapse row"). Each hold cell is placed upside down directly over its
synapse, so its VW pin meets the synapse's VW riser at the synapse's top
edge and the two n-wells merge there (page "Weight-hold cell"). The hold
cells abut side by side at the synapse pitch, so WBL and their capacitor
plates run through them. Nothing of the hold cells lies over the neuron.

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Placement
   * - synapse 1 to 5
     - synapse
     - lower-left corners at x = 0, 73.83, 147.66, 221.49 and 295.32 um, y = 0
   * - hold cell 1 to 5
     - weight_hold, upside down
     - over synapse k, y = 27.89 to 55.78 um
   * - neuron
     - neuron
     - (369.15, 0)

The block is 496.10 x 55.78 um in Magic, and signoff's bounding box is
27886 um2 (row5_hold.area_um2, `signoff run` of `make test` at the commit
named under "Figures"). Three pieces of metal belong to the row itself:

* a metal-1 band from y = 27.15 to 28.63 um along the five tiles, which
  joins each synapse's VDD rail to its hold cell's, 0.66 um above it;
* VSS of the hold cells, now a metal-1 rail along the top edge
  (y = 55.37 to 55.78 um), carried past the neuron and down a 1 um strap
  at x = 495.10 um to the row's VSS rail at the bottom;
* each synapse's VIN riser on metal 3, carried up from its top edge through
  the column that the hold cell keeps free (x = 18.49 to 21.51 um in the
  tile) to the top edge of the block.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - VDD, VSS
     - metal 1
     - the synapses' rails, labelled at the left end (VSS also along the top)
   * - WBL
     - metal 1
     - rail through the hold cells at y = 41.685 to 41.985 um, labelled at
       the left end
   * - WE1 to WE5
     - metal 2
     - top edge of hold cell k, x = 53.52 um in the tile
   * - VIN1 to VIN5
     - metal 3
     - top edge of the block, x = 20 um in the tile
   * - VREF
     - metal 2
     - rail at y = 8.20 to 8.50 um, labelled at the left end
   * - OUT
     - metal 2
     - rail C at the neuron

The held weights carry the net labels W1 to W5 (metal 3, where each hold
cell meets its synapse), so that a bench can read them on the extracted
netlist and under a layout fault. The schematic (netlist/row5_hold.spice) is
typed out by `tclsh netlist/row5.tcl row5_hold`, the same script as row5's,
with the held weights as nets W1 to W5. The block is extracted with
resistance and capacitance (parasitics = "rc"), as every measured block is.
It passes DRC, LVS and extraction in the run named under "Figures".

Pattern testbench
-----------------

benches/pattern.sp drives the extracted block from ideal sources with 10 ns
edges. VIN and VREF go through 10 kOhm as in the other benches, and OUT is
held at 1.65 V by the source whose current is Iout. Every WE is high until
1 us, so the operating point puts all five held nodes on WBL at 1.65 V,
away from every target. Each weight is then written after the opposite
rail, so a hold cell whose WE never rises stays at 1.65 V and one that
was written but cannot reach the target stops short of it.

.. list-table:: Write and read sequence
   :header-rows: 1

   * - Time (us)
     - WE high
     - WBL (V)
     - VIN (V)
     - Measured
   * - 0 to 1
     - all
     - 1.65
     - all 1.65
     - operating point
   * - 2 to 12
     - WE1 from 2.1
     - 3.3, then 0.9 from 7
     - all 1.65
     - W1 at 12.9
   * - 13 to 23
     - WE2 from 13.1
     - 3.3, then 0 from 18
     - all 1.65
     - W2 at 23.9
   * - 24 to 34
     - WE3 from 24.1
     - 0, then 2.4 from 29
     - all 1.65
     - W3 at 34.9
   * - 35 to 45
     - WE4 from 35.1
     - 0, then 3.3 from 40
     - all 1.65
     - W4 at 45.9
   * - 46 to 56
     - WE5 from 46.1
     - 3.3, then 1.2 from 51
     - all 1.65
     - W5 at 56.9
   * - 57 to 60
     - none
     - 0 (parked)
     - all 1.65
     - baseline read
   * - 60 to 75
     - none
     - 0
     - VINk at 1.75 for 3 us each, k = 1 to 5, the rest at 1.65
     - signed read of synapse k, W1 to W5
   * - 75 to 81
     - none
     - 0
     - VIN2, then VIN4, at 1.55 for 3 us each
     - signed and full-scale reads of the 0 and 3.3 V weights, W1 to W5

WE falls at the end of each write slot (12, 23, 34, 45 and 56 us), and WBL
keeps the target for 1 us more before it moves. Every read is the mean of
Iout over the last microsecond of its window. A single time point of the
transient wanders by a few tenths of a nanoampere about a baseline that can
reach 2 uA, as much as the 0.1 nA floor, while the mean over a microsecond
is the same at every transient tolerance tried (0.014 nA for the dead
synapse below at ff_cold, with ngspice's relative tolerance at 1e-3, 1e-4
and 1e-5).

The bench prints three figures:

* `pattern.signed_iout_na`, each read less the baseline, times the sign of
  (Vw - Vref)(Vin - Vref), less 0.1 nA. A synapse that puts out nothing
  reads about -0.1 nA and fails, whatever its neighbours' offsets. The
  baseline holds those offsets, from -50 to -84 nA.
* `pattern.fullscale_ua`, the same reads of synapses 2 and 4 (weights 0
  and 3.3 V) at Vin of 1.55 and 1.75 V, without the floor.
* `pattern.write_error_mv`, the magnitude of each held weight less its
  target, after its write and at every read (40 values a corner).

The write-level row is our own binding row, pattern_write_level, at 50 mV.
The plain weight law would read a 3.3 V write that reached only 1.9 V as
nearly full scale, so the written level is held directly.

Figures
-------

All figures below are from the clean-clone CI run at commit ac560c9 (its
`signoff run`, on the extracted block at the 11 corners of the
specification). The table gives each corner's worst value of each row.

.. list-table::
   :header-rows: 1

   * - Corner
     - signed read (nA), least
     - full scale (uA), least
     - write error (mV), largest
     - baseline (nA)
   * - tt
     - 872.5
     - 2.038
     - 2.16
     - -63.2
   * - tt_cold
     - 1112.8
     - 2.474
     - 2.13
     - -75.0
   * - tt_hot
     - 723.1
     - 1.706
     - 2.19
     - -57.7
   * - ss_cold
     - 954.7
     - 2.136
     - 2.12
     - -66.6
   * - ss_hot
     - 637.0
     - 1.504
     - 2.18
     - -52.0
   * - ff_cold
     - 1276.8
     - 2.831
     - 2.12
     - -83.6
   * - ff_hot
     - 810.1
     - 1.905
     - 2.19
     - -63.6
   * - sf_cold
     - 1071.4
     - 2.272
     - 2.11
     - -84.2
   * - sf_hot
     - 700.7
     - 1.654
     - 2.17
     - -64.5
   * - fs_cold
     - 1152.6
     - 2.689
     - 2.14
     - -65.1
   * - fs_hot
     - 745.4
     - 1.771
     - 2.20
     - -50.6

.. list-table:: Rows at their worst corners
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Margin
   * - pattern_read
     - 0 nA or more
     - 637.0 nA (synapse 5, weight 1.2 V)
     - ss_hot
     - 637.0 nA
   * - pattern_full_scale
     - 1 uA or more
     - 1.504 uA (synapse 4, weight 3.3 V, Vin 1.55 V)
     - ss_hot
     - 0.504 uA
   * - pattern_write_level (own)
     - 50 mV or less
     - 2.20 mV (W4 after its 3.3 V write)
     - fs_hot
     - 47.8 mV

The least signed read at every corner is synapse 5, whose 1.2 V weight is
the one nearest the dead band. The least full scale is the 3.3 V weight read
at 1.55 V, as on the multiplier alone, where full scale is 1.494 uA at
ss_hot (page "Synapse"). The write error is about the size of the step that
the hold cell alone shows as its switch opens (at most 2.12 mV, page
"Weight-hold cell"). Through all the later writes and reads each held
weight stays within 0.8 mV of its level after its own write (0.72 to
0.79 mV at the 11 corners, read from the same run's logs).

Faults
------

Two fault entries plant a defect in a copy of row5_hold.tcl. Each flattens
one instance into the row with Magic's `flatten -doinplace`, so the defect
touches that instance alone.

.. list-table::
   :header-rows: 1

   * - Fault
     - Defect
     - Must fail
     - Caught as
   * - row5_hold_c_open
     - synapse 1's C rail cut at its right edge, so its output drains float
     - spec:pattern_read_twin
     - pattern_read at all 11 corners, synapse 1 reading -0.114 to
       -0.103 nA, so its current differs from the baseline by 0.014 nA
       at most
   * - row5_hold_switch_pfet_removed
     - the switch pfet MP of hold cell 4 erased, so W4 is written through
       the nfet alone
     - spec:pattern_write_level_twin
     - pattern_write_level at all 11 corners, W4 reaching 1.82 to 2.08 V
       (1475.8 mV short at fs_cold)

Under the second fault the full-scale reads of W4 also fall, to 0.42 to
0.75 uA, below the 1 uA limit, so the shipped weight law no longer hides a
short write as the step-like law of design review T2 did. The faults'
figures are from the fault stage of the same CI run.

The faults now fail twins of the two rows, so that each reruns the pattern
bench at one or two corners and not 11. A twin has its row's bench, figure
and limit, and its corners are where the fault missed by the least in the
fault runs at 01f3ed4: pattern_read_twin at sf_hot and ff_hot (-0.103 and
-0.108 nA) and pattern_write_level_twin at sf_hot (1221.5 mV). In the CI
run at 469aa52 the faults were caught at -0.108 nA (ff_hot) and 1221.5 mV
(sf_hot), in 50 and 34 s.

Not measured here
-----------------

- Mismatch: the bench runs one sample a corner.
- The supply ends: the bench runs at 3.3 V only. The hold cell's write at
  3.0 V and the kit's capacitance corners belong to the corner-crossing
  study.
- Hold time: the reads end 24 us after the last write. Droop over 2 ms is
  measured on the hold cell alone by the retention bench.
- A WE line that never rises has no fault entry. Its hold cell would keep
  the 1.65 V of the operating point, at least 450 mV from every target, so
  the write-level row would fail, but no run here shows it.
- The row gain and position with hold cells: the row bench measures row5,
  whose weights are driven directly.
