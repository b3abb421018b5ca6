Weight-hold cell
================

The hold cell keeps one synapse's weight Vw between writes. The weight sits on
the top plates of two MIM capacitors (sky130_fd_pr__cap_mim_m3_1), whose
metal-3 plates are on VSS, and is written from the shared write line WBL
through a transmission gate while the write enable WE is high. The cell has
its own inverter for the complement of WE, so both 0 V and 3.3 V pass the
gate. It is the fourth part of the statement of work and step 8 of the plan
(ascot-tiles architecture, sections "Hold cell" and "Order of work").

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Type, W/L (um)
     - Drain, gate, source, bulk
     - Role
   * - MN
     - nfet 0.42/2
     - VW, WE, WBL, VSS
     - switch, passes the lower half of the range
   * - MP
     - pfet 0.42/2
     - VW, WEB, WBL, VDD
     - switch, passes the upper half of the range
   * - MNI
     - nfet 0.42/0.5
     - WEB, WE, VSS, VSS
     - inverter
   * - MPI
     - pfet 0.84/0.5
     - WEB, WE, VDD, VDD
     - inverter
   * - C1
     - cap_mim_m3_1, 18.04 x 25.37
     - VW (top plate), VSS (metal-3 plate)
     - hold capacitor left of the synapse's VIN column
   * - C2
     - cap_mim_m3_1, 51.87 x 25.37
     - VW (top plate), VSS (metal-3 plate)
     - hold capacitor right of the column

Ports, in the schematic's order: VDD VSS WBL WE VW (netlist/weight_hold.spice,
hand-written). The switch has the plan's L of 2 um. Its W is the kit's
smallest, because the leakage and the charge that the switch leaves on VW
grow with W, and a 30 us write still settles within 0.2 uV at every corner
(below).

The capacitance is area times 2.0 fF/um2 plus perimeter times 0.19 fF/um,
the kit's typical camimc and cpmimc: 3.547 pF of area and 0.046 pF of
perimeter, 3.593 pF in all, against the plan's 2.5 pF or more. At the kit's
low-capacitance corner (1.778 fF/um2 and 0.03 fF/um, not a corner of the
specification) it is 3.16 pF.

Floor plan
----------

The tile is 73.83 x 27.89 um, the synapse's width and height, with VSS on
metal 1 at y = 0 to 0.41 um and VDD at y = 27.15 to 27.56 um, the synapse's
rail heights. It is placed upside down over the synapse's top edge, where VW
enters the synapse: the hold cell's VW pin (metal 3, x = 49.835 to 50.165 um
at its top edge) then meets the synapse's VW riser, and its n-well, which
reaches the same edge, meets the synapse's n-well (x = 0 to 70.74 um there),
so the two wells are one. The two VDD rails stay 0.66 um apart (the
synapse's rail ends 0.33 um below its top edge, and the flipped hold cell's
starts 0.33 um above it), so the block above joins them, and joins the hold cell's VSS, which is then
at the outer edge, to the synapse's. A synapse with a hold cell upside down
over it passes DRC in both of the kit's decks (a scratch cell of the two,
`signoff run --only drc` on it at commit 8e224fa; the scratch cell is not
committed). row5_hold now places five such pairs and passes DRC, LVS and
extraction (page "Row with hold cells"). Hold cells of a row abut side
by side at the synapse's pitch, and WBL runs through them on a metal-1 rail
at y = 13.795 to 14.095 um, labelled at the left edge. WE enters each cell
from its bottom edge (the outer edge once the cell is flipped) on metal 2 at
x = 53.52 um.

.. list-table::
   :header-rows: 1

   * - Part
     - Where (um, in the cell as drawn)
   * - MN and MNI
     - in one p-tap ring on the VSS rail, x = 44.20 to 55.10, y = 0 to 3.02
   * - MP and MPI
     - in one n-tap ring under the VDD rail, x = 44.20 to 55.10, y = 24.12
       to 27.56, in an n-well of x = 43.87 to 55.43 up to the top edge
   * - capm of C1
     - x = 0.45 to 18.49, y = 0.50 to 25.87
   * - capm of C2
     - x = 21.51 to 73.38, y = 0.50 to 25.87
   * - VW pad (via 2 and via 3)
     - x = 50, y = 27.40
   * - column kept free of metal 3 for the synapse's VIN
     - x = 18.49 to 21.51

The capacitors cover the tile. The devices and their wiring sit under them
on metal 1 and metal 2 only, because a via 2 under a capm and any metal 3
within 1.34 um of it are DRC errors (capm.8, capm.11). The two metal-3 plates
run out to the tile's side edges, so the plates of abutted cells join, and
down over the VSS rail, where via 1 and via 2 stacks tie them to it. The
capm stays 0.45 um inside each side edge (half of capm.2a's 0.84 um, with a
margin) and 1.34 um from the VW pad and from VIN's column. Each capacitor's
top plate is contacted by one row of via 3 along its top edge (the
primitive ascot::mim), and the two metal-4 bars are joined over VIN's column
and brought down to the VW pad.

Sign-off
--------

