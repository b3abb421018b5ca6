Sizing study
============

The synapse steers its tail node T with a weight stage of four strings and
two mirrors. M1 (nfet) and M8 (pfet) have Vw on their gates and sink from and
source into T. M2 and M3 are their replicas with VREF on the gate, and each
replica is returned through a mirror of its own type. M2 feeds the pfet
diode M9 at D, and M10 sources I2 into T. M3 feeds the nfet diode M11 at E,
and M12 sinks I3 out of T. The net current into T is

    I8(Vw) - I1(Vw) + I2(VREF) - I3(VREF)

At Vw = VREF every term has a like partner (n against n, p against p, and
the two 1:1 mirrors), so the net current is zero whatever the skew between
the n and p thresholds. Where both Vw strings conduct, the net current is close
to a difference of squares and so nearly linear in Vw. Above VREF the net
current leaves T, T falls to about 0.6 V and the N pair (M4, M5) conducts.
Below VREF it enters T, T rises to about 2.7 V and the P pair (M13, M14)
conducts. At those levels M1 (N side) or M8 (P side) runs in triode, which
compresses the weight law near the ends of the Vw range. Because each
replica has its own mirror, this stage works whichever of I2 and I3 is
larger.

The ten-device stage stays in the library as synapse10. It has the M9 and
M10 mirror only, with M2 and M3 sharing D, so the mirror returns I2 - I3.
That works only while M2 carries more than M3, because otherwise D rises to
VDD and M9 turns off.

The strings replaced the weight pair referred to VREF (commit 8546576). The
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
equation") need, at every corner, at W of 0.42, 0.6, 1, 2, 4 and 10 um and
at L of 0.5, 1, 2, 4, 8 and 16 um, and writes them to
``sizing/kit_params.tcl``. Each line of that file gives the width and
length it was fitted at, for example
``param pfet tt {w 0.42 l 4} {vt 0.8911 n 1.686 kp 5.202e-05 theta 8.436e-02}``.
The threshold and the transfer parameter come from a fit of sqrt(Id)
against VGS of a diode-connected device, from 0.3 to 0.8 V above the
threshold, and the slope factor n from the weak-inversion slope. The
mismatch coefficient of a pair comes from 200 fixed-seed Monte Carlo
samples at tt, at W = 10 um only.

Above that window mobility degradation pulls the diode's current below the
square law, by 8 to 15 % at VGS = 3.3 V for the devices in the table
below. theta is fitted to this loss on the same sweep, from 0.8 V above the
threshold up to 3.3 V, as a factor of 1 + theta (VGS - VT - 0.8 V) that
divides the current. kp already holds the degradation inside the window, so
theta is counted from its top, and the model is unchanged up to 0.8 V of
overdrive. The onset is written once, on the line
``degradation {onset 0.8}`` of the kit file, and both readers refuse a file
without it. theta grows as the length falls, and for the nfet at
W = 0.42 um and tt it is 0.048 /V at L = 4 um and 0.50 /V at 0.5 um.

The narrow widths are there for the weight stage's strings. At every corner
the pfet threshold is 0.07 to 0.11 V lower at W of 1 um and below than at
10 um, while the nfet threshold moves by up to 0.05 V either way, so a model
fitted at 10 um alone makes the pfet strings too weak. The table is from
``tclsh sizing/characterise.tcl`` at commit 5959361, which took 51 s with
its six jobs on an eight-core machine.

.. list-table:: Kit parameters at tt and L = 4 um
   :header-rows: 1

   * - Device
     - W (um)
     - VT (V)
     - n
     - KP (uA/V2)
     - theta (1/V)
     - A_VT of a pair (mV um)
   * - nfet_g5v0d10v5
     - 10
     - 0.766
     - 2.22
     - 199
     - 0.072
     - 13.2
   * - nfet_g5v0d10v5
     - 0.42
     - 0.762
     - 2.34
     - 185
     - 0.048
     - not fitted
   * - pfet_g5v0d10v5
     - 10
     - 0.979
     - 1.83
     - 56.4
     - 0.119
     - 19.1
   * - pfet_g5v0d10v5
     - 0.42
     - 0.891
     - 1.69
     - 52.0
     - 0.084
     - not fitted

The nfet's n is taken near threshold, where the long devices show 2.2,
while deep in weak inversion they show about 1.2. The sizing model uses n
for the body effect too, so it puts the N-side tail node about 0.2 V too low
and overestimates the tail current. The comparison below shows how far.

Sizes
-----

