# ascot-tiles

ascot-tiles is a layout primitive library in Magic Tcl for the SKY130 thick-oxide
devices (sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5). Leaf
devices, matched mirrors and guard rings are painted by our own Tcl procedures,
and the blocks are placed from them. The library is proved on the OTANPS
four-quadrant synapse multiplier, its shared neuron and its weight-hold cell, so
that synapse tiles can be abutted in a row beside one neuron.

## Use

On a fresh machine, from the top of the checkout:

| Command | What it does |
|---|---|
| `make` | builds every layout and checks the netlists, then runs `signoff run signoff/otanps.toml` |
| `make test` | builds the same, runs our own tests (`tclsh tests/run.tcl`), the ring check and the full-scale check, then the same sign-off run and the datasheet check, and prints the time of each step as `make test: STEP took N s` |
| `tclsh checks/profile.tcl build/signoff/otanps --ci build/log/make_test.txt` | prints the profile of a whole run as a table: each check's time, each bench's simulator time summed over its runs, each fault entry's time and build, and the steps of `make test` from the log that `.ci/run` keeps; `.ci/run` prints it after every green run |
| `make lef` | writes the LEF abstracts of synapse, neuron, multiplier, row5, weight_hold and row5_hold into build/lef with Magic (layout/lef.tcl), each pin with its direction and use; lef/ holds the committed copies, which signoff holds equal to these |
| `make datasheet RUN=build/signoff/otanps` | types out doc/datasheet.md from a whole sign-off run (doc/datasheet.tcl), naming the commit and the command; run it after a whole run and commit the page with the pictures |
| `make datasheet-check` | types the datasheet out again from the last run into build/datasheet and fails when doc/datasheet.md lists other rows, limits, units, statuses, blocks or pins |
| `make pictures` | Magic writes the GDS of the synapse, the multiplier and row5_hold, and KLayout's Python draws doc/pictures/layout_*.png. The transfer bench (doc/pictures/transfer.sp) then runs through `signoff sim` on the extracted multiplier at tt and at the corner of the largest bilinear error in the last run, and gnuplot draws doc/pictures/transfer_vw.png and transfer_vin.png. GDS, the scratch configuration and the curve data stay in build/pictures. About 80 s once the layouts are built |
| `make model` | compiles the Verilog-A models model/ascot_synapse.va and model/ascot_neuron.va with OpenVAF into build/model; `make test` and `make signoff` do it first, and signoff loads them through `[spice] osdi` |
| `make model-data`, then `make -j6 model-fit` | runs the bilinear, neuron and bandwidth benches on the extracted cells at every corner and at 3.0, 3.3 and 3.6 V (`signoff sim`, logs in build/model/data), then fits each corner's cards (model/fit.tcl) and writes model/ascot_params.spice; needed after any change to the synapse, the neuron or their sizes, outside CI (page "Verilog-A model") |
| `make model-benchmark` | times the row bench's points on the extracted row5 against five synapse models on one neuron model, and a 16 x 16 array of models (study/model/benchmark.tcl, decks and logs in build/model/benchmark) |
| `ngspice -b model/example.sp` | the example deck for users: one synapse model on one neuron model with the tt cards, Iout against Vw at three inputs |
| `tclsh benches/model_decks.tcl model > benches/model.sp` | types out the model benches (`model`, `model_row5`, `model_row16`); `make benches` fails when a committed one differs |
| `signoff sim study/model/compression.toml compression --schematic` | sixteen synapses on one neuron against sixteen times one, at every corner: where the neuron compresses most |
| `make -j4 crossings` | the corner-crossing study, outside CI: the supply, fullscale, quadrants, crossing, row5, retention and pattern benches on the extracted cells, and the offset over 40 mismatch samples, at each of the 17 crossings of signoff/crossings.toml (3.0 and 3.6 V, both temperatures, the skewed and passive corners), one `signoff sim` call of each kind a crossing, logs in build/crossings; then `tclsh checks/crossings.tcl` types the table doc/corner_study.csv (page "Corner-crossing study"). Not part of `make test` |
| `make ringcheck` | builds every layout and checks that each mirror, pair and device array sits in a closed guard ring of the right tap (layout/ringcheck.tcl, log in build/log/ringcheck.txt) |
| `make fullscale-check` | extracts the multiplier flat with Magic, joins any ports the extraction merged, and runs the fullscale bench at tt against the 1 uA limit (checks/fullscale.tcl, output in build/fullscale) |
| `tclsh sizing/size.tcl` | prints the sizes and their predicted figures at every corner, and rewrites netlist/otanps_sizes.spice (`--synapse10` prints the ten-device stage and writes nothing) |
| `tclsh checks/replica.tcl` | runs the weight stage's replica strings in ngspice at every corner and at 3.0, 3.3 and 3.6 V, beside the sizing model's ratio |
| `signoff sim signoff/otanps.toml BENCH --schematic --at vdd=3.0,3.3,3.6` | runs one bench over the supply range, as the weight-stage candidates in study/weight_stage were run (copied over netlist/synapse.spice) |
| `tclsh study/weight_law/ideal_law.tcl` | prints the bilinear error of an ideal square-law weight stage, saturated and clamped |
| `signoff sim study/row5/headroom.toml headroom --schematic` | prints the saturation margins of the neuron and the input pairs in the five-synapse row at full scale, at every corner |
| `tclsh netlist/row5.tcl > netlist/row5.spice` | types out the row's netlist, with the argument `row5_hold` the netlist of the row with hold cells, and with `row16` the sixteen-synapse schematic row that the model's check runs against (`make netlist` fails when a committed one differs) |
| `tclsh netlist/grid.tcl` | types out netlist/grid_*.spice, the schematics of the parameter grid's samples, from layout/grid_sets.tcl (`make netlist` fails when a committed one differs or has no set) |
| `$PYTHON_EXE study/weight_hold/m3_field.py build/signoff/otanps/cells/synapse/layout.gds` | packs hold capacitors into the metal-3 field over the synapse, as drawn and with the risers moved to metal 4 (KLayout's Python; output in study/weight_hold/m3_field.txt) |
| `tclsh sizing/characterise.tcl` | refits the kit parameters of sizing/kit_params.tcl from ngspice runs (about 60 s with its six jobs on eight cores) |

Layouts are written to build/mag and are never committed. `make clean` removes
build/.

## Sign-off

Sign-off is the `signoff` command installed on the machine (`signoff help`).
It runs the PDK's DRC (KLayout and Magic), LVS with netgen, extraction and our
benches at the corners of signoff/otanps.limits.toml, which is an exact copy of
the locked specification. Only a last line of `SIGNOFF PASS` means the design is
signed off. `SIGNOFF OPEN` means that everything that failed is listed as an
open item in signoff/pending, which CI prints, and no release is cut while that
list holds a row.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off |
| Magic 8.3 | layout generation (sky130A technology from `$PDK_ROOT`) |
| netgen, KLayout | LVS and DRC, called by signoff, and the layout pictures of the datasheet (KLayout's Python, `$PYTHON_EXE`) |
| ngspice | benches and the hand-calculation tests |
| OpenVAF (`openvaf`) | compiles the Verilog-A models into build/model |
| tclsh 8.6 with tcllib | the test runner and tcltest |
| GNU make | the build |
| gnuplot (Debian's gnuplot-nox) | the transfer curves of the datasheet, drawn by `make pictures` outside CI |

`.ci/run` installs tcl, tcllib and make with apt-get and stops with a message
when any other tool or the sky130A PDK is missing. CI draws no pictures, so
gnuplot is installed only where `make pictures` runs
(`apt-get install gnuplot-nox`).

## Contents

| Folder | Contents |
|---|---|
| layout/ | the rules table, the primitive library, one script per cell, the parameter grid (its table of sets and the reader), and the LEF writer with the pin table that it shares with the datasheet |
| netlist/ | hand-written schematic netlists, one per cell, the generated sizes file, and the netlists of the row and of the grid's samples with the scripts that type them out |
| benches/ | ngspice testbenches run by signoff |
| model/ | the Verilog-A models of the synapse and the neuron, their fit (fit.tcl), the generated cards of every corner (ascot_params.spice) and an example deck |
| checks/ | our own checks and measurements that signoff does not make: the fit of the bilinear bench (its post script), the model benches' post script, the profile of a run's time, the flat extraction and full-scale check, the mirror, bandwidth and retention hand checks (the last also the MIM capacitance from area and perimeter), the replica strings against the sizing model, the table of the corner-crossing study, and the runner of our own ngspice decks at tt or another section of the kit's library |
| study/ | the candidate weight stages of the weight-law study and of the supply study (weight_stage), one synapse netlist each, and the fit of an ideal law (see the page "Weight law"); the quarter-current replica candidates of the corner-crossing study with their script (weight_stage/quarter.tcl) and the branch-current probe of the multiplier (weight_stage/currents.sp, page "Corner-crossing study"); the headroom deck of the five-synapse row; the metal-3 field over the synapse for the hold capacitor (see the page "Weight-hold cell"); the compression deck of sixteen synapses and the model's benchmark (model) |
| sizing/ | the kit characterisation, the sizing model and its generated kit parameters |
| signoff/ | the sign-off configuration, the locked limits, the open items and the corner-crossing study's configuration |
| tests/ | the own test runner, tcltest files, cases and listed misses |
| lef/ | the LEF abstracts of the six placed blocks, as Magic writes them |
| doc/ | the datasheet with its generator and pictures (doc/pictures holds the scripts that draw them), the design review table and design notes |

## Notes

### CI time

A whole run of `.ci/run` on a clean clone with an empty HOME, pinned to two
cores with `taskset -c 0,1`, took 22 min 51 s (1371 s) at commit 469aa52,
against 39 min 59 s (2399 s) for the same run at 01f3ed4 before the repair of
the run's time. The machine had its apt packages installed already, so a
fresh machine adds their download. Both runs built 74 cells, the six LEF
abstracts and the two Verilog-A models, ran the own tests, the ring check
over 155 instances, the own full-scale check, one sign-off run on 11 corners
and the datasheet check. The run at 469aa52 failed only the datasheet
check, because the page did not yet hold the new twin rows, and the page
was then typed out from that run. The next run, at 06a4de9 with the page
and this text, was green in 1409 s (spec stage 1184 s, fault stage 198 s,
simulator time 2182 s), while another CI run used two other cores for its
last 12 minutes. The run at 927c1b0, which differs only in text, was green
in 1564 s with nothing else running (spec stage 1340 s, fault stage 190 s,
simulator time 2481 s against 2111 s at 469aa52 for the same decks), so a
whole run has moved by about 14 % between runs of the same work, as before
the repair. `.ci/run` stops `make test` after 3500 s
and prints the profile below after every green run.

The latch-up taps added three grid sets and the generators' latch-up tests.
The run at 0c4d2eb was green in 1635 s (make test 1631 s: build 9 s, 651
own tests 18 s, sign-off 1602 s with the spec stage at 1383 s and the fault
stage at 218 s, beside them DRC 145 s and LVS and extraction 159 s). At
368eb69 the same run took 1425 s (spec stage 1202 s, fault stage 196 s, DRC
122 s, LVS and extraction 152 s). Of the difference, the taps account for
the fault stage's 22 s (pair_spacing_cut rebuilds and checks the grid, 145 s
against 122 s), 4 s of own tests and 2 s of build. The spec stage ran the
same decks on the same netlists with the same figures, and its simulator
time was 2530 s against 2481 s at 927c1b0, so the rest is the spread
between runs noted above.

The corner-crossing study runs outside CI and added one stretch row to it,
weight_droop_low_supply (two retention runs at 3.0 V), and 23 own tests.
The run at aa8d1f5 was green in 1515 s (make test 1511 s: build 8 s, 674
own tests 20 s, sign-off 1480 s with the spec stage at 1273 s and the fault
stage at 205 s, beside them DRC 150 s and LVS and extraction 199 s). The
retention bench took 163 s of simulator time for 13 runs, against 136 s for
11 at 469aa52, and all benches 2315 s for 1097 runs.

The run at 57a7a09, which changed only documents, the datasheet generator
and one of its tests, was green in 1972 s (make test: build 9 s, 675 own
tests 18 s, sign-off 1936 s with the spec stage at 1652 s and the fault
stage at 283 s, beside them DRC 156 s and LVS and extraction 188 s). Its
benches took 3055 s of simulator time for the same 1097 runs (retention
411 s against 163 s at aa8d1f5), so the machine ran the same decks about a
third slower than in that run.

The table is the output of `tclsh checks/profile.tcl` on the two runs,
rounded to seconds. A bench's simulator time is summed over its runs on both
cores, so the spec stage's wall time is about half the sum, with DRC, LVS
and extraction running beside it.

| Step | 01f3ed4 (s) | 469aa52 (s) |
|---|---|---|
| build (layout, LEF, netlists, benches, models) | 6 | 7 |
| own tests (627 at 469aa52, 609 before) | 215 | 14 |
| ring check and own full-scale check | 3 | 1 |
| sign-off | 2162 | 1348 |
| of which the spec stage (DRC 121 s, LVS and extraction 151 to 158 s beside it) | 1136 | 1153 |
| of which the fault stage | 1027 | 193 |
| datasheet check | under 1 | under 1 |
| whole run | 2399 | 1371 |

| Bench (spec stage, runs) | 01f3ed4 (s) | 469aa52 (s) |
|---|---|---|
| model (33) | 430 | 415 |
| offset (440) | 369 | 378 |
| row5 (11) | 174 | 187 |
| pattern (11) | 165 | 191 |
| supply (11) | 168 | 164 |
| crossing (15) | 168 | 168 |
| retention (11) | 154 | 136 |
| bilinear (11) | 123 | 124 |
| quadrants (15) | 111 | 113 |
| published_offset (440) | 89 | 90 |
| model_row5 (3) | 44 | 43 |
| bandwidth (11) | 29 | 29 |
| published_crossing (11) | 23 | 24 |
| fullscale (15), model_row16 (2), replica, neuron and the other published benches (11 each) | 40 | 38 |
| all 1095 runs | 2097 | 2111 |

| Fault entry | Fails | 01f3ed4, s (build) | 469aa52, s (build) |
|---|---|---|---|
| pair_spacing_cut | drc, then its item pair_cc_p | 109 (6) | 122 (5) |
| row5_hold_c_open | pattern_read, then its twin at sf_hot and ff_hot | 204 (0) | 50 (0) |
| vin_vref_short_lvs | lvs, then its item multiplier | 54 (2) | 54 (2) |
| m4_width_doubled | offset_weight_high, then its twin at ss_cold | 493 (2) | 61 (2) |
| row5_hold_switch_pfet_removed | pattern_write_level, then its twin at sf_hot | 205 (0) | 34 (0) |
| model_input_sign_swapped | model_error, then its twin at fs_cold and 3.0 V | 428 (0) | 23 (0) |
| model_gain_doubled | model_error, then its twin at ff_cold and 3.6 V | 426 (0) | 17 (0) |
| wire_b_open | full_scale, then its twin at ss_hot, ss_cold and sf_hot | 15 (2) | 9 (2) |
| vin_vref_short_full_scale (open, a 'tool:' row) | full_scale, then the same twin | 4 (3) | 4 (2) |
| vin_vref_short_full_scale_own | `make fullscale-check` | 3 (2) | 3 (2) |
| guard_ring_deleted | `make ringcheck` | 1 (0) | 1 (0) |

Two changes made the difference. Each fault that names a spec row now names
an own binding twin of it (the same bench, figure and limit) at the one to
three corners where the fault's figure missed its limit by the least in the
fault runs at 01f3ed4, so m4_width_doubled reruns 40 offset samples in
place of 440 and each model fault one model run in place of 33. The twins
share their runs with their rows in the spec stage, which still holds
every corner, sample and point (the rows, their values and every bench's
printed values were counted in both runs and are the same, with six twin
rows more). A drc or lvs fault now names the cell that it must fail, but
signoff still runs those checks on every cell under a fault, so
pair_spacing_cut and vin_vref_short_lvs cost what they did. Faults run two
at a time on two cores, so the entries are listed longest first. A fault's
build (`make layout` or `make model`) runs in signoff's copy of the project,
which keeps the built files with their times, so make remakes only what
depends on the patched file: the primitive library's patch remakes every
cell with the grid cells, a synapse patch six blocks, the neuron's four,
row5_hold's one and a model patch the compiled model alone, in 0 to 5 s
(CI run at 469aa52). The other
change is in our own code: the datasheet generator read each LEF pin with a
pattern that held a back reference, which took Tcl up to 5 s an abstract
and 205 s for the datasheet tests. It now reads the pins line by line, and
the six abstracts give the same pins as before.

No bench, step or simulator option was changed, so the spec stage's figures
are those of the same decks. One lever was measured and not taken. The
`.spiceinit` that signoff writes sets ngspice's HSPICE compatibility mode,
in which every point of a DC sweep is solved from scratch, and the points
where an input pair is off then fall back to gmin stepping (60 of 201 in
the supply bench at tt). Switching the mode off inside a bench's control
section after the kit is read, with reltol at 1e-5, took the supply bench
at tt from 9.5 to 2.0 s and crossing from 7.0 to 1.1 s, and moved no
figure by more than 0.14 % of its margin at tt, ss_cold and ff_hot
(`signoff sim` runs on the tree of 01f3ed4). It relies on how ngspice 45
re-reads that flag, which its manual does not state, and the run is under
its target without it, so a later step that needs time can take it with
its own before-and-after table.

The steps still to come keep to these allowances (the plan's section
"Budget of a CI run"). Each estimate takes its unit costs from the profile
at 469aa52: the row5 bench costs 17 s of one core a corner, the pattern
bench on row5_hold 17 s, a fault on a twin at one corner 9 to 61 s, and
DRC, LVS and extraction of one more small cell a few seconds beside the
spec stage.

| Step | Allowance | What it adds to CI | Estimate on two cores |
|---|---|---|---|
| latch-up taps (landed, 0c4d2eb) | 1 min | three more grid sets in DRC, LVS, extraction and the ring check, and generator tests | about 0.5 min measured: fault stage 22 s, own tests 4 s and build 2 s more than at 368eb69, with DRC 23 s and LVS and extraction 7 s more beside the spec stage |
| corner-crossing study (landed, aa8d1f5) | none (outside CI) | the stretch row weight_droop_low_supply, two retention runs at 3.0 V, and the crossings table's tests | about 0.2 min: two retention runs cost about 25 s of one core, and the 23 tests under a second |
| neuron16 and row16 | 4 min | two cells in DRC, LVS and extraction, and the row16 DC bench at 11 corners, about three times the row5 bench (51 s a corner) | about 4.9 min, so the row bench must get faster (the compatibility lever above, or fewer operating points from scratch) or run fewer corners with a reason before it lands |
| refresh16 | 5 min | the sequencer's 34-slot transient at 11 corners, and two faults on twin rows at one corner | within 5 min if the transient costs 40 s of one core a corner or less and each fault 60 s or less |
| column16 | 7 min | extraction of the column, its pattern bench at three corners (16 tiles and 34 slots against 5 tiles and 81 us, about 190 s a corner), and two faults on a short pattern at one corner | about 6.5 min |
| tanh neuron | 3 min | the stage's DC sweep at 11 corners, its zero over 40 samples at 11 corners (440 runs, about 0.5 s each), row16_tanh at three corners (about 51 s each) and two faults on twin rows | about 3.8 min, so its Monte Carlo or the row bench must get faster before it lands |

With these steps at their allowances the run would take about 43 minutes
on two cores, and at the estimates about 44, inside the plan's 50 and the
statement's 60.

The LEF abstracts are written by Magic's `lef write -hide`. Each pin is the
labelled piece of its port (1 um at the left end of a rail, the top end of a
riser), and every other shape is an obstruction. signoff's lef check holds
each abstract to its layout, and its rebuilt check holds lef/ equal to what
`make lef` writes from the layout just built, so a layout change without new
abstracts fails. weight_hold's abstract is 28.05 um high against its 27.89 um
tile, because the metal-2 end of its WE pin reaches 0.16 um below the tile,
and row5_hold's is 55.94 um for the same reason.

The datasheet is typed out from a whole sign-off run at c292a24 on eight
cores (`signoff run signoff/otanps.toml`, 8 min 24 s), the first with the
row weight_droop_low_supply; the page before came from the CI run at
469aa52. `make datasheet-check` types it out again after each CI
sign-off run and fails when the committed page lists other rows, limits,
units, statuses, blocks or pins, so a new row or a figure that crosses its
limit needs a new page from a whole run. The measured numbers are not
compared: the run at 8cbf068 and the CI run at ac04448, of the same layout
and benches, printed 42 of 9043 values apart, most in the last digit, and the
hold cell's droop at tt by up to 3.5 uV (0.6581 against 0.6546 mV), which
moved three lines of the page. The two efficiency goals,
2 f-3dB per synapse power and per synapse area, were 101.2 MCPS/mW and 1767
MCPS/mm2 in the run at 8cbf068 and again at 299eea9 from the worst bandwidth (1.839 MHz, ss_hot) and the
worst supply current (11.01 uA, ff_cold), and the page gives 162.4 MCPS/mW
and 2056 MCPS/mm2 at tt. The translinear multiplier of "Low Power Design
Techniques and Neural Applications: translinear primitive cells" reports
740 MCPS/mW and 133 MCPS/mm2, so our tile is 4.6 to 7.3 times less
efficient in power and 13 to 15 times denser.

The spec rows of the multiplier are held on its extracted netlist, with
resistance and capacitance, at every corner. Two own binding rows hold the
quadrant sign and the full scale at fs_hot and ss_hot with the supply at
3.0 and 3.6 V, where the ten-device weight stage failed. The synapse is the
twelve-device stage, and the ten-device tile stays in the library as
synapse10, checked in DRC, LVS and extraction and measured by the replica
bench. The published steering is kept as a schematic-level comparison and
is measured by stretch rows. The stretch rows bilinear_error (29.97 % at
sf_cold against 10 %) and replica_ratio (1.002 on synapse10 at fs_hot
against 1.2) are measured and missed, and stay in signoff/pending as unmet
with the studies behind them. The pattern rows pattern_read and
pattern_full_scale and the own binding row pattern_write_level are held on
the extracted row5_hold at every corner (page "Row with hold cells").

The Verilog-A models (page "Verilog-A model") are held to the layout in
every CI run. The own binding row model_error holds one synapse model on one
neuron model against the extracted multiplier over the bilinear grid, at
every corner and at 3.0, 3.3 and 3.6 V, within 5 % of full scale. Its worst
was 4.26 % (ff_cold, 3.6 V) in `signoff sim signoff/otanps.toml model --at
vdd=3.0,3.3,3.6` on the tree of commit 9f45668. Five models on one neuron
model miss the extracted row5 by 2.28 % at worst (model_row5_error, at tt,
sf_hot and ff_cold). Sixteen miss the schematic row16 by 4.56 % (tt) and
4.29 % (sf_hot) (model_row16_error, a stretch row because row16 has no
layout), where the row gives 0.579 and 0.348 of sixteen times one synapse. `make model-benchmark` with the tree of commit 39b8535, each
deck on one core while CI ran on two others, ran the row bench's 24
operating points in 10.16 s on the extracted row5 and in 0.04 s on five
synapse models and one neuron model: 254 times faster, loading included,
shortest of three runs each. A 16 x 16 array of synapse models on 16 neuron
models ran a 41-point DC sweep of one column's Vin in 0.15 s.
model/example.sp is a deck to copy.

signoff refuses to extract a layout whose ports are shorted, so the fault
that shorts VIN to VREF cannot reach the full-scale row there. That fault's
full-scale entry stays open as a 'tool:' row in signoff/pending, and
`make fullscale-check` stands in for it.

### Corner-crossing study

`make -j4 crossings` at 104fa6e took 8 min 35 s on eight cores with nothing
else running (57 min of one core in all, `time` of the make). It made 34
`signoff sim` calls, two at each of the 17 crossings, four at a time on two
cores each, and each call extracts its cells again. The study found every
binding row met at every crossing except the supply current at 3.6 V and
-40 C with a fast nfet (13.96 uA at ff, 12.47 uA at fs), with the stretch
zero crossing at 1.7055 V at ff -40 C, 3.6 V. Both stay in signoff/pending
with the candidate that would mend them (page "Corner-crossing study"). The
hold cell's droop at 3.0 V, mended by keeping the benches' levels at VDD or
below, is kept in CI as the stretch row weight_droop_low_supply.
