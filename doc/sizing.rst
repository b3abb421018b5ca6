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
     - 1/18
     - 1/8
     - Its gate is on VREF, so the length sets the tail. 18 um puts the
       worst simulated supply at 9.8 uA (sf_cold).
   * - M8
     - nfet
     - 2 x 1/18
     - 1/1
     - Two units of M3, the fixed sink of half of four times the tail.
   * - M9, M10
     - pfet
     - 4/4, 4 x 4/4
     - 4/8, 4/8
     - A ratio k of 4 lowers supply over full scale (5 Itail against
       2 Itail). W/L of 1 keeps M10 in moderate inversion for headroom.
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

The simulated figures come from the sign-off run of the clean-clone CI at
commit 84b1dae, on the schematic. The tail current comes from
``tests/sizing.test``, which holds the prediction to ngspice within 35 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Simulated
   * - Tail at Vw = 3.3 V, Vin = VREF, tt
     - 3.62 uA
     - 2.99 uA
   * - Tail node T on the N side, tt
     - 0.38 V
     - 0.61 V
   * - Supply, worst corner
     - 12.4 uA (sf_cold)
     - 9.84 uA (sf_cold)
   * - Full scale, weakest corner
     - 1.46 uA (fs_hot)
     - 1.47 uA (fs_hot)
   * - Zero crossing, all corners
     - 1.643 to 1.649 V
     - 1.645 to 1.648 V
   * - Offset sigma at tt, N side and P side
     - 1.68 % and 1.59 %
     - 1.63 % and 1.60 %
   * - Published crossing, sf_cold and fs_hot
     - 1.07 V and 1.68 V
     - 1.20 V and 1.71 V

The model finds the right worst corner for every figure, and the offset
sigma within a few percent, but its supply current is 25 % high.

Budgets
-------

The sizing code checks the budgets of the plan at their worst predicted
corner. Six are missed:

- Supply 12.4 uA against 9 uA, and the ratio of worst supply to weakest
  full scale, 8.3 against 6. Simulated, these are 9.84 uA and 6.7. The
  supply spreads by a factor of 1.7 over the corners because the tail is
  set by VREF on the gate of M3, and the ratio follows. The limits (12 uA
  and 1 uA) are met.
- Full scale 1.46 uA against 1.5 uA (simulated 1.47 uA at fs_hot).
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
The window is the dead band, 1.50 to 1.80 V, and the budget of the plan is
1.60 to 1.70 V.

.. list-table:: Zero crossing in V, sign-off run of the clean-clone CI at commit 84b1dae
   :header-rows: 1

   * - Corner
     - Referenced steering
     - Published steering (Table 1)
   * - tt
     - 1.645 to 1.647
     - 1.473 to 1.480
   * - tt_cold
     - 1.645 to 1.648
     - 1.393 to 1.415
   * - tt_hot
     - 1.645 to 1.647
     - 1.525 to 1.529
   * - ss_cold
     - 1.645 to 1.647
     - 1.361 to 1.405
   * - ss_hot
     - 1.645 to 1.647
     - 1.513 to 1.519
   * - ff_cold
     - 1.645 to 1.648
     - 1.417 to 1.431
   * - ff_hot
     - 1.646 to 1.647
     - 1.536 to 1.540
   * - sf_cold
     - 1.645 to 1.647
     - 1.202 to 1.227
   * - sf_hot
     - 1.645 to 1.647
     - 1.336 to 1.341
   * - fs_cold
     - 1.645 to 1.648
     - 1.584 to 1.602
   * - fs_hot
     - 1.646 to 1.647
     - 1.714 to 1.717

The referenced crossing spreads by 3 mV. The published one spreads by
0.52 V, more than the whole dead band, and lies below 1.50 V at six
corners.

Rows on the schematic
---------------------

All figures are from the sign-off run of the clean-clone CI at commit
84b1dae (``signoff run signoff/otanps.toml``), on the schematic at all 11
corners, with 40 mismatch samples at every corner for the offset rows. The
rows stay open in signoff/pending until the multiplier has a layout.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Referenced, worst
     - Margin
     - Published, worst
   * - supply_current
     - 12 uA or less
     - 9.84 uA (sf_cold)
     - 2.16 uA
     - 25.5 uA (sf_cold), missed
   * - full_scale
     - 1 uA or more
     - 1.47 uA (fs_hot)
     - 0.47 uA
     - 0.97 uA (sf_cold), missed
   * - offset_weight_high
     - within 10 %
     - +6.0 % (fs_cold)
     - 4.0 points
     - +14.7 % (fs_hot), missed
   * - offset_weight_low
     - within 10 %
     - -7.6 % (fs_cold)
     - 2.4 points
     - -12.1 % (sf_cold), missed
   * - quadrant_sign
     - 0 nA or more, after the 0.1 nA floor
     - 693 nA (fs_hot)
     - 693 nA
     - -15.7 nA (sf_hot), missed

The low-side offset is the tightest row. About -2 % of it is systematic,
because M14 drains into B near 1 V while M13 drains into C at 1.65 V, and
the M15 and M16 mirror sees the same difference. The rest is 3 sigma of
about 1.6 % each.

History of the study
--------------------

The sizes above were reached in four trials on the schematic, run with
scratch decks that are not in the repository. Each trial ran at all 11
corners, and the last two also with 40 mismatch samples at six corners.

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
   brought the worst supply under 10 uA. These are the sizes above.

The linear range of the weight is narrow. The weight pair is near weak
inversion, so the tail is fully steered within about 0.15 V of VREF, and the
weight law is close to a sign function. The stretch row on bilinear error has
no bench yet, and this sizing is expected to miss it.
