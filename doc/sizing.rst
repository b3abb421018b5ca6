Sizing study
============

The shipped synapse steers its tail with a weight pair referred to VREF
(ascot-tiles architecture, section "Steering referenced to Vref"). M1 and M2
compare Vw with VREF over the tail M3. M9 and M10 return four times the
current of M2 into T, and M8, two units of M3, takes a fixed current out of
it. At Vw = VREF the two balance, because M2 then carries exactly half of
what M3 carries, and the balance does not depend on the n-to-p threshold
skew. Above VREF the net current leaves T, T falls and the N pair (M4, M5)
conducts. Below VREF it enters T, T rises and the P pair (M13, M14) conducts.

The study sized this steering and measured it against the paper's own
(section "Published steering"), on the schematic at all 11 corners. The
referenced steering goes to layout. It meets every binding row that has a
bench, with the margins in section "Rows on the schematic", while the
published steering at the sizes of Table 1 misses the sign row at seven
corners and the supply row at every one.

Kit parameters
--------------

``sizing/characterise.tcl`` fits the parameters that equations (1) to (5) of
"OTANPS synapse linear relation multiplier circuit" (section "Circuit
equation") need, at every corner and at L of 0.5, 1, 2, 4, 8 and 16 um, and
writes them to ``sizing/kit_params.tcl``. The threshold and the transfer
parameter come from a fit of sqrt(Id) against VGS of a diode-connected
device, and the slope factor n from the weak-inversion slope. The mismatch
coefficient of a pair comes from 200 fixed-seed Monte Carlo samples at tt.

.. list-table:: Kit parameters at tt, from the committed kit file
   :header-rows: 1

   * - Device
     - L (um)
     - VT (V)
     - n
     - KP (uA/V2)
     - A_VT of a pair (mV um)
   * - nfet_g5v0d10v5
     - 4
     - 0.766
     - 2.22
     - 199
     - 13.2
   * - pfet_g5v0d10v5
     - 4
     - 0.979
     - 1.83
     - 56.4
     - 19.1

The nfet's n is taken near threshold, where the long devices show 2.2,
while deep in weak inversion they show about 1.2. The sizing model uses n
for the body effect too, so it puts the N-side tail node about 0.2 V too low
and overestimates the tail current. The comparison below shows how far.

Sizes
-----

``tclsh sizing/size.tcl`` evaluates the sizes, prints them beside Table 1,
prints the predictions at every corner and writes
``netlist/otanps_sizes.spice``, which the synapse netlist includes. The
input-pair widths are derived from the Pelgrom area for an input-referred
pair sigma of 1.35 mV (N) and 1.25 mV (P) at L = 4 um. The other sizes
are choices of the schematic study, for the reasons in the table.

.. list-table:: Device sizes, W/L in um
   :header-rows: 1
   :widths: 8 10 14 10 58

   * - Device
     - Type
     - ascot-tiles
     - Table 1
     - Reason
   * - M1, M2
     - nfet
     - 10/2
     - 1/1, 4/8
     - A wide pair keeps VGS of M2 low, so the tail node S stays near
       0.6 V and M3 stays close to saturation. With 1/8 the node fell to
       0.19 V, M3 went deep into triode and M8 outweighed M10 at Vw = 0.
   * - M3
     - nfet
     - 6 x 1/3 in series
     - 1/8
     - Its gate is on VREF, so the length sets the tail. 18 um puts the
       worst supply near 10 uA (sf_cold). Six units of 3 um keep the
       string 27 um long, so it fits the tile.
   * - M8
     - nfet
     - 6 x 2/3 in series
     - 1/1
     - A string like M3 at twice its width, the fixed sink of half of
       four times the tail.
   * - M9, M10
     - pfet
     - 4/2, 4 x 4/2
     - 4/8, 4/8
     - A ratio k of 4 lowers supply over full scale (5 Itail against
       2 Itail). W/L of 2 keeps M10 in moderate inversion for headroom,
       and L = 2 um halves the mirror's length in the tile.
   * - M4, M5
     - nfet
     - 24/4
     - 3/3
     - Pelgrom area, and wide enough for moderate inversion, which gives
       about 0.8 of the tail as full scale at 100 mV.
   * - M13, M14
     - pfet
     - 60/4
     - 12/3
     - Pelgrom area. L = 4 um keeps the systematic offset from the
       unequal drain voltages (C at 1.65 V, B near 1 V) near -2 %.
   * - M6, M7, M15, M16
     - pfet, nfet
     - 4 x 3/12
     - 4/4
     - Strong inversion and a large area, so the mirror adds about 0.6 %
       of full scale to the offset sigma. The neuron was redrawn at this
       size (it was four fingers of 2/4).

Predicted against simulated
---------------------------

The simulated figures come from ``signoff sim signoff/otanps.toml BENCH
--schematic`` at every corner on the tree of commit 6554787, and the tail
current from ``tests/sizing.test``, which holds the prediction to ngspice
within 35 %. The model treats M3 and M8 as single devices of the same W/L.

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Simulated
   * - Tail at Vw = 3.3 V, Vin = VREF, tt
     - 3.62 uA
     - 3.23 uA
   * - Tail node T on the N side, tt
     - 0.38 V
     - 0.60 V
   * - Supply, worst corner
     - 12.5 uA (sf_cold)
     - 10.46 uA (sf_cold)
   * - Full scale, weakest corner
     - 1.46 uA (fs_hot)
     - 1.37 uA (ss_hot)
   * - Zero crossing, all corners
     - 1.643 to 1.649 V
     - 1.635 to 1.655 V
   * - Offset sigma at tt, N side and P side
     - 1.68 % and 1.59 %
     - see the offset rows below
   * - Published crossing, sf_cold and fs_hot
     - 1.07 V and 1.68 V
     - 1.20 V and 1.71 V

The model finds the worst corner of the supply, and the spread and the
extremes of both crossings, but its supply current is 20 % high and it puts
the weakest full scale at fs_hot, where ngspice gives 1.37 uA at ss_hot and
fs_hot alike, within 1 %.

Budgets
-------

The sizing code checks the budgets of the plan at their worst predicted
corner. Six are missed:

- Supply 12.5 uA against 9 uA, and the ratio of worst supply to weakest
  full scale, 8.3 against 6. On the schematic these are 10.46 uA and 7.6.
  The supply spreads by a factor of 1.7 over the corners because the tail is
  set by VREF on the gate of M3, and the ratio follows. The limits (12 uA
  and 1 uA) are met.
- Full scale 1.46 uA against 1.5 uA (1.37 uA on the schematic, at ss_hot).
- M10 headroom and overdrive. The model puts T on the P side at 2.97 V at
  tt, where ngspice gives 2.86 V, so its margin is low. The simulated full
  scale on the P side is held at every corner, so M10 still supplies the
  tail.
- M8 overdrive. The gate of M8 is on VREF, so its overdrive is VREF - VT,
  about 0.9 V, at every size. The budget of 0.2 V cannot be met in this
  wiring, and M8 works near the edge of saturation on the N side.

Zero crossing
-------------

The crossing is the Vw at which Iout changes sign, from the crossing bench
at Vin of 1.55 and 1.75 V (the table gives the lower and upper of the two).
The bench steps Vw by 5 mV, so the figures are good to about that. The
window is the dead band, 1.50 to 1.80 V, and the budget of the plan is 1.60
to 1.70 V. The referenced figures are on the extracted multiplier and the
published ones on the schematic, both from the sign-off run at commit
6554787.

.. list-table:: Zero crossing in V
   :header-rows: 1

   * - Corner
     - Referenced steering
     - Published steering (Table 1)
   * - tt
     - 1.640 to 1.646
     - 1.475 to 1.480
   * - tt_cold
     - 1.640 to 1.650
     - 1.393 to 1.415
   * - tt_hot
     - 1.645 to 1.647
     - 1.525 to 1.526
   * - ss_cold
     - 1.635 to 1.645
     - 1.361 to 1.405
   * - ss_hot
     - 1.640 to 1.642
     - 1.515
   * - ff_cold
     - 1.645 to 1.653
     - 1.419 to 1.431
   * - ff_hot
     - 1.650 to 1.651
     - 1.539 to 1.540
   * - sf_cold
     - 1.640 to 1.650
     - 1.202 to 1.227
   * - sf_hot
     - 1.645 to 1.650
     - 1.340
   * - fs_cold
     - 1.640 to 1.647
     - 1.584 to 1.601
   * - fs_hot
     - 1.644 to 1.650
     - 1.715 (one value, see below)

The referenced crossing spreads by 18 mV. The published one spreads by
0.51 V, more than the whole dead band, and lies below 1.50 V at six corners.
At fs_hot the published bench gave one crossing value where two were
expected, which we have not looked into.

Rows on the schematic
---------------------

The schematic figures are from ``signoff sim signoff/otanps.toml BENCH
--schematic`` at all 11 corners on the tree of commit 6554787, with
``--samples 40`` for the offset bench. The figures after extraction are in
the page "Synapse tile and multiplier". The published steering's figures are
from the sign-off run at the same commit, where its stretch rows hold it to
the same limits.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Referenced, worst
     - Margin
     - Published, worst
   * - supply_current
     - 12 uA or less
     - 10.46 uA (sf_cold)
     - 1.54 uA
     - 25.5 uA (sf_cold), missed
   * - full_scale
     - 1 uA or more
     - 1.37 uA (ss_hot)
     - 0.37 uA
     - 0.97 uA (sf_cold), missed
   * - offset_weight_high
     - within 10 %
     - +6.30 % (fs_cold)
     - 3.7 points
     - +14.7 % (fs_hot), missed
   * - offset_weight_low
     - within 10 %
     - -6.56 % (ss_hot)
     - 3.4 points
     - -12.1 % (sf_cold), missed
   * - quadrant_sign
     - 0 nA or more, after the 0.1 nA floor
     - 632 nA (ss_hot)
     - 632 nA
     - -15.7 nA (sf_hot), missed

The low-side offset is the tightest row. About -2 % of it is systematic,
because M14 drains into B near 1 V while M13 drains into C at 1.65 V, and
the M15 and M16 mirror sees the same difference. The rest is 3 sigma of
about 1.6 % each.

History of the study
--------------------

The sizes above were reached in five trials on the schematic, run with
scratch decks that are not in the repository. Each trial ran at all 11
corners, and the last three also with 40 mismatch samples at six corners.

1. Weight pair 1/8, M3 1/8 and k of 2. The tail node S sat at 0.19 V, M3 was
   deep in triode, and M8 sank as much as M10 sourced, so the P side gave no
   output at Vw = 0.
2. Weight pair 10/2, k of 4, input pairs 40/2 and 60/2, neuron mirrors
   4 x 2/4. Without mismatch the low-side offset already reached -10.5 %
   at ff_hot, from the short P pair.
3. Input pairs 24/4 and 48/4. With the neuron at 4 x 2/4, mean plus or
   minus 3 sigma reached -9.4 % on the low side. With 4 x 3/12 it reached
   -7.6 %. The first of these runs wrote the mirrors with m=, which the
   kit's mismatch model treats as one device, so their sigma read high.
4. M3 lengthened from 16 to 18 um and the P pair widened to 60 um, which
   brought the worst supply under 10 uA.
5. For the tile, M3 became a string of six 3 um units, M8 two such
   strings, and M9 and M10 took L = 2 um. The worst supply rose to 10.1 uA
   and the low-side offset stayed at -7.5 %. The layout then drew M8 as one
   string at twice the width. These are the sizes above.

The linear range of the weight is narrow. The weight pair is near weak
inversion, so the tail is fully steered within about 0.15 V of VREF, and the
weight law is close to a sign function. The stretch row on bilinear error has
no bench yet, and this sizing is expected to miss it.
