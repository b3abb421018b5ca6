Primitive library
=================

Every primitive is a Tcl procedure in layout/ascot.tcl, run inside Magic with
the sky130A technology. A call paints a new cell with box and paint commands,
saves it to build/mag and returns a Tcl dict with the cell name, its bounding
box and its pins (layer and box, in um). A block script places primitives with
``ascot::place`` and joins them with a few wires, so it reads as a floor plan.
The same call with the same parameters returns the cell already built.

All rule values come from layout/rules.tcl, one entry per rule of the PDK's
thick-oxide deck. A bad parameter stops the call with an error that starts
with ``ascot:``, and no cell is written or left in Magic's memory.

Example
-------

A 1:1 nfet mirror of four fingers a side in its p-tap ring, with the sources
strapped to the ring and the input run out to the left on metal 2::

    set mirror [ascot::mirror n 2 1 1 2]
    ascot::begin sample
    set placed [ascot::place $mirror 0 0]
    set ring [ascot::ring_around $placed]
    ascot::strap $placed S $ring
    ascot::label_port IN metal2 [ascot::run_out $placed IN [lindex [dict get $ring bbox] 0]]
    ascot::finish sample $placed

Primitives
----------

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Call
     - Parameters
     - Pins
   * - ``ascot::device type W L fingers``
     - type n or p, W of each finger (0.42 um or more), L (0.5 um or more),
       fingers (1 or more)
     - S (metal 1 bus under the row), G (metal 1 bus over the gate strip),
       D (metal 2 bus over the diffusion)
   * - ``ascot::mirror type W L ratio ?units? ?order?``
     - ratio of output to input (1 to 8), units of input drain regions (two
       fingers each, default 2), order in_top or out_top for the drain buses
     - S, G, IN and OUT (metal 2 buses). IN is joined to G on metal 1.
   * - ``ascot::pair_cc type W L units ?rows?``
     - W of each finger (1.24 um or more, to hold three buses), units of
       drain regions a side in each row (two fingers each), rows 1 or 2
     - S, DA and DB (metal 2 buses over the first row), GA (metal 1 over
       the first row), GB (metal 1 under it, shared by a second row)
   * - ``ascot::device_array type W L count connection``
     - count of equal units, connection parallel or series
     - S (metal 1 bus under the row), G (metal 1 over the gate strip), D
       (metal 2 bus over the diffusion)
   * - ``ascot::guard_ring kind box ?width?``
     - kind ptap (for nfets) or ntap (n tap in n-well, for pfets), box to
       enclose as x1 y1 x2 y2 in um, width of at least 0.41 um
     - RING (metal 1, the bottom side). The ring also reports its inner and
       outer boxes.
   * - ``ascot::mim w l``
     - a cap_mim_m3_1 whose capm is w by l um (x by y, 1 um or more each)
     - TOP (metal 4 bar over one row of via 3 along the capm's top edge),
       PLATE (metal 3, the capm grown by capm.3's 0.14 um)

The MIM primitive leaves the rest to the block: its plate's tie to a supply,
metal 3 kept 1.34 um (capm.11) and via 2 kept 0.1 um (capm.8) from the capm,
and the join of the top plates. Magic extracts it as the kit's
cap_mim_m3_1 with w and l of the capm, so a schematic gives the same two
sides with the top plate first. The hold cell is its one user (page
"Weight-hold cell"); tests/generators.magic.test refuses sides under 1 um,
off the grid, garbled or missing, and holds the plate and bar. No sample
cell or grid set takes it through sign-off apart from the hold cell.

A mirror row holds a dummy at each end, tied to the source bus, and the drain
regions in a palindrome (ABBA for two regions a side), so both devices share a
centroid. A ratio whose input and output region counts are both odd cannot be
arranged that way and is refused. The mirror needs W of at least 0.78 um to
hold its two drain buses over the diffusion.

A pair is a differential pair on one diffusion with a shared source. In one
row its drain regions follow ABBA (ABBAABBA for four units), which needs an
even unit count. In two rows the second row swaps A and B (ABBA over BAAB, or
AB over BA for one unit), so every unit count shares a centroid. A's gates
join a poly strip over the row and B's a strip under it, so the source leaves
on the top metal 2 bus instead of a metal 1 bus. The second row sits under
the first with B's strip drawn once between them, unless the pair needs a
tap row there (section "Latch-up taps"). Its drains are joined to
the first row's on two metal 2 columns at the left end, its source on a
column at the right end, and A's gate on a metal 2 loop outside that. The
columns enclose the inner buses, so a block reaches a two-row pair's pins in
place rather than by ``run_out``. Each end of a row holds a dummy whose gate
is tied on metal 1 to the end source region, so LVS drops it.

A device array splits one logical device into equal units on one diffusion,
with a dummy at each end tied to its end region. In parallel the units
share alternate source and drain regions. In series they form one string from
S to D with no contacts on the inner regions, so three 1/6 units make a 1/18
device, and the schematic must show the same three devices in series.

A ring's inner edge clears the enclosed box by 0.37 um (difftap.15b). The n-tap
ring paints the n-well over the whole ring and its inside, 0.33 um past the
outer edge, so the pfets inside need no well of their own.

Latch-up taps
-------------

Magic's deck asks for every source or drain region to lie within 15 um of
the centre of a tap contact of its own substrate or well (LU.2 for nfets,
LU.3 for pfets). The deck grows each tap contact by 14.915 um in x and y, so
the distance is the larger of the x and y parts, and it leaves the channels
under the gates out. The rule is ``LU`` in layout/rules.tcl.

Before it paints anything, each generator works out where its diffusion and
its taps will fall and measures the largest distance with
``ascot::tap_distance``. The taps are the contact bars of the ring that
``ring_for`` gives the primitive, plus a tap row where the primitive has one.
Where the ring alone is too far, the generator adds taps:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Primitive
     - Taps it adds
   * - ``pair_cc`` in two rows
     - A tap row of the ring's kind between the rows, drawn like a ring side
       (tap, contact bar, local interconnect and metal 1). Each row then
       gets its own strip for B's gates, and the two strips are joined on
       metal 2 across the tap row at both ends of the buses. The pin GB is
       the first row's strip bus. ``ring_around`` joins the tap row to the
       ring's sides on local interconnect and metal 1, and the tap itself
       stops 0.37 um short of the ring so the ring check still sees the
       ring on its own.
   * - ``device``, ``mirror``, ``pair_cc`` and ``device_array`` in parallel
     - A fold: each finger of W is drawn as n fingers of W/n, with the
       least n that brings the row within 15 um (and W/n on the 5 nm grid
       and wide enough for the buses). The unit count goes up by n, so the
       mirror keeps its ratio and its palindrome, and the pair keeps its
       ABBA pattern and centroid. A pair in two rows is folded only if the
       tap row is not enough.
   * - ``device_array`` in series
     - None. A folded string would be n strings in parallel, another
       device, so the call stops with an error.

A folded call returns the cell of its folded parameters, so
``ascot::device_array n 60 2 12 parallel`` returns
``ascot_array_n_w20_l2_n36_p``. The schematic can keep the unfolded fingers,
because signoff's LVS merges parallel devices before it compares sizes. A
call that no fold can mend stops with an error that starts with ``ascot:``
and gives the distance, and writes no cell. A row in its ring passes when
its fingers are under about 28 um tall or its row is under about 28 um long.
The generators measure against the ring that ``ring_for`` gives them, so a
block that puts several primitives in one larger ring (the synapse's string
rings) is left to the DRC of the block.

We chose the fold over a tap strip through the row after drawing both for
grid_device_array_13 (pfet, twelve units of 60/2 in parallel) with
study/latchup/strip.tcl in Magic. The fold is one row of 36 fingers of
20/2, 88.9 by 22.6 um inside its ring (2009 um2, 11.10 um to the farthest
tap). The strip splits the row into two halves of six units with a tap
column between them, 40.0 by 62.6 um (2505 um2, 9.90 um). Both were clean in
Magic's DRC. The strip costs a quarter more area, because each half needs
its own end dummies and the column its clearances, and its column can reach
the ring only on local interconnect (about 1.9 kOhm end to end), since the
gate and source buses cross it on metal 1. A strip in a pair would also have
to fall at the middle of its ABBA groups. The fold keeps every tap on the
ring's metal 1 and needs no wire across the row.

``ascot::tap_distance`` is held against Magic's deck in
tests/generators.magic.test. A plain row of 60 fingers of W/0.5 in its ring,
painted without the generators, lies W/2 + 1.095 um from the ring's
contacts. At W = 27.79 um (14.99 um) Magic finds no latch-up error for
either device type, and at 27.83 um (15.01 um) it finds 25 for each. In a
trial run the same row at 14.995 um passed and at 15.005 um failed.

Block helpers
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Call
     - Use
   * - ``ascot::begin name`` / ``ascot::finish name info``
     - open a new cell, then save it and go back to the cell that was open
   * - ``ascot::place info x y``
     - place a primitive with its lower-left corner at (x, y), returning its
       pins moved into the parent
   * - ``ascot::place_upside_down info x y``
     - place a cell mirrored about a horizontal line (Magic's ``v``), with
       its flipped lower-left corner at (x, y), returning its pins and rails
       flipped into the parent (row5_hold puts each hold cell over its
       synapse this way)
   * - ``ascot::ring_for info``
     - the ring cell that fits a primitive, not yet placed
   * - ``ascot::ring_around placed``
     - put the right kind of ring around a placed primitive, and join its
       tap rows to the ring
   * - ``ascot::strap placed pin ring``
     - join a metal 1 pin (a source bus) to the ring's inner edge
   * - ``ascot::run_out placed pin x``
     - run a pin out on metal 2 to a vertical line at x, with a via from
       metal 1 where needed
   * - ``ascot::drop placed pin x y``
     - a vertical metal 2 wire from a bus to a rail at height y
   * - ``ascot::label_port name layer box``
     - a port label on metal, numbered in the order ports are made
   * - ``ascot::via3 x y``
     - a via 3 with its metal 3 pad (via3.5 on every side) and metal 4 pad

Signals leave a ring on metal 2, because the ring is closed on metal 1 and the
tap diffusion.

Sample cells
------------

Seven sample cells take single primitives through sign-off (DRC, LVS and
extraction), at the sizes of the synapse and neuron and at the smallest sizes
the generators accept.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Ports
   * - mirror
     - 1:1 nfet mirror, W = 2 um, L = 1 um, four fingers a side, p-tap ring
     - IN OUT VSS
   * - mirror_p
     - 1:2 pfet mirror (BAB), W = 0.78 um, L = 0.5 um, n-tap ring
     - IN OUT VDD
   * - guard_ring
     - one nfet, W = 2 um, L = 1 um, two fingers, p-tap ring
     - D G S VSS
   * - guard_ring_p
     - one pfet, W = 0.42 um, L = 0.5 um, one finger, n-tap ring
     - D G S VDD
   * - pair_cc
     - nfet pair at the N input-pair size, four fingers of 6/4 a side in
       one row (ABBA), p-tap ring
     - S DA DB GA GB VSS
   * - pair_cc_p
     - pfet pair at the P input-pair size, four fingers of 15/4 a side in
       two rows (AB over BA), n-tap ring
     - S DA DB GA GB VDD
   * - device_array
     - the 1/18 tail of the synapse as three 1/6 nfet units in series,
       p-tap ring
     - D G S VSS

Parameter grid
--------------

The sample cells above show each primitive at one or two sizes. The
parameter grid draws every primitive at the corners of its parameters, one
sample cell a set, and every CI run checks each sample in DRC, LVS and
extraction, and runs the ring check over each one. The sets are one line each
in layout/grid_sets.tcl, for example::

    grid_mirror_6          mirror p 4 2 8 2 in_top

which is a 1:8 pfet mirror of 4/2 fingers with two input units and the input
bus on top. layout/cells/grid.tcl builds all of them in one Magic run, with
the sample procedures in layout/samples.tcl: the primitive in its ring, the
pins run out to the left on metal 2 (labelled in place for a two-row pair),
and a mirror's sources strapped to the ring. A guard-ring sample holds the
smallest device of its type (0.42/0.5, one finger, 1.12 by 1.46 um) at the
middle of its box, because signoff's LVS refuses a cell that holds no device,
so the smallest ring box in the grid is that device's own.
netlist/grid.tcl types out the schematic of every set as
netlist/grid_*.spice, and ``make netlist`` fails when a committed file
differs from what it types out or has no set. tests/grid.test holds the
reader and the typer, and checks that the typer gives the same devices as
the hand-written netlists of the seven sample cells at their parameters.

The grid holds 63 sets. The ranges below are the parameters that its samples
pass with.

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - Primitive
     - Proved range (n and p in every primitive)
     - Samples
   * - device
     - W 0.42 to 100 um, L 0.5 to 100 um (the PDK's model bins end at 100
       um in both), fingers 1, 2, 3, 4, 5, 8 and 16
     - grid_device_1 to 12
   * - mirror
     - W 0.78 to 100 um, L 0.5 to 20 um, every ratio from 1 to 8, 1 to 4
       input units, in_top and out_top, folded at 40 um in a 32 um row
     - grid_mirror_1 to 14
   * - pair_cc
     - W 1.24 to 100 um, L 0.5 to 20 um, one row with 2, 4 and 8 units a
       side, two rows with 1, 2, 3, 4, 5, 6 and 8 units a side, with a tap
       row at 15 and 20 um and a tap row and a fold at 40 um
     - grid_pair_cc_1 to 15
   * - device_array
     - W 0.42 to 100 um, L 0.5 to 100 um, series with 1, 2, 3, 6 and 8
       units, parallel with 1, 2, 3, 4, 7, 8 and 12 units, folded at 60 um
     - grid_device_array_1 to 13
   * - guard_ring
     - p tap and n tap, width 0.41 um (the least) to 5 um, boxes from 1.12
       by 1.46 um to 60 by 1.5 um and 1.5 by 40 um, square boxes of 2 and 10
       um, a box off the origin
     - grid_guard_ring_1 to 9

Five sets need taps of their own. Two of them failed the latch-up rules
before the generators drew taps, and three were added to hold each kind of
tap:

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Sample
     - Parameters
     - Taps
   * - grid_pair_cc_6
     - pfet, 15/4, three units a side, two rows
     - A tap row between the rows. Without it the diffusion next to B's
       strip lies 16.25 um from the n-tap ring, and Magic found 14 LU.3
       errors. With it the farthest diffusion is 8.75 um from a tap, and the
       sample grew from 2228 to 2323 um2.
   * - grid_pair_cc_9
     - nfet, 40/20, two units a side, two rows
     - A tap row and a fold into four units a side of 20/20 (the cell
       ascot_pair_n_w20_l20_u4_r2). With the ring alone the middle of each
       finger lay 41.2 um from it (18 LU.2 errors), with a tap row alone
       21.2 um, and with both 11.2 um. The rows are 365 um long, and the
       sample went from 17456 to 16913 um2.
   * - grid_pair_cc_15
     - pfet, 20/2, four units a side, two rows
     - A tap row.
   * - grid_mirror_14
     - nfet 1:2 mirror, 40/2, two input units
     - A fold into four input units of 20/2.
   * - grid_device_array_13
     - pfet, twelve units of 60/2 in parallel
     - A fold into 36 units of 20/2.

The areas are signoff's figures in the CI runs at 368eb69 (before) and
0c4d2eb (after), and the distances come from ``ascot::pair_distance``. Every
other sample and every block is drawn exactly as before, which was checked
by building every cell before and after the change and comparing the .mag
files with their timestamps taken out. In those two CI runs every figure of
the blocks is the same, apart from the offset twin at ss_cold, which moved
in its tenth digit.

Building the grid takes 1.7 to 2.4 s for the 63 cells in one Magic run
pinned to two cores (three runs of ``make build/mag/grid.stamp`` with
``taskset -c 2,3`` on the tree of the latch-up taps), about 30 ms a cell, of
which Magic's start takes 0.4 s in all. Before the taps, the 60 cells took
1.3 to 1.7 s (commit 20ecb6f). In a signoff run of the grid cells alone on the
same two cores, DRC took 71 s, LVS 43 s and extraction 43 s, run side by
side in 72 s of wall time. In the CI run at 05a3aa1 (pinned to two cores)
the grid took DRC from 21 to 140 s and LVS and extraction to 146 s. The
fault stage rebuilds and checks the grid again in pair_spacing_cut (111 s,
about 28 s without the grid) and vin_vref_short_lvs (59 s, about 14 s),
beside a spec fault of 621 s, which then set the stage's length. Since the
spec faults run on twin rows at one to three corners, pair_spacing_cut is
the longest entry (122 s in the CI run at 469aa52, against 61 s for
m4_width_doubled), because signoff runs DRC on every cell under a fault even
where the entry names the one cell it must fail (``drc:pair_cc_p``).

Ring check
----------

Extraction cannot see a guard ring, so ``make ringcheck`` runs
layout/ringcheck.tcl in Magic over every built cell. It finds each matched
primitive (cells named ``ascot_mirror_*``, ``ascot_pair_*`` and
``ascot_array_*``, since the weight stage matches its strings) in the
hierarchy, takes its bounding box in the top cell, and floods the free space
outward from the box on a grid cut at every tap edge. The ring is closed only
when the flood cannot leave, so a side that is missing or drawn as contacts
alone shows up as a gap. The tap must be p tap around an nfet primitive and n
tap around a pfet primitive, with the n-well over the whole ring, and none of
it may overlap the box. A cell file that is missing or does not parse fails
the check.

The check prints one line a primitive, for example::

    ringcheck: ok   pair_cc ascot_pair_n_w6_l4_u2_r1_0 (ascot_pair_n_w6_l4_u2_r1): ptap ring, clearance 0.370 um

and its last line is ``ringcheck: PASS`` or a failure. The reasons are
``no closed ring``, ``ring has a gap``, ``ring too small``, ``wrong kind``,
``ntap ring not covered by n-well``, and a missing or unreadable cell file.
``make test`` runs the check after the own tests and before sign-off.

