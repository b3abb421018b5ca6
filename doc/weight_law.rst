Weight law
==========

The synapse steers its tail node T with two strings driven by Vw and two
replicas of them gated from VREF. M1 (nfet) sinks from T and M8 (pfet)
sources into T, both with Vw on their gates. M2 and M3 are the same strings
with VREF on their gates. Each replica is returned into T by a 1:1 mirror of
its own type: the pfet mirror M9/M10 copies the current of M2 (node D) into
T, and the nfet mirror M11/M12 takes the current of M3 (node E) out of T.
The net current into T is therefore

    I_T = I8(Vw) - I1(Vw) + I2(VREF) - I3(VREF)

At Vw = VREF the nfet terms cancel and so do the pfet terms, so the zero is
held by like devices and does not follow the n-to-p skew. Each mirror
carries a whole string current, so the balance holds whichever replica is
the stronger. Away from VREF the law is close to a difference of squares,
which is linear where both strings conduct and keeps growing beyond,
because one string still conducts. The input pairs and the neuron are those
of the first layout.

.. list-table:: Weight stage, W/L in um
   :header-rows: 1

   * - Device
     - Type
     - Drain
     - Gate
     - Source
     - Size
   * - M1
     - n
     - T
     - VW
     - VSS
     - 6 x 0.42/3 in series
   * - M2
     - n
     - D
     - VREF
     - VSS
     - as M1
   * - M8
     - p
     - T
     - VW
     - VDD
     - 2 x 0.6/2.5 in series
   * - M3
     - p
     - E
     - VREF
     - VDD
     - as M8
   * - M9
     - p
     - D
     - D
     - VDD
     - 4 x 2/2
   * - M10
     - p
     - T
     - D
     - VDD
     - 4 x 2/2
   * - M11
     - n
     - E
     - E
     - VSS
     - 4 x 2/2
   * - M12
     - n
     - T
     - E
     - VSS
     - 4 x 2/2

The stage has twelve devices, two more than the split of the reference
circuit. The ten-device stage that it replaced returned only the difference
I2 - I3 through M9/M10, with M2 and M3 both on D. It stays in the library as
the tile synapse10, clean in DRC, LVS and extraction, and the section
"Replica balance over the supply" below gives the reason for the change.

How the law is measured
-----------------------

The bilinear bench sweeps Vw from 0 to 3.3 V in 0.1 V steps at Vin of 1.55,
1.60, 1.65, 1.70 and 1.75 V, with VIN and VREF through 10 kOhm as in every
bench, and prints each point as a ``grid:`` line. Its post script
(``checks/bilinear.tcl``) fits g of Iout = g (Vw - Vref)(Vin - Vref) by least
squares over the 170 points and prints bilinear.fit_error_pct, the largest
miss in percent of the run's full scale. The full scale is the mean of |Iout|
at the four corners of the input square. A missing, short, duplicated or
garbled grid stops the script, so signoff voids the run. ``tests/bilinear.test``
holds the fit against a hand fit on four points (17.81 %) and against a law
linear to plus or minus 0.25 V and flat beyond, which misses by 78.1 %.

Candidates
----------

Every candidate keeps the input pairs (24/4 and 60/4) and the neuron. Each is
a synapse netlist in ``study/weight_law``, copied over
``netlist/synapse.spice`` and run with ``signoff sim signoff/otanps.toml
BENCH --schematic`` at all 11 corners, with ``--samples 40`` for the offset.
The study candidates ran the crossing bench at sf_cold and fs_hot first. The
ten-device strings ran it at all 11 corners in their first run, sf_cold and
fs_hot among them. The device count counts a string or a
set of parallel units as one device, and the area is the sum of W times L
(the landed tile holds 806 um2 of gate in 2116.9 um2).

