Design review
=============

The plan went through a design review before any design work, by reviewers
who had only the statement of work and the plan. Each finding below names the
case that fails, how serious it is, what the plan now does about it, and the
test or sign-off run that covers it. Where that test does not exist yet, the table names the
step of the plan's order of work (ascot-tiles architecture, section "Order of
work") that adds it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The published steering crosses zero where the n-stack and p-stack
       thresholds meet, so the crossing follows the n-to-p skew. With equal
       stacks it sits at 1.225 V at sf -40 C and 1.62 V at fs 85 C against a
       window of 1.50 to 1.80 V. At sf 27 C, Vw = 1.5 V and Vin = 1.75 V the
       output has the wrong sign.
     - Serious
     - The shipped synapse holds its zero at Vref with like devices. It
       first steered the tail with a pair that compares Vw with Vref, and
       since the weight-law study with Vw-driven strings balanced against
       their VREF replicas (page "Weight law"). The published steering
       stays as a schematic-level cell for the comparison.
     - The quadrants bench (row quadrant_sign) and the crossing bench (own
       stretch row zero_crossing) run at all 11 corners, on the extracted
       multiplier and on the schematic of the published steering. The
       weight pair crossed zero between 1.635 and 1.653 V (sign-off run at
       commit 6554787) and the published steering between 1.20 and 1.72 V.
       The ten-device strings crossed between 1.645 and 1.687 V
       (``signoff sim`` of the crossing bench at commit 0145d17), and the
       twelve-device stage crosses between 1.630 and 1.676 V (sign-off run
       at commit 640931c).
   * - R2
     - A P-pair well tied to T forward-biases the M13 drain by 0.8 to 1.0 V
       when the N side holds T low (Iout of -3.4 to -4.1 uA at Vw = 3.3 V).
     - Serious
     - Every pfet has its bulk on VDD, in one well per tile.
     - M13 and M14 sit in an n-tap ring on the VDD rail, and LVS of the
       synapse and the multiplier compares their bulk pins. The full_scale
       row holds at every corner on the extracted multiplier (weakest
       1.249 uA at ss_hot in the run ``signoff run signoff/otanps.toml
       --only lvs,pex,spec`` at commit defa341, and 1.494 uA with the
       twelve-device stage in the sign-off run at commit 640931c).
   * - R3
     - With VIN shorted to VREF, two bench sources drive one node and
       ngspice stops on a singular matrix, which is a crash and not a catch.
     - Serious
     - Every bench drives VIN and VREF through 10 kOhm series resistors.
     - Every bench of the multiplier (supply, fullscale, offset, quadrants,
       crossing) feeds VIN and VREF through 10 kOhm. The faults
       vin_vref_short_lvs and vin_vref_short_full_scale plant the short in
       the synapse layout. LVS catches it. With the ports shorted, signoff
       refuses to extract the multiplier, so its full-scale entry is not
       caught and stays open as a 'tool:' row. Our own check
       (make fullscale-check) extracts the flat layout itself, joins the
       merged ports again and runs the fullscale bench at tt. Under the
       short the least signed Iout is -0.036 uA against the 1 uA limit,
       and 1.651 uA without it (fault vin_vref_short_full_scale_own in the
       fault run at commit 34b1dde, and tests/fullscale_check.test).
   * - R4
     - The first figures gave a worst supply current of 18 uA against a
       weakest full scale of 1.2 uA (a ratio of 15 where 12 is allowed), and
       M10 ran out of headroom at 85 C.
     - Serious
     - Each side is budgeted as worst supply current over weakest full scale,
       with a target of 6 or less, and M3 and M10 keep an overdrive of 0.2 V
       or less.
     - The sizing code prints the ratio and the M10 headroom at every
       corner. On the extracted multiplier the worst supply is 9.90 uA
       (ff_cold) and the weakest full scale 1.249 uA (ss_hot), a ratio of
       7.9, which misses the budget of 6 while both limits are met (run at
       commit defa341). The weight pair had 10.43 uA and 1.34 uA, a ratio of
       7.8 (sign-off run at commit 6554787). The M8 overdrive budget belonged
       to the fixed sink of the weight pair and went with it. See the Sizing
       study, section "Budgets".
   * - R5
     - There was no offset budget. Paper-sized pairs give mean plus and minus
       3 sigma of -53 % and +41 % of full scale.
     - Serious
     - Offset mean and sigma are each held to 2.5 % of full scale at every
       corner, with long L in the pairs and mirrors.
     - offset_weight_high and offset_weight_low run with 40 samples at all
       11 corners on the extracted multiplier. The worst mean plus or minus
       3 sigma is +5.34 % (high side, fs_hot) and -7.41 % (low side, sf_hot)
       in the run at commit defa341. The fault m4_width_doubled shows that
       the high-side row catches a doubled M4.
   * - R6
     - A lone nfet switch (W/L 1/0.5, 500 fF, 10 us) writes 3.3 V as 2.15 V
       at fs -40 C, and a sign-only read still passes.
     - Serious
     - The hold cell uses a transmission gate with its own inverter, and the
       pattern bench reads every full-scale weight against the 1 uA limit.
     - pattern_full_scale and pattern_read on the extracted row5_hold at
       every corner (benches/pattern.sp): the 3.3 V weight written through
       the gate reads 1.504 uA or more (ss_hot), and the own row
       pattern_write_level holds every written level within 50 mV (2.20 mV
       at most, fs_hot), in the CI run at commit ac560c9. The fault
       row5_hold_switch_pfet_removed shows that a gate without its pfet
       fails the write-level row.
   * - R7
     - A minimum-length switch leaks 540 pA at sf 85 C with 3.0 V stored,
       which would need 108 pF for 10 mV in 2 ms.
     - Minor
     - Switch L of 2 um or more and 2.5 pF or more of MIM. WBL is held at a
       fixed level during hold. The hold cell has a 0.42/2 transmission gate
       and 3.59 pF of MIM in a tile of its own, because the metal-3 field
       over the synapse holds about 2.5 pF only as eight strips (page
       "Weight-hold cell").
     - The retention bench on the extracted hold cell at every corner, at
       commit f0a84b2: weight_droop 4.20 mV at worst (sf_hot, 3.0 V stored,
       WBL parked at 0 V), against 10 mV. tests/retention_hand.test holds
       one droop to the switch's leakage times 2 ms over the capacitance.
   * - R8
     - The shared neuron mirror compresses at five synapses of current. With
       1/2 mirrors the row gain error is -9.2 % at tt.
     - Minor
     - M6, M7, M15 and M16 are sized for five synapses with long L. The
       sizing study moved them from four fingers of 2/4 to four fingers of
       3/12, because the mirror mismatch took too much of the offset budget.
       The sizing code prints the mirror overdrive and the input-pair
       headroom at five synapses of current.
     - The neuron bench (stretch row neuron_mirror_error) measures each
       mirror at 3 and 15 uA at every corner on the extracted neuron. With
       3/12 fingers, redrawn on the synapse tile's rails, the values lie
       between -0.34 % and +0.52 % in the sign-off run at commit 6554787.
       The row bench holds row_gain on the extracted row5 at every corner.
       The worst is -1.287 % at ff_hot (`signoff sim ... row5` at commit
       48620a4 and the CI run there). The headroom study of the page
       "Five-synapse row" finds every neuron and pair device in saturation
       at five synapses of current, with at least 0.38 V to spare.
   * - R9
     - Decks that load the models with ``.lib`` spend about 3.5 s each, which
       would put a CI run at 50 to 65 minutes.
     - Minor
     - Own decks load the models as includes, the way signoff writes them,
       and one offset bench prints both offset figures.
     - The hand-calculation decks of the neuron and sizing tests and the
       characterisation decks load the models as includes. The offset bench
       prints both offset figures. The README records a whole CI run
       measured on 2 cores.

