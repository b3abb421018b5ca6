Sizing study
============

The synapse steers its tail node T with a weight stage of four strings and
a mirror. M1 (nfet) and M8 (pfet) have Vw on their gates and sink from and
source into T. M2 and M3 are their replicas with VREF on the gate, and the
M9 and M10 mirror returns the difference of the replicas into T, so the net
current into T is

    I8(Vw) - I1(Vw) + I2(VREF) - I3(VREF)

At Vw = VREF every term has a like partner (n against n, p against p, and
the 1:1 mirror), so the net current is zero whatever the skew between the
n and p thresholds. Where both Vw strings conduct, the net current is close
to a difference of squares and so nearly linear in Vw. Above VREF the net
current leaves T, T falls to about 0.6 V and the N pair (M4, M5) conducts.
Below VREF it enters T, T rises to about 2.7 V and the P pair (M13, M14)
conducts. At those levels M1 (N side) or M8 (P side) runs in triode, which
compresses the weight law near the ends of the Vw range. The mirror only
works while M2 carries more than M3, because otherwise D rises to VDD and
M9 turns off, so I2 must exceed I3 at every corner.

This stage replaced the weight pair referred to VREF (commit 8546576). The
pair compared Vw with VREF over a tail, so its weight law was a tanh of
Vw - VREF and far from a bilinear product. Its netlist is kept in
``study/weight_law/referenced_pair.spice``, and the zero-crossing and row
tables below are still its figures. The study also measured the paper's
own steering (ascot-tiles architecture, section "Published steering")
against it on the schematic at all 11 corners.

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

``tclsh sizing/size.tcl`` prints the sizes beside Table 1, prints the
predictions at every corner and writes ``netlist/otanps_sizes.spice``, which
the synapse netlist includes. ``--no-write`` leaves the file alone. The
input-pair widths are derived from the Pelgrom area for an input-referred
pair sigma of 1.35 mV (N) and 1.25 mV (P) at L = 4 um. The other sizes are
choices of the schematic study.

.. list-table:: Device sizes, W/L in um
   :header-rows: 1
   :widths: 8 10 16 10 56

   * - Device
     - Type
     - ascot-tiles
     - Table 1
     - Reason
   * - M1, M2
     - nfet
     - 6 x 0.5/3 in series
     - 1/1, 4/8
     - A long, narrow string keeps the tail at a few uA with Vw at the
       rail. M2 is a replica of M1 on VREF.
   * - M8, M3
     - pfet
     - 3 x 0.5/2.5 in series
     - 1/1, 1/8
     - The pfet KP is about a quarter of the nfet's, so a shorter string
       gives a tail at Vw = 0 close to the one at 3.3 V (3.0 and 3.4 uA
       predicted at tt). M3 is a replica of M8 on VREF.
   * - M9, M10
     - pfet
     - 2 x 4/2 each
     - 4/8, 4/8
     - A 1:1 mirror, which the balance at Vw = VREF needs. At about
       0.5 uA it runs in moderate inversion with an overdrive under
       0.1 V, which leaves M10 headroom with T at its P-side level.
   * - M4, M5
     - nfet
     - 24/4
     - 3/3
     - Pelgrom area, and wide enough for moderate inversion. The full
       scale at 100 mV is about half the tail (1.87 uA of 3.42 uA
       predicted at tt).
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
       of full scale to the offset sigma.

Model of the weight stage
-------------------------

``sizing/otanps.tcl`` solves the replica branch for the node D first, then
solves T from the balance of the weight stage and the two input pairs, all
with the EKV model, which covers the triode of M1 and M8. A string is one
device of the summed length (18 um for M1, 7.5 um for M8). Lengths beyond
16 um take the 16 um parameters. The input pairs are the same full EKV
devices as before, not a tanh approximation, so the compression of the
pair at 100 mV is in the law too.

The predicted weight law is Iout on the grid of the bilinear bench (Vw from
0 to 3.3 V in 0.1 V steps, Vin of 1.55, 1.60, 1.65, 1.70 and 1.75 V), and
the predicted bilinear error is ``bilinear::fit`` of ``checks/bilinear.tcl``
on that grid, so it has exactly the definition of the bench. The supply
estimate is the largest current from VDD on the same grid, which takes in
the crowbar current through M8 and M1 near the middle of the Vw range.

The model has no channel-length modulation, so at Vw = VREF the like
devices balance exactly and the predicted crossing is 1.650 V at every
corner. The simulated crossings move with the drain voltages of M9, M10 and
the strings, and the model cannot follow them.

Predicted against simulated
---------------------------