weight_hold is in signoff's library with parasitics = "rc": Magic's
resistance extraction takes the cell with its two MIM capacitors, so it is
extracted like the other cells that a bench measures. In the CI run at
commit 51fd78a (`.ci/run` on a clean clone, pinned to two cores) it passed
DRC in the KLayout deck and Magic's full rules, LVS (both capacitors matched
with their w and l, top plate first) and extraction, with a bounding box of
2075.0 um2 and 65.2 fF of wiring capacitance (weight_hold.area_um2 and
weight_hold.wiring_fF).

The capacitor over the synapse
------------------------------

The plan's first place for the capacitor was over the synapse. The study
script study/weight_hold/m3_field.py reads the synapse's GDS as signoff
writes it and packs capm rectangles, largest first, into what is left of the
tile after capm.11 (1.34 um from every piece of metal 3 that is not the
plate), capm.8 (0.1 um from every via 2), 0.42 um inside the tile's edges,
and 0.84 um between capacitors. Its output at commit 51fd78a is
study/weight_hold/m3_field.txt:

.. list-table::
   :header-rows: 1

   * - Synapse metal 3
     - Largest capacitor
     - Eight capacitors
   * - as drawn (61.8 um2 of risers in 14 pieces)
     - 0.772 pF (14.0 x 27.0 um)
     - 2.555 pF
   * - every riser moved to metal 4, metal 3 left only under its via 2 pads
     - 1.122 pF (48.0 x 11.45 um)
     - 2.702 pF

Moving the risers buys 6 %: each riser still needs a metal-3 pad at both
ends for its via 2 and via 3, and each pad keeps capm 1.34 um away, so the
pads split the field much as the risers do. Either way the field holds about
2.5 to 2.7 pF only as eight strips, the narrowest 3.05 um (as drawn) or
1.6 um (risers moved), whose shapes follow the synapse's present risers: 2
to 8 % over the plan's 2.5 pF at the typical parameters, and 2.21 to 2.33
pF at the low-capacitance corner. The switch would still need a place of
its own. The hold cell is therefore the
plan's fallback, a tile of its own beside the synapse, which holds 3.59 pF.
The over-synapse layout was not drawn, so its own DRC and droop are not
known.

Footprint
---------

.. list-table::
   :header-rows: 1

   * - Cell
     - Magic's box (um)
     - signoff's bounding box (um2)
   * - synapse
     - 73.83 x 27.89
     - 2081
   * - weight_hold
     - 73.83 x 27.89
     - 2075
   * - synapse and hold cell stacked
     - 73.83 x 55.78 (4118 um2)
     - 4156 (the sum)

signoff's boxes (synapse.area_um2 and weight_hold.area_um2 of the CI run
at commit 51fd78a) take the GDS that Magic writes, which grows a little
with the implants. The weight-holding footprint is 4118 um2 in Magic's boxes,
twice the synapse. The over-synapse layout of the section above would keep
the synapse's 2081 um2 and add a strip for the switch; it was not drawn.

Retention bench
---------------

benches/retention.sp loads the hold cell's VW with one synapse on its neuron
(the multiplier, with Vin at Vref and OUT held at 1.65 V) and drives WBL and
WE from ideal sources with 10 ns edges on WE. For each stored level (0.3,
1.65 and 3.0 V) and each level at which WBL is parked during the hold (0 and
3.3 V):

.. list-table::
   :header-rows: 1

   * - Time (us)
     - WE
     - WBL
     - Read
   * - 0 to 10
     - high
     - the rail opposite to the level, written first
     -
   * - 10 to 40
     - high
     - the level
     - written level at 39.9
   * - 40 (10 ns edge)
     - falls
     - the level
     - held level at 41.2
   * - 42 to 2041.2
     - low
     - parked at 0 or 3.3 V
     - end level at 2041.2

It prints, as magnitudes in mV, write_error_mv (written level less the level
on WBL), step_mv (held less written: charge injection and feedthrough as the
switch opens) and droop_mv (end less held, 2 ms). The signed levels are
printed on a line before them. Droop is taken from the held level, so the
step is not counted twice. It does include WBL's swing to its parked level,
which reaches VW through about 0.8 fF of wiring and switch overlap. Before
the transients the bench prints cap_pf, the capacitance of the held node,
from the imaginary part of its admittance at 1 MHz with the switch closed
(the closed switch's conductance falls in the real part, and its channel,
a few fF, in the capacitance). WE is high from the start so that every
operating point finds VW on WBL.

The bench sets gmin to 1e-15 S. ngspice's default of 1e-12 S across each
junction drains 2.7 pA from VW at 0.3 or 3.0 V, as much as the switch itself
at 85 C. The tolerances are also tighter than the default (reltol 1e-5),
because the figures are fractions of a millivolt. At that gmin, the four
runs at tt that start with WBL at 0 V find their operating point only by
ngspice's transient fallback, which signoff notes ("an operating point
converged only by ngspice's transient fallback, so a node may float or be
unsettled"); the other ten corners converge by gmin stepping or directly.
With VW at 0 V the synapse's M1 string is off and its inner nodes hang on
leakage alone, which is the likely reason; it was not traced further.