The review also asked for a current of at least 1 nA at the edges of the dead
band, so that no sign is read off numerical noise. It is kept as a design
goal, and the second review below turns it into a bench rule.

Cases of the second review
--------------------------

These cases were found by reading the plan and the specification, without
simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At Vw = 1.5 V and Vin = 1.75 V, M10 and M8 can balance with T between
       the two pairs and both pairs off. Iout is then zero or solver noise,
       and a printed 0 or +0.0001 nA passes the quadrant_sign row (min = 0).
       A synapse dead from 0.9 to 2.4 V would pass every binding row, since
       full scale is taken only at 0 and 3.3 V.
     - Serious
     - The quadrants and pattern benches print each signed current less a
       floor of 0.1 nA, so that a zero or noise reading fails the existing
       limit. The sizing code checks the 1 nA tail-current budget at
       Vw = 1.5 and 1.8 V.
     - The quadrants bench subtracts the 0.1 nA floor from every signed
       current. Its weakest value on the extracted multiplier is 125.2 nA
       (sf_hot) in the sign-off run at commit 640931c (110.7 nA with the
       ten-device strings at commit defa341, 613 nA with the weight pair).
       The sizing code predicts the net tail current at Vw = 1.5 and 1.8 V
       (budget edge_na, at least 1 nA), and its least value is 425 nA. The
       pattern bench must keep the same floor, as its pending row says.