The simulated figures of the weight stage come from ``signoff sim
signoff/otanps.toml supply fullscale crossing bilinear --schematic`` at all
11 corners on the tree of commit 8546576, and the net tail current from
``tests/sizing.test``, which holds T at 0.6 V with a source at Vw = 3.3 V
and accepts the prediction within a factor of 1.75 of ngspice. The predicted
figures are the printout of ``tclsh sizing/size.tcl --no-write``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Simulated
   * - Net current into T at Vw = 3.3 V, T = 0.6 V, tt
     - -4.88 uA
     - -3.06 uA
   * - Supply, worst corner
     - 10.8 uA (sf_cold)
     - 10.04 uA (ff_cold)
   * - Full scale, weakest corner
     - 1.33 uA (ss_hot)
     - 1.25 uA (ss_hot)
   * - Zero crossing, all corners
     - 1.650 V
     - 1.644 to 1.686 V
   * - Bilinear error, all corners
     - 20.1 to 36.0 % (worst sf_cold)
     - 26.0 to 46.0 % (worst sf_cold)
   * - Published crossing, sf_cold and fs_hot
     - 1.07 V and 1.68 V
     - 1.20 V and 1.71 V

The published crossings are from the sign-off run at commit 6554787.

The model overestimates the sink of M1 in triode by about 60 %, and it puts
T on the N side at 0.40 V where ngspice gives about 0.6 V, so the two errors
partly cancel in the full scale and the supply. It finds the weakest corner
of the full scale and the worst corner of the bilinear error, but puts the
worst supply at sf_cold, where ngspice gives 9.64 uA against 10.04 uA at
ff_cold.

.. list-table:: Bilinear error in percent of full scale
   :header-rows: 1

   * - Corner
     - Predicted
     - Simulated
   * - tt
     - 20.1
     - 35.9
   * - tt_cold
     - 30.8
     - 43.5
   * - tt_hot
     - 24.1
     - 30.5
   * - ss_cold
     - 32.6
     - 44.7
   * - ss_hot
     - 23.7
     - 30.9
   * - ff_cold
     - 29.3
     - 41.1
   * - ff_hot
     - 24.9
     - 29.4
   * - sf_cold
     - 36.0
     - 46.0
   * - sf_hot
     - 21.4
     - 31.5
   * - fs_cold
     - 25.8
     - 41.1
   * - fs_hot
     - 27.2
     - 26.0

The prediction is low by 10 to 16 points at tt and the cold corners and by
4 to 10 points at the hot ones, except fs_hot, where it is 1 point high.
Like the simulation, it puts the cold corners worst. Both are far above the
stretch row's 10 %, so this stage misses that row whichever figure is
taken.

Budgets
-------

The sizing code checks the budgets of the plan at their worst predicted
corner.

.. list-table::
   :header-rows: 1

   * - Budget
     - Bound
     - Predicted worst
     - Result
   * - Supply over the weight range
     - 9 uA or less
     - 10.8 uA (sf_cold)
     - missed
   * - Full scale
     - 1.5 uA or more
     - 1.33 uA (ss_hot)
     - missed
   * - Worst supply over weakest full scale
     - 6 or less
     - 8.1 (N side)
     - missed
   * - Zero crossing
     - 1.60 to 1.70 V
     - 1.650 V
     - met
   * - Net tail at Vw = 1.5 and 1.8 V, T at VREF
     - 1 nA or more
     - 425 nA (ss_hot)
     - met
   * - Offset sigma
     - 2.5 % or less
     - 1.70 % (ss_hot)
     - met
   * - M10 drain above saturation, P side
     - 0.1 V or more
     - 0.093 V (sf_cold)
     - missed
   * - M10 overdrive
     - 0.2 V or less
     - 0.094 V (sf_cold)
     - met
   * - I2 over I3 at VREF
     - 1.1 or more
     - 1.24 (fs_hot)
     - met
   * - Input pair drain above saturation at five synapses
     - 0.1 V or more
     - 1.13 V (fs_hot)
     - met
   * - Bilinear error
     - 10 % or less
     - 36.0 % (sf_cold)
     - missed

The supply, full-scale and ratio budgets are tighter than the sign-off
limits (12 uA and 1 uA), which the schematic meets. The replica budget
leaves 10 % above the bound of 1 for the error of the model, because the
stage stops balancing once M3 outweighs M2. The budget on the overdrive of
the old fixed sink M8 was dropped with it. The bilinear budget is the
stretch row's limit, and this stage misses it by a wide margin.

Zero crossing
-------------

The figures in this section and the next are those of the landed weight
pair, which the study compared with the published steering. The crossing
is the Vw at which Iout changes sign, from the crossing bench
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

The linear range of that weight pair was narrow. The pair was near weak
inversion, so the tail was fully steered within about 0.15 V of VREF, and
the weight law was close to a sign function. This is why the weight stage
was replaced by the strings above.