Figures
-------

`signoff sim signoff/otanps.toml retention` on the extracted hold cell (with
resistance and capacitance) and the extracted multiplier, at commit f0a84b2,
at the 11 corners of the specification, 3.3 V:

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Corner and case
     - Row
   * - droop_mv
     - 4.203 mV
     - sf_hot, 3.0 V stored, WBL parked at 0 V (3.002 to 2.998 V)
     - weight_droop (stretch), at most 10 mV: met
   * - step_mv
     - 2.123 mV
     - fs_hot, 3.0 V stored (3.0000 to 3.0021 V)
     - weight_step (own stretch), at most 10 mV: met
   * - write_error_mv
     - 0.0002 mV
     - tt
     - weight_write_error (own stretch), at most 10 mV: met
   * - cap_pf
     - 3.644 to 3.646 pF
     - all corners
     -

The droop is largest hot with WBL at 0 V, where the nfet of the open switch
leaks from VW (3.4 to 4.2 mV at sf_hot over the three levels). With WBL
parked at 3.3 V the largest droop is 0.84 mV (ss_cold, 0.3 V stored), most
of it the coupling of WBL's 3.0 V swing (0.66 mV at tt). At the cold corners
no case exceeds 0.84 mV.

Part of the droop at 0.3 V comes from the synapse, not the switch. The
write from 3.3 V down to 0.3 V turns the M1 string off and leaves its inner
nodes below VSS (X11 at -44 mV and X15 at -32 mV when the switch opens, on
the schematic at tt with a stand-in switch of 1 TOhm); they recover over
milliseconds (X11 at +5.5 mV and X15 at +54 mV at the end) and lift VW
through the units' gate overlaps. In the bench's own test, that stand-in
switch at 0.26 V reads 0.13 mV of droop with the multiplier as the load
against 0.51 mV with a 20 fF stand-in load, so the synapse gives back about
0.4 mV at that level. The scratch deck of that probe was not committed.
The step is positive and grows with the stored level: 0.67 to 0.77 mV at
0.3 V, 1.25 to 1.37 mV at 1.65 V and 2.01 to 2.12 mV at 3.0 V. On the
schematic it is 0.12 to 0.85 mV (the same command with --schematic), so
most of it in the layout is WEB's rise reaching VW through the wiring (1.9
fF between VW and WEB in the extraction, whose lanes run side by side at
0.8 um). It stays under the design review's
budget of 7 mV (U4).

At the supply ends, `signoff sim signoff/otanps.toml retention --corner
sf_hot --at vdd=3.0,3.6` at the same commit gives droops of at most 4.22 mV
(3.0 V) and 4.20 mV (3.6 V) and steps of at most 1.97 and 2.18 mV. At 3.0 V
the cases with WBL parked at 3.3 V rise by 2.4 to 3.4 mV, because WBL then
stands above VDD and the switch pfet's junction on WBL's side leaks into its
well. That is the design review's U4: the written and parked levels are
limited to VDD.

Hand checks
-----------

tests/retention_hand.test runs the bench itself on the schematic at sf and
85 C and compares two of its figures with a hand calculation
(checks/retention_hand.tcl):

- cap_pf, 3.611 pF, against area and perimeter of the two capacitors of
  netlist/weight_hold.spice at the kit's typical camimc and cpmimc, read
  from the kit's r+c file: 3.593 pF, a ratio of 0.995.
- droop_mv at 3.0 V stored with WBL at 0 V, 3.61 mV, against the leakage of
  the open switch from a DC run with VW held at 3.0 V
  (tests/cases/retention_leak_op.sp, 6.52 pA) times 2 ms over cap_pf:
  3.61 mV. The test also checks that the level falls, as a leakage out of VW
  must.

Each must agree within a ratio of 0.8 to 1.25, which catches a factor of 2
either way.

The same test runs the bench on a stand-in hold cell and a stand-in load
(tests/cases/retention_stand_in.sp: an ideal switch that writes 5 mV low
and opens as WE passes 3.25 V, 1 pF, 10 fF from WE to VW, 1 TOhm to VSS,
and 20 fF for the synapse's gates). In every case the bench must print
1.03 pF within 1 %, a write error of 5 mV, a step of 3.3 V times 10 fF over
the node within 2 %, and the RC droop of the held level within 2 %, with the
step and the droop both lowering VW.

The extracted capacitance was compared once with the same hand figure:
cap_pf at tt on the extracted netlists is 3.645 pF (the run above), 1.4 %
over the 3.593 pF of area and perimeter. The extraction gives 15.6 fF of
wiring between VW and VSS, and the synapse's gates and the closed switch
add the rest.

What was not run
----------------

- Mismatch: the bench runs one sample a corner. The switch's leakage and
  injection vary with its threshold, which no sample here moves.
- The kit's low and high capacitance corners, and the supply ends at corners
  other than sf_hot: both belong to the corner-crossing study.
- A hold cell abutted to a synapse on its own: the pair is measured only
  in the row with hold cells (row5_hold), where the pattern bench reads the
  held weights through the synapses (page "Row with hold cells").