Findings of the third review
----------------------------

The third review read the plan for the steps from the weight-law study on,
with schematic runs of its own.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - row5_hold holds 0.9, 0, 2.4, 3.3 and 1.2 V and synapse 1 puts out
       nothing. Read with Vin1 at 1.75 V and the rest at Vref, the other
       four synapses' offsets (-31 to -88 nA) have the expected sign, so
       pattern_read passes with a dead synapse.
     - Serious
     - Each read is printed less a baseline read with every Vin at Vref,
       times the expected sign, less the 0.1 nA floor. A fault that opens
       one synapse's C in row5_hold must fail pattern_read.
     - pattern_read on the extracted row5_hold at every corner: each read
       is its mean over the last microsecond of its window less the
       baseline, so a single noisy time point cannot lift a dead synapse
       over the floor. The fault row5_hold_c_open (synapse 1's C cut)
       fails pattern_read at all 11 corners, and the least healthy read is
       637.0 nA (ss_hot), in the CI run at commit ac560c9.
   * - T2
     - With the weight pair's step-like law, Iout at Vw = 0, 0.9 and 1.2 V
       agrees within 1 nA, so a hold switch without its pfet writes 3.3 V
       as 1.87 to 2.03 V and still reads full scale. Both pattern rows pass.
     - Serious
     - The held nets W1 to W5 are labelled in row5_hold, each target is
       written after the opposite rail, and the level after each write is
       held within 50 mV of WBL by an own row, with a fault that removes
       the switch pfet. The strings' law is graded now: at tt after
       extraction and Vin = 1.75 V, Iout is -1.64, -1.06 and -0.51 uA at
       Vw = 0, 1.0 and 1.4 V (bilinear bench at commit bf03bc8), so a weak
       write also moves the read.
     - The own binding row pattern_write_level on the extracted row5_hold
       at every corner, 2.20 mV at most (fs_hot) in the CI run at commit
       ac560c9, and the fault row5_hold_switch_pfet_removed, which fails
       it at all 11 corners: W4 reaches only 1.82 to 2.08 V, 1475.8 mV
       short at fs_cold. Under that fault the full-scale reads of W4 also
       fall to 0.42 to 0.75 uA, so today's law no longer hides the short
       write.
   * - T3
     - The weight pair at 2/8 puts S at 0.41 V at ss_hot, M3 leaves
       saturation, and full scale at Vw = 0 drops to 0.92 uA (ss_hot) and
       0.95 uA (fs_hot), with the law still flat below 1.2 V and above
       2.1 V.
     - Serious
     - Recorded as an attempt of the weight-law study, with no layout.
     - Our own runs of ``study/weight_law/low_wl_t3.spice`` give 0.896 uA
       at ss_hot and 0.951 uA at fs_hot, and the best retuned pair misses
       the bilinear row by 68.4 % (page "Weight law", runs on the tree of
       commit b89422b).
   * - T4
     - A complementary stage inside ten devices balances an nfet tail
       against a pfet tail at Vw = Vref, so its crossing follows the n-to-p
       ratio (2.44 at fs_hot to 6.82 at sf_cold).
     - Serious
     - Every balance at Vw = Vref is between like devices, and each
       candidate ran the crossing bench at sf_cold and fs_hot first.
     - ``study/weight_law/complementary.spice`` crosses at 1.52 V (sf_cold)
       and 1.74 V (fs_hot). The shipped strings balance n against n and p
       against p within ten devices and cross between 1.645 and 1.687 V
       after extraction (page "Weight law").
   * - T5
     - The fault stage took 872 of 1331 s of the CI run, and the budget of
       the later steps left it out.
     - Minor
     - Each step reports the fault stage's time apart from the rest of the
       CI run.
     - The README's notes give both times for each step's run. With the
       Verilog-A model, at 4d1b124, the fault stage took 1072 of 2679 s
       (the two model faults rerun the model bench 33 times each). With
       the LEF and the datasheet, at c07f37f, the fault stage took 744 of
       2035 s. The grid step measured both at 05a3aa1: the fault stage
       took 624 of 1555 s, and the grid adds about 83 s to
       pair_spacing_cut and 45 s to vin_vref_short_lvs, which run beside
       m4_width_doubled's 621 s spec run. With the faults on twin rows, at
       469aa52, the fault stage took 193 of 1371 s (1027 of 2399 s at
       01f3ed4).

Findings of the fourth review
-----------------------------

The fourth review took the supply over 3.0 to 3.6 V (3.3 V within 10 %) and
worked its cases in ngspice runs of its own, U1 and U2 also on the extracted
multiplier at commit 66db075.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - In the ten-device stage the replica mirror M9/M10 returns only a
       positive I2 - I3. At fs 85 C and 3.3 V, I2/I3 with both drains at
       VREF is 0.85 (the sizing model said 1.24), V(D) is 2.81 V and M9 is
       off, so the zero follows the n-to-p ratio. At 3.6 V the crossing
       reaches 1.835 V and the quadrant sign fails at Vw = 1.8 V (-75.2 nA
       after the floor, extracted).
     - Serious
     - The shipped stage returns each replica through a mirror of its own
       type (M9/M10 for M2, M11/M12 for M3), so it balances both
       polarities with twelve devices. The ten-device tile stays in the
       library as synapse10. The sizing model fits narrow widths and looks
       strings up at their unit length, and now gives 0.875 against
       ngspice's 0.849.
     - Own rows quadrant_sign_supply_ends (binding) and
       zero_crossing_supply_ends (stretch) at fs_hot and ss_hot, 3.0 and
       3.6 V: 106.7 nA and 1.626 to 1.670 V (run at commit 640931c). The
       stretch row replica_ratio reads 1.00 on synapse10 at fs_hot and
       stays pending. tests/sizing.test holds the model's ratio within
       10 % of ngspice. Page "Weight law", section "Replica balance over
       the supply". The corner-crossing study (``make crossings`` at commit
       104fa6e) finds the sign met at all 17 crossings (60.9 nA at ff
       -40 C, 3.6 V) and the crossing at 1.692 V or less where the pfet is
       fast (fs -40 C, 3.6 V); the stretch budget is missed at ff -40 C,
       3.6 V (1.7055 V), which stays pending. Page "Corner-crossing
       study".
   * - U2
     - At ss 85 C, 3.0 V, Vw = 0 and Vin = 1.75 V full scale is 0.895 uA
       (extracted). T sits at 2.72 V and leaves 0.28 V across the M8
       string and M10.
     - Serious
     - The pfet strings are two units of 0.6/2.5 in place of three of
       0.5/2.5, so M8 carries more current in triode, and the nfet strings
       6 x 0.42/3 keep the supply at 3.3 V under 12 uA. M10 keeps the
       headroom budget in the model at every corner but sf_cold (0.078
       against 0.1 V).
     - Own binding row full_scale_supply_ends at fs_hot and ss_hot, 3.0
       and 3.6 V: 1.100 uA at ss_hot and 3.0 V (run at commit 640931c).
       The corner-crossing study at commit 104fa6e gives 1.100 uA at ss
       85 C, 3.0 V, its worst crossing, and 1.070 uA for the reads of
       row5_hold there with res and cap high and VDD as the top weight.
   * - U3
     - A Verilog-A model fitted at 3.3 V with one neuron an instance misses
       by 12.6 % at 3.6 V and sums 16 synapses linearly, where the neuron
       compresses them by half.
     - Serious
     - The model is split as the layout is: a synapse model
       (model/ascot_synapse.va) drives A, B and C, and a neuron model
       (model/ascot_neuron.va) mirrors them. Each is its circuit cut down
       to one EKV transistor a device group, with the tail solved by
       Kirchhoff's law, so the pairs lose drain headroom as the neuron's
       diode voltage falls. One card a corner is fitted over 3.0 to 3.6 V
       at once (model/fit.tcl), and outside that supply the models warn.
       Page "Verilog-A model".
     - Own binding rows model_error (5 %, every corner, 3.0, 3.3 and
       3.6 V) and model_row5_error, and the own stretch row
       model_row16_error (5 %, sixteen models against the schematic row16
       at tt and sf_hot, where the neuron compresses most; stretch because
       row16 has no layout). Worst 4.26 % (ff_cold, 3.6 V), 2.28 %
       (ff_cold) and 4.56 % (tt), from signoff sim runs of the tree at
       commit 9f45668; sixteen synapses at tt give 21.2 uA against 22.9
       uA for the models and 36.5 uA linear. Faults
       model_input_sign_swapped and model_gain_doubled must fail
       model_error's twins at fs_cold, 3.0 V and ff_cold, 3.6 V; tests/model_hand.test holds the compiled model to a
       hand calculation at Vw = 3.3 V, Vin = 1.75 V, tt (ratio 1.00000).
   * - U4
     - At 3.0 V with 3.3 V stored at 85 C, the hold switch's pfet drain is
       forward-biased to its well and the droop is -23 to -42 mV over 2 ms.
     - Minor
     - The written level is limited to VDD, droop is taken from the level
       after switch-off, and the injection budget is 7 mV.
     - The retention bench writes 0.3, 1.65 and 3.0 V and reads droop from
       the level after switch-off; the step at switch-off is its own
       stretch row (weight_step, 10 mV), 2.12 mV at worst (fs_hot) at
       commit f0a84b2. At sf_hot and 3.0 V supply, WBL parked at 3.3 V
       (above VDD) raises the held level by up to 3.4 mV over 2 ms, the
       case of this finding with the gate's own well. The datasheet
       states the limit (Vw from 0 V to VDD) under "Operating
       conditions", typed out from the sign-off run at 299eea9. The
       corner-crossing study found the benches themselves writing 3.3 V
       at 3.0 V (57.8 mV of droop at fs 85 C), so the retention and
       pattern benches now write and park at 3.3 V or VDD, whichever is
       lower, and the droop is 4.22 mV or less at all 17 crossings
       (``make crossings`` at commit 104fa6e). The own stretch row
       weight_droop_low_supply keeps fs_hot and ff_hot at 3.0 V in CI.