``tclsh sizing/size.tcl`` prints the sizes of the shipped stage beside
Table 1, prints the predictions at every corner and writes
``netlist/otanps_sizes.spice``, which the synapse netlist includes. The
strings' lengths are written per unit (``l_m1u`` and ``l_m8u``).
``--no-write`` leaves the file alone, and ``--synapse10`` prints the same
figures for the ten-device stage without writing. The input-pair widths are
derived from the Pelgrom area for an input-referred pair sigma of 1.35 mV
(N) and 1.25 mV (P) at L = 4 um. The string and mirror sizes of the shipped
stage come from the candidate runs on the page "Weight law" and are kept
together in ``choose_sizes``. synapse10
keeps the strings it was laid out with, 6 x 0.5/3 for M1 and M2 and
3 x 0.5/2.5 for M8 and M3. The predicted figures in the table below are
from ``tclsh sizing/size.tcl`` at commit 5959361.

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
     - 6 x 0.42/3 in series
     - 1/1, 4/8
     - A long, narrow string keeps the tail at a few uA with Vw at the
       rail. M2 is a replica of M1 on VREF.
   * - M8, M3
     - pfet
     - 2 x 0.6/2.5 in series
     - 1/1, 1/8
     - The pfet KP is about a quarter of the nfet's, so the string has
       about five times the W/L of M1, which gives a tail at Vw = 0 close
       to the one at 3.3 V (3.78 and 3.61 uA predicted at tt). M3 is a
       replica of M8 on VREF.
   * - M9, M10
     - pfet
     - 4 x 2/2 each
     - 4/8, 4/8
     - A 1:1 mirror, which the balance at Vw = VREF needs. It runs in
       moderate inversion with an overdrive of 0.101 V or less. The
       headroom of M10 with T at its P-side level is a budget below.
   * - M11, M12
     - nfet
     - 4 x 2/2 each
     - none
     - A 1:1 mirror that takes I3 out of T. M12 keeps at least 0.209 V of
       drain voltage above saturation with T at its N-side level.
   * - M4, M5
     - nfet
     - 24/4
     - 3/3
     - Pelgrom area, and wide enough for moderate inversion. The full
       scale at 100 mV is about half the tail (1.98 uA of 3.61 uA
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
     - Strong inversion and a large area, so the mirror adds about 0.75 %
       of full scale to the offset sigma.

Model of the weight stage
-------------------------

``sizing/otanps.tcl`` solves the replica branch first, then solves T from
the balance of the weight stage and the two input pairs, all with the EKV
model, which covers the triode of M1 and M8. In the shipped stage the
replica branch is two separate solves, D from M2 against the M9 diode and E
from M3 against the M11 diode, and the net current into T is
I8 - I1 + I10 - I12. Sizes without M11 give synapse10, where D is solved
from M2, M3 and the M9 diode together and the net current is
I8 - I1 + I10.

A string carries the current of one device of its summed width and length
(0.42/18 for M1, 0.6/5 for M8), but its vt, n and kp are looked up at its
unit's width and length (0.42/3 and 0.6/2.5), because in the kit's models a
string of short units does not behave like one long device. Units in
parallel are looked up at the unit's width too. Between the characterised
widths and lengths the parameters are linear in 1/W and in 1/L, and outside
them they are held at the end values. The input pairs are the same full EKV
devices as before, not a tanh approximation, so the compression of the pair
at 100 mV is in the law too.

Above 0.8 V of overdrive the EKV current is divided by
1 + theta (VGS - VT - 0.8 V). The overdrive is taken at the source, as
2 n UT times the square root of the forward EKV term, which is
VG - VT - n VS in strong inversion and vanishes in weak inversion, and a
string takes its theta from its unit like its other parameters. Saturated
at full gate drive, the M1 and M8 strings come within 1.2 % and 2.8 % of
ngspice, where the model without theta read 10 % and 18 % high.

In triode the model still reads 1.45 to 1.8 times the current of ngspice,
and theta cannot take this up. The triode current carries kp itself, not
kp/n, and the model's n is the weak-inversion slope factor (about 2.35 for
the nfet unit 0.42/3), while the ratio of that unit's triode current at
VDS = 0.1 V to its saturated current at VGS = 3.3 V in ngspice implies
about 1.3. A diode sweep sees kp/n only, so a separate strong-inversion n
would have to be fitted from a triode sweep to remove the error.

The predicted weight law is Iout on the grid of the bilinear bench (Vw from
0 to 3.3 V in 0.1 V steps, Vin of 1.55, 1.60, 1.65, 1.70 and 1.75 V), and
the predicted bilinear error is ``bilinear::fit`` of ``checks/bilinear.tcl``
on that grid, so it has exactly the definition of the bench. The supply
estimate is the largest current from VDD on the same grid, which takes in
the crowbar current through M8 and M1 near the middle of the Vw range.