.. list-table:: Worst corner of every row on the schematic
   :header-rows: 1
   :widths: 20 6 12 13 11 11 13 10

   * - Candidate
     - Devices
     - Bilinear error
     - Crossing
     - Supply
     - Full scale
     - Offset high, low
     - Gate area
   * - Landed weight pair (``referenced_pair``)
     - 10
     - 104 % (ss_cold)
     - 1.635 to 1.655 V
     - 10.46 uA (sf_cold)
     - 1.37 uA (ss_hot)
     - +6.30 %, -6.56 %
     - 806 um2
   * - Low W/L pair, review case (``low_wl_t3``)
     - 10
     - 112 % (ss_cold)
     - 1.580 to 1.620 V
     - 10.45 uA (sf_cold)
     - **0.896 uA** (ss_hot)
     - +4.74 %, -7.99 %
     - 798 um2
   * - Low W/L pair, retuned (``low_wl``)
     - 10
     - 68.4 % (ss_cold)
     - 1.680 to 1.750 V
     - 7.71 uA (sf_cold)
     - 1.08 uA (ss_hot)
     - +5.23 %, -7.57 %
     - 770 um2
   * - Complementary pairs (``complementary``)
     - 10
     - 52.3 % (sf_cold)
     - 1.520 to 1.740 V
     - 8.01 uA (ff_cold)
     - 1.10 uA (ss_hot)
     - +6.25 %, -6.30 %
     - 772 um2
   * - Complementary, own-type references (``complementary_ref``)
     - 12
     - 37.6 % (sf_cold)
     - 1.645 to 1.650 V
     - 9.08 uA (ff_cold)
     - 1.23 uA (ss_hot)
     - +6.37 %, -7.26 %
     - 817 um2
   * - Complementary, servoed replicas (``complementary_servo``)
     - 9
     - 45.3 % (ss_cold)
     - 1.640 to 1.650 V
     - 9.27 uA (fs_cold)
     - 1.27 uA (sf_hot)
     - +5.31 %, -6.40 %
     - 790 um2
   * - Strings against replicas, ten devices (now synapse10)
     - 10
     - 46.0 % (sf_cold)
     - 1.644 to 1.686 V
     - 10.04 uA (ff_cold)
     - 1.25 uA (ss_hot)
     - +5.34 %, -6.63 %
     - 730 um2