The fourth review found the supply current sound at 3.6 V for the
ten-device stage (10.50 uA). The corner-crossing study found the shipped
twelve-device stage over the limit there: 13.96 uA at ff -40 C and 12.47 uA
at fs -40 C, 3.6 V, because the M3 replica's current, set by VDD - VREF,
flows three times at Vw = 3.3 V. Replicas at a quarter current into 1:4
mirrors meet every row on the schematic (11.39 uA), but they do not fit the
tile under its area limit as drawn, so the case stays in signoff/pending
(page "Corner-crossing study").

Findings of the fifth review
----------------------------

The fifth review took the sixteen-synapse column, neuron16 and the refresh
sequencer, and worked its cases in schematic runs of its own with a stand-in
column and ideal WE pulses. None of these blocks is built yet, so each row
names the step of the order of work that adds its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The landed hold cell loaded by the multiplier, written after the
       opposite rail at ss -40 C and 3.0 V, is 108 mV short of a 1.75 V
       target after the 2 us of a 4 us slot in which WE is high. It needs
       3.05 us to come within 50 mV.
     - Serious
     - A slot of 8 us, CLK high for 1 us and low for 7 us, so the write
       window is more than twice the settling time, and the column's write
       rows also run at ss -40 C and 3.0 V.
     - column_write_error at 3.0 V in CI (step 17, column16, not built).
   * - V2
     - WBL stepped from 0 to 3.3 V 1 ns before WE falls moves the held
       level by 25 mV at ff -40 C (126 mV for 5 ns). WE falls on CLK rising
       through the decoder and the inverter, so a WBL step on that edge
       overlaps the write.
     - Serious
     - A WBL hold time of 100 ns after CLK rising, kept by every bench and
       stated on the datasheet, with an own binding row column_release
       (5 mV) and a fault that moves WBL on the edge.
     - column_release and that fault (step 17, not built).
   * - V3
     - With the column's pattern at four corners, its sequencer faults
       and the longer slot, the column alone takes 13 to 19 minutes, and
       the whole run would reach 50 to 57 minutes.
     - Serious
     - Each step to come has an allowance in the plan, the column's
       pattern runs at tt, ss -40 C and sf 85 C, the sequencer's bench runs
       on the sequencer alone, and the column's faults on a short pattern
       at one corner. No limit is eased.
     - The allowance table in the README's notes, held against the
       profile of the CI-time repair (step 13), and each later step's
       notes.
   * - V4
     - An 8-finger neuron16 at 3.0 V leaves M4 0.054 V above saturation at
       sf -40 C (0.225 V at ss -40 C), and the row16 gain error is -2.7 %
       there. The largest mirror current is 77.5 uA at 3.6 V.
     - Minor
     - The sizing code sizes neuron16 at every corner over 3.0 to 3.6 V
       and names sf -40 C at 3.0 V as the worst case.
     - The row16 headroom run and row16_gain (step 15, not built).
   * - V5
     - With RSTN low while CLK is low the count is forced to 1, so WE1 is
       high and cell 1 is written. Released in that half, the first WE to
       rise is WE2.
     - Minor
     - RSTN gates every WE and is released while CLK is high, with a
       stated recovery time, once early and once late in that half.
     - refresh_reset and refresh_first_slot (step 16, not built).