The model has no channel-length modulation, so at Vw = VREF the like
devices balance exactly and the predicted crossing of the shipped stage is
1.650 V at every corner. In synapse10 this holds only while M2 outweighs M3.
The simulated crossings move with the drain voltages of the mirrors and the
strings, and the model cannot follow them.

Predicted against simulated
---------------------------

The simulated figures of the weight stage are those of synapse10, from
``signoff sim signoff/otanps.toml supply fullscale crossing bilinear
--schematic`` at all 11 corners on the tree of commit 8546576, so the
predictions beside them are those of ``tclsh sizing/size.tcl --synapse10
--no-write`` at commit 5959361. The first four rows are the exception and
are for the shipped stage at tt. The net tail current is from the test
sizing-tail-1 of ``tests/sizing.test`` at commit 5959361, which holds T at
0.6 V with a source at Vw = 3.3 V and accepts the prediction within a factor
of 1.75 of ngspice. The string currents are from the tests sizing-string-1
to sizing-string-3 at commit 3cfaa6e, which accept the saturated strings
within 5 % and the triode point within the same factor of 1.75.

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Simulated
   * - Net current into T at Vw = 3.3 V, T = 0.6 V
     - -4.73 uA
     - -2.86 uA
   * - M1 string at Vw = 3.3 V, T = 3.3 V (saturated)
     - 5.51 uA
     - 5.58 uA
   * - M8 string at Vw = 0, T = 0 (saturated)
     - 9.25 uA
     - 9.00 uA
   * - M8 string at Vw = 0, T = 2.7 V (triode)
     - 6.40 uA
     - 4.43 uA
   * - Supply, worst corner
     - 10.37 uA (ff_cold)
     - 10.04 uA (ff_cold)
   * - Full scale, weakest corner
     - 1.18 uA (ss_hot)
     - 1.25 uA (ss_hot)
   * - Zero crossing, all corners
     - 1.650 V, and 1.682 V at fs_hot
     - 1.644 to 1.686 V
   * - Bilinear error, all corners
     - 24.9 to 38.8 % (worst sf_cold)
     - 26.0 to 46.0 % (worst sf_cold)
   * - Published crossing, sf_cold and fs_hot
     - 1.12 V and 1.81 V
     - 1.20 V and 1.71 V

The published crossings are from the sign-off run at commit 6554787.

The model overestimates the sink of M1 in triode by 57 % in the shipped
stage, and the net tail by a factor of 1.65, inside the 1.75 allowance of
the tail test (1.83 without theta). The cause is the triode term (section
"Model of the weight stage"). Note that the lookup at the 3 um unit raises
this, because the unit has a larger n and kp than the 16 um device that the
whole-length lookup took. theta lowers the tail at both ends of the Vw
range, so the predicted supply and full scale now lie 3 % above and 6 %
below the simulated ones. The model finds the worst corner of the supply,
the weakest corner of the full scale and the worst corner of the bilinear
error. At fs_hot it predicts that M3 outweighs M2 in synapse10, so D rises
to VDD and the crossing moves up to 1.682 V, which is where ngspice puts
the highest crossing too.

.. list-table:: Bilinear error in percent of full scale
   :header-rows: 1

   * - Corner
     - Predicted
     - Simulated
   * - tt
     - 31.4
     - 35.9
   * - tt_cold
     - 36.3
     - 43.5
   * - tt_hot
     - 28.9
     - 30.5
   * - ss_cold
     - 37.9
     - 44.7
   * - ss_hot
     - 29.7
     - 30.9
   * - ff_cold
     - 34.9
     - 41.1
   * - ff_hot
     - 28.1
     - 29.4
   * - sf_cold
     - 38.8
     - 46.0
   * - sf_hot
     - 30.0
     - 31.5
   * - fs_cold
     - 33.8
     - 41.1
   * - fs_hot
     - 24.9
     - 26.0

The prediction is low by 4 to 7 points at tt and the cold corners and by
1 to 2 points at the hot ones. Like the simulation, it puts the cold
corners worst. Both are far above the stretch row's 10 %, so this stage
misses that row whichever figure is taken.

Replica ratio
-------------

The replica ratio is I2(VREF)/I3(VREF), the current of the M2 string over
that of the M3 string with both gates and both drains at VREF, as the budget
of the ascot-tiles architecture (section "Budgets") defines it. It asks for 1.2 or
more at every corner from 3.0 to 3.6 V, or a stage that balances both
polarities. The shipped stage is of the second kind, so the ratio is a
budget for synapse10 only. VREF stays at 1.65 V while the supply moves, so
the pfet string gets stronger and the ratio falls as the supply rises.

