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
shipped stage ran it at all 11 corners in its first run, sf_cold and fs_hot
among them. The device count counts a string or a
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
   * - Strings against replicas (shipped)
     - 10
     - 46.0 % (sf_cold)
     - 1.644 to 1.686 V
     - 10.04 uA (ff_cold)
     - 1.25 uA (ss_hot)
     - +5.34 %, -6.63 %
     - 730 um2

The landed pair's offset is from the runs on the tree of commit 6554787 (see
the sizing study), and every other figure of the first six rows from the
study runs on the tree of commit b89422b. The shipped stage's row is from the
runs at commit bf03bc8. The
quadrant row holds for every candidate but ``low_wl_t3_narrow`` (M1 and M2 at
1/8 with the review's tail), which reads -0.10 nA after the floor at sf_cold,
so we do not list it above. The weakest quadrant figure of the others is
19.8 nA (``complementary`` at sf_cold).

The sizes of the shipped stage trade the bilinear error against the zero
crossing at fs_hot. In scratch sizings of the same stage with 1 um wide
strings (not in the repository), an nfet string of L = 48 um against a pfet
string of 12 um gave a worst error of 37.9 % but a crossing of 1.79 V at
fs_hot, and an nfet string of 32 um against the same pfet gave 45.0 % with
a crossing of 1.695 V and a supply of 10.6 uA. Two screening
runs moved only the input pairs of the shipped stage. At 12/8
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

The shipped stage gets the same kind of balance inside ten devices. Its law
is set by three things, in this order:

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

The shipped synapse uses the strings against their replicas. It keeps the
ten-device split, holds every balance at Vw = VREF between like devices,
meets every binding row after extraction at every corner, and cuts the
bilinear error from 79.8 to 104.1 % to 26.0 to 43.0 %. The twelve-device
stage is 5 points better on the schematic, which does not pay for two more
devices and a second mirror. The servoed stage holds the crossing tighter
with nine devices but its halves differ most, and it was not laid out.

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