The same review measured Magic's latch-up rules as the plan's paragraph on
them says, with no finding. The generators now draw the taps that those
rules need (page "Primitive library", section "Latch-up taps"), and the two
grid sets that failed them pass DRC, LVS and extraction in the CI run at
0c4d2eb.

Findings of the sixth review
----------------------------

The sixth review took the tanh neuron and the CI run's time. W1 to W3 were
worked in schematic runs of a feasibility stage on sixteen landed synapses,
and W4 from the spans of a CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - With Rt and Ro returned to VREF, the summed current flows through
       the benches' 10 kOhm on VREF. row16_tanh at tt lifts V(VREF) to
       2.258 V at Vw = 0 and Vin = 1.55 V, and reads the wrong sign.
     - Serious
     - The resistors return to a pin of their own, VCM, which every bench
       drives directly, while VIN and VREF keep their 10 kOhm.
     - The tanh and row16_tanh benches (step 18, not built).
   * - W2
     - With C free, a sixteen-synapse DC sweep at ff -40 C and 3.6 V
       reaches V(C) = 4.72 V with 0.22 A from VDD, and at sf 85 C and
       3.0 V V(C) = -1.19 V while the sign row still passes.
     - Serious
     - Every bench with the stage starts C, A and B with .nodeset and
       prints V(C) and the supply current at every point, under own binding
       rows for the summing node (0.5 V to VDD - 0.5 V) and the supply.
     - Those rows over the row16_tanh sweep (step 18, not built).
   * - W3
     - With Rt opened the stage bench's matrix is singular at C, so the
       run is void and catches nothing.
     - Serious
     - The stage bench shunts C to VCM with 10 MOhm, so an opened Rt gives
       a knee of a few nA and fails tanh_knee.
     - The fault tanh_rt_open (step 18, not built).
   * - W4
     - The steps still to come add about 31 minutes to a whole run, so a
       30-minute run would end near 61 minutes, over the 60 that the
       statement allows.
     - Serious
     - The repair brings today's run to 30 minutes or less on two cores
       with every row, corner, sample, point and fault kept, and each later
       step gets an allowance (20 minutes in all), runs its faults on twin
       rows at one to three corners and its own rows at the corners its
       page names.
     - The profile in the README's notes (section "CI time"). The CI run at
       469aa52 took 1371 s on two cores against 2399 s at 01f3ed4, with the
       fault stage at 193 s against 1027 s, every row, corner, sample and
       bench point kept, six twin rows added and every fault caught as
       before. The green run at 06a4de9 took 1409 s (faults 198 s). The
       allowance table there puts the whole run with the steps still to
       come at about 44 minutes.