``tclsh checks/replica.tcl`` draws the two strings unit by unit in ngspice
at every corner and at 3.0, 3.3 and 3.6 V, and prints the model's ratio
beside each. The table is its printout at commit 5959361.

.. list-table:: Replica ratio, model against ngspice
   :header-rows: 1

   * - Corner and supply
     - Shipped, model
     - Shipped, ngspice
     - synapse10, model
     - synapse10, ngspice
   * - tt, 3.3 V
     - 0.700
     - 0.687
     - 1.487
     - 1.473
   * - sf_cold, 3.0 V
     - 6.69
     - 7.27
     - 14.2
     - 15.5
   * - fs_cold, 3.6 V
     - 0.278
     - 0.265
     - 0.598
     - 0.574
   * - fs_hot, 3.3 V
     - 0.407
     - 0.393
     - 0.875
     - 0.849
   * - fs_hot, 3.6 V (least)
     - 0.243
     - 0.232
     - 0.521
     - 0.498

Over all 66 points the model is within 5 % of ngspice, except at 3.0 V at
ss_cold (5.1 % low for synapse10) and sf_cold (8 % low), where the pfet
strings carry least. theta moves the model's ratio by -1.5 % to +4.3 %, and
most at 3.6 V, where the M3 string has the largest overdrive. Before the
narrow widths were characterised, the model put the ratio of synapse10 at
1.24 at fs_hot and 3.3 V (``tclsh sizing/size.tcl --no-write`` at commit
66db075), against 0.849 in ngspice. It used the 10 um parameters, which
make the narrow pfet too weak, and it looked the string up at its whole
length.

synapse10 falls below 1.2 at 12 of its 33 points in both the model and
ngspice, at every corner but sf_cold at 3.6 V, and at fs_cold and fs_hot at
3.3 V. At fs_hot and 3.3 V it is below 1, so its mirror turns off there.
``tests/sizing.test`` holds the model within 10 % of ngspice for the
synapse10 strings at fs_hot and 3.3 V and at sf_cold and 3.0 V, and for the
shipped strings at fs_hot and 3.3 V.

Budgets
-------

The sizing code checks the budgets of the plan at their worst predicted
corner, for the shipped stage. The table is the printout of ``tclsh
sizing/size.tcl`` at commit 5959361, which writes the committed sizes file
unchanged.

.. list-table::
   :header-rows: 1

   * - Budget
     - Bound
     - Predicted worst
     - Result
   * - Supply over the weight range
     - 9 uA or less
     - 11.6 uA (ff_cold)
     - missed
   * - Full scale
     - 1.5 uA or more
     - 1.44 uA (ss_hot)
     - missed
   * - Worst supply over weakest full scale
     - 6 or less
     - 8.10 (N side, ff_cold over ss_hot)
     - missed
   * - Zero crossing
     - 1.60 to 1.70 V
     - 1.650 V
     - met
   * - Net tail at Vw = 1.5 and 1.8 V, T at VREF
     - 1 nA or more
     - 501 nA (ss_hot)
     - met
   * - Offset sigma
     - 2.5 % or less
     - 1.72 % (ss_cold)
     - met
   * - M10 drain above saturation, P side
     - 0.1 V or more
     - 0.083 V (sf_cold)
     - missed
   * - M10 overdrive
     - 0.2 V or less
     - 0.101 V (sf_cold)
     - met
   * - Replica ratio of synapse10, 3.0 to 3.6 V
     - 1.2 or more
     - 0.521 (fs_hot, 3.6 V)
     - missed
   * - Input pair drain above saturation at five synapses
     - 0.1 V or more
     - 1.26 V (fs_hot)
     - met
   * - Bilinear error
     - 10 % or less
     - 29.2 % (fs_cold)
     - missed

The supply, full-scale and ratio budgets are tighter than the sign-off
limits (12 uA and 1 uA). theta lowers the tail at both ends of the Vw range,
so the full scale at ss_hot falls below its budget in the model, as it does
in the simulation of synapse10 (section "Predicted against simulated"). The
replica budget is the architecture's bound, taken on the model, which is
within 9 % of ngspice (section "Replica ratio"). It applies to synapse10
only, and synapse10 misses it. The budget on the overdrive of the old fixed
sink M8 was dropped with it. The bilinear budget is the stretch row's
limit, and both stages miss it by a wide margin.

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