The landed pair's offset is from the runs on the tree of commit 6554787 (see
the sizing study), and every other figure of the first six rows from the
study runs on the tree of commit b89422b. The ten-device strings' row is from
the runs at commit bf03bc8. The
quadrant row holds for every candidate but ``low_wl_t3_narrow`` (M1 and M2 at
1/8 with the review's tail), which reads -0.10 nA after the floor at sf_cold,
so we do not list it above. The weakest quadrant figure of the others is
19.8 nA (``complementary`` at sf_cold).

The sizes of the ten-device strings traded the bilinear error against the zero
crossing at fs_hot. In scratch sizings of the same stage with 1 um wide
strings (not in the repository), an nfet string of L = 48 um against a pfet
string of 12 um gave a worst error of 37.9 % but a crossing of 1.79 V at
fs_hot, and an nfet string of 32 um against the same pfet gave 45.0 % with
a crossing of 1.695 V and a supply of 10.6 uA. Two screening
runs moved only the input pairs of the ten-device stage. At 12/8
and 30/8 the full scale fell to 0.95 uA (ss_hot) and the bilinear error rose
to 47.8 %, and with M4 and M5 at 48/2 it rose to 51.3 %.

What each attempt showed
------------------------

The weight pair at low W/L keeps the tanh of a pair. M3 has VREF on its gate,
so it leaves saturation at about 0.65 V whatever its size, and a lower W/L in
M1 and M2 only lowers the node S below that. The law then stays flat below
about 1.2 V and above 2.3 V at any size, and the review's case loses full
scale at ss_hot (0.896 uA, design review T3). Trimming M8 narrower to even out
the two halves gives the best figure of this family, 68.4 %, at the cost of a
crossing that moves to 1.75 V.

An nfet pair and a pfet pair, each compared against VREF, balance an nfet
tail against a pfet tail at Vw = VREF. The crossing follows the n-to-p ratio
as the review estimated (T4), from 1.52 V at sf_cold to 1.74 V at fs_hot.
With a reference of its own type in each half (twelve devices) or a servo
that makes each replica match (nine devices) the crossing is held within
10 mV, and the error falls to 37.6 % and 45.3 %.

The ten-device strings get the same kind of balance inside ten devices. The
law of strings against replicas is set by three things, in this order:

- The strings that feed T directly run in triode at the rail ends, because
  T sits near 0.6 V on the N side and 2.7 V on the P side. The slope near
  VREF is the sum of both strings' gm, while near the rails it is 2 K V(T)
  of one string. After extraction at tt and Vin = 1.55 V the slope is
  2.0 uA/V between Vw = 1.5 and 1.8 V and 0.58 uA/V between 0 and 0.5 V.
  ``study/weight_law/ideal_law.tcl`` fits an ideal square-law stage with
  equal K in both strings and a perfect input stage. It misses by 9.5 %
  when both strings stay saturated and by 16.7 % when they clamp at
  V(T) = 0.6 V.
- V(T) follows Vin, so the tail current in triode changes with the input.
  At Vw = 0 V and tt, Iout is 1.79 uA at Vin = 1.55 V and -1.64 uA at
  1.75 V.
- The upper half is set by nfets and the lower half by pfets, so the ratio
  of the two halves follows the n-to-p skew. The worst corners are sf_cold
  on the schematic and ss_cold after extraction.

The input pairs add their own compression. At tt the output at Vin - Vref of
plus or minus 100 mV is 11 to 17 % less than twice the output at 50 mV, which
the fit cannot absorb either.

Decision
--------

The first decision took the strings against their replicas inside ten
devices. They kept the ten-device split, held every balance at Vw = VREF
between like devices at 3.3 V, met every binding row after extraction at
every corner, and cut the bilinear error from 79.8 to 104.1 % to 26.0 to
43.0 %. The twelve-device stage was then 5 points better on the schematic,
which did not seem to pay for two more devices and a second mirror. The
servoed stage holds the crossing tighter with nine devices but its halves
differ most, and it was not laid out. The supply study in the next section
overturned the first decision.

.. list-table:: Before and after, extracted multiplier, all 11 corners
   :header-rows: 1

   * - Figure
     - Landed weight pair
     - Strings against replicas
   * - Bilinear error (stretch, 10 % or less)
     - 104.1 % (ss_cold), 89.4 % at tt
     - 43.0 % (ss_cold), 34.5 % at tt
   * - Bandwidth (stretch, 1 MHz or more)
     - 1.785 MHz (ss_hot)
     - 1.835 MHz (ss_hot)
   * - Zero crossing
     - 1.635 to 1.653 V
     - 1.645 to 1.687 V
   * - Synapse area
     - 2116.9 um2
     - 2081.0 um2

The landed pair's bilinear error was run with ``signoff sim
signoff/otanps.toml bilinear`` on the tree of commit b89422b, its bandwidth at
commit e31b428 and its crossing in the sign-off run at commit 6554787. The
figures of the strings are from ``signoff run signoff/otanps.toml --only
lvs,pex,spec`` at commit defa341 and from ``signoff sim`` of the bandwidth and
crossing benches at commit 0145d17.

The stretch row stays unmet at 43.0 % (ss_cold) and is listed in
``signoff/pending``. The three attempts above show why: a stage inside ten
devices that holds its zero at VREF with like devices drives T straight from
Vw-gated devices, and those clamp in triode against the input pair's source.
Keeping the Vw devices saturated needs a cascode or a mirror of their own,
and even the ideal saturated law misses by 9.5 %, so the row would also need
a gain of each half that does not follow the n-to-p ratio. That takes more
devices than the split allows.

Replica balance over the supply
------------------------------

The ten-device stage returned only the difference I2 - I3 through M9/M10,
with M2 and M3 both on D, so it held its zero with like devices only while
the nfet replica outweighed the pfet replica. The pfet replica has VDD -
VREF across its gate, so its current grows fast with the supply, while the
nfet replica's does not. ``tclsh checks/replica.tcl`` runs both strings in
ngspice with their gates and drains at VREF, and the ratio I2/I3 of the
ten-device strings spans 0.50 (fs_hot, 3.6 V) to 15.5 (sf_cold, 3.0 V). It
is 0.85 at fs_hot and 3.3 V, where the sizing model of the time said 1.24.
Where the ratio is below 1, D rises towards VDD (2.81 V at fs_hot and
3.3 V), M9 turns off and the zero follows the n-to-p ratio again (design
review U1). The same stage lost full scale at ss_hot and 3.0 V, where the P
pair holds T at 2.72 V and leaves 0.28 V for the M8 string in triode and
M10 (U2).

The replica bench (``benches/replica.sp``) holds synapse10 and the shipped
tile alone, with A, B and C on sources, and reads the labelled nodes D and
E after extraction. With Vw = 0 the M1 string is off, so the VSS pin of
synapse10 carries I2 alone. Copies of the M9 diode in the bench, four
fingers of 2/2 as drawn and biased at the tile's V(D), give I9, and
I3 = I2 - I9. The bench prints I2/I3 as replica.ratio, which the own
stretch row replica_ratio holds to 1.2 or more on synapse10. It is the
ratio at the operating point, so it equals the ratio with both drains at
VREF while the mirror conducts and reads 1.00 where the mirror is off. For
the shipped tile it prints the currents of its two mirrors as
twelve_i2_ua and twelve_i3_ua, with no row.

.. list-table:: replica.ratio of synapse10 against both strings run alone (ngspice, drains at VREF)
   :header-rows: 1

   * - Corner and supply
     - Bench, schematic
     - Bench, extracted
     - Strings alone
   * - tt, 3.3 V
     - 1.487
     - 1.488
     - 1.473
   * - fs_hot, 3.0 V
     - 1.826
     - 1.828
     - 1.808
   * - sf_cold, 3.0 V
     - 15.5
     - 15.8
     - 15.5
   * - fs_hot, 3.3 V
     - 1.002 (M9 off)
     - 1.002 (M9 off)
     - 0.849

The bench columns are from ``signoff sim signoff/otanps.toml replica
--at vdd=3.0,3.3,3.6``, with and without ``--schematic``, at commit 52fdb25,
and the last column from ``tclsh checks/replica.tcl`` at commit c72efe0.
Above a ratio of about 5 the extracted figure drifts by 2 %, because I3 is
then a small difference of two currents. On the extracted synapse10 the row
is missed at 2 of the 11 corners at 3.3 V (1.002 at fs_hot and 1.167 at
fs_cold) and at 10 of them at 3.6 V, and it stays in signoff/pending.

Candidates
~~~~~~~~~~

Each candidate is a synapse netlist in ``study/weight_stage``, copied over
``netlist/synapse.spice`` and run with ``signoff sim signoff/otanps.toml
BENCH --schematic --at vdd=3.0,3.3,3.6`` for the supply, fullscale,
quadrants and crossing benches at all 11 corners, on the tree of commit
66db075. The shipped stage ran the same way on its own tree at commit
bb91499. The supply row holds at 3.3 V only, and the 3.6 V figure is given
for the corner-crossing study.

.. list-table:: Worst corner over 3.0 to 3.6 V, schematic
   :header-rows: 1
   :widths: 22 7 13 13 13 13 19

   * - Candidate
     - Devices
     - Supply at 3.3 V
     - Supply at 3.6 V
     - Full scale
     - Quadrant sign
     - Crossing
   * - Ten-device strings (landed, synapse10)
     - 10
     - 10.04 uA (ff_cold)
     - 10.49 uA
     - **0.896 uA** (ss_hot, 3.0 V)
     - **-75.8 nA** (fs_hot, 3.6 V)
     - 1.630 to **1.835 V**
   * - Resize inside ten devices (``resize10``, M1 and M2 2.4 times as wide)
     - 10
     - **21.1 uA** (sf_cold)
     - 21.4 uA
     - 1.409 uA (ss_hot, 3.0 V)
     - 163 nA
     - 1.630 to 1.676 V
   * - Own-type references, landed strings (``reference12``)
     - 12
     - 11.32 uA (ff_cold)
     - 13.11 uA
     - **0.880 uA** (ss_hot, 3.0 V)
     - 80.3 nA
     - 1.629 to 1.685 V
   * - Own-type references, pfet strings 2 x 0.6/2.5, nfet strings
       6 x 0.42/3 (shipped)
     - 12
     - 11.22 uA (ff_cold)
     - 14.43 uA
     - 1.108 uA (ss_hot, 3.0 V)
     - 109 nA
     - 1.629 to 1.680 V

The resize is the one the review named. It meets the ratio, and it mends
full scale too, because M10 then returns a large I2 - I3, but at 3.3 V its
supply is nearly twice the limit, since M1 with 3.3 V on its gate grows with
M2. The twelve-device stage with the landed strings holds the crossing and
the sign over the whole supply range, because each mirror carries a whole
string current whichever replica is stronger, but it still loses full scale
at ss_hot and 3.0 V. The shipped sizes come from a screen of about twenty
variants of that stage (scratch netlists, not in the repository). The P
side's full scale at ss_hot and 3.0 V is set by the M8 string in triode and
grows with its W/L, while the supply at ff_cold and 3.3 V is set by the N
side at Vw = 3.3 V (2 I2 + I3 plus twice the N-pair current through the
neuron), and grows with both strings. Two pfet units of 0.6/2.5 in place of
three of 0.5/2.5 strengthen the P side, and nfet units 0.42 um wide take
back the supply. Together they raise the weakest full scale from 0.880 to
1.108 uA and hold the supply at 3.3 V to 11.22 uA. Narrower nfet strings with more units do the same but
do not fit the tile's width. A P pair of 80 um in place of 60 um would add
4 % of full scale at no supply cost, but it needs 5 um more tile height.

Before and after
~~~~~~~~~~~~~~~~

.. list-table:: Extracted multiplier, all 11 corners
   :header-rows: 1

   * - Figure
     - Ten-device stage (before)
     - Shipped stage (after)
   * - Crossing at fs_hot, 3.6 V
     - 1.835 V
     - 1.626 to 1.670 V
   * - Full scale at ss_hot, 3.0 V
     - 0.895 uA
     - 1.100 uA
   * - Quadrant sign, weakest over 3.0 to 3.6 V
     - -75.2 nA (fs_hot, 3.6 V)
     - 60.9 nA (ff_cold, 3.6 V)
   * - Crossing over 3.0 to 3.6 V
     - 1.630 to 1.835 V
     - 1.623 to 1.706 V
   * - Supply at ff_cold, 3.6 V
     - 10.44 uA
     - 13.96 uA
   * - Supply, worst at 3.3 V
     - 9.90 uA (ff_cold)
     - 11.01 uA (ff_cold)
   * - Full scale, weakest at 3.3 V
     - 1.249 uA (ss_hot)
     - 1.494 uA (ss_hot)
   * - Bilinear error (stretch), worst at 3.3 V
     - 43.0 % (ss_cold)
     - 29.97 % (sf_cold)

The before column at 3.0 and 3.6 V is from ``signoff sim
signoff/otanps.toml BENCH --at vdd=3.0,3.6`` at commit 66db075, and at
3.3 V from the sign-off run at commit defa341. The after column is from
``signoff sim signoff/otanps.toml BENCH --at vdd=3.0,3.3,3.6`` at commit
7604a24 and, at 3.3 V, from ``signoff run signoff/otanps.toml`` at commit
640931c. Every binding row holds at 3.3 V after extraction in that run.

The crossing of 1.706 V at ff_cold and 3.6 V lies outside the budget of
1.60 to 1.70 V but inside the dead band, and the schematic crosses at
1.680 V at that point. We have not traced the 26 mV. Near Vw = VREF the net
current into T is small enough for the strings' output resistance to absorb
it with both pairs nearly off, so the last sign change may follow junction
leakage, which the extracted netlist carries and the schematic does not.
The supply at 3.6 V rises with I3, which the N side carries at Vw = 3.3 V.
At ff_cold the supply is 11.89 uA at 3.4 V and 12.37 uA at 3.45 V
(``signoff sim signoff/otanps.toml supply --corner ff_cold --at
vdd=3.4,3.45,3.5`` at commit 52fdb25), so the 12 uA limit holds up to about
3.4 V there. The specification gives the supply as 3.3 V, so the row holds.
The page "Corner-crossing study" keeps this case open with a candidate
stage of quarter-current replicas.

Decision
~~~~~~~~

The shipped synapse uses the twelve-device stage. It holds rows 2 and 4 at
every corner from 3.0 to 3.6 V after extraction and every binding row at
3.3 V, and cuts the bilinear error to 29.97 %. The ten-device tile stays in
the library as synapse10, clean in DRC, LVS and extraction, and its
replica_ratio row stays unmet (1.002 at fs_hot and 3.3 V). CI keeps one case
of each finding: own binding rows quadrant_sign_supply_ends and
full_scale_supply_ends, and the stretch row zero_crossing_supply_ends, at
fs_hot and ss_hot with the supply at 3.0 and 3.6 V.

Weight law at tt
----------------

.. list-table:: Iout in uA at Vin = 1.75 V, extracted multiplier at tt
   :header-rows: 1

   * - Vw (V)
     - 0
     - 0.5
     - 1.0
     - 1.4
     - 1.9
     - 2.3
     - 2.8
     - 3.3
   * - Landed weight pair
     - -1.83
     - -1.83
     - -1.83
     - -1.80
     - 2.34
     - 2.38
     - 2.38
     - 2.38
   * - Strings against replicas
     - -1.64
     - -1.39
     - -1.06
     - -0.51
     - 0.53
     - 1.25
     - 1.86
     - 2.36

Both rows are from ``signoff sim signoff/otanps.toml bilinear``, the first on
the tree of commit b89422b and the second at commit bf03bc8.
