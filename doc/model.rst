Verilog-A model
===============

Users of the library simulate arrays of tens to hundreds of synapses, where
extracted multipliers are far too slow. The Verilog-A model stands in for the
layout there, and its error against the extracted cells is checked at every
corner in every CI run (finding U3 of the design review).

The model is split as the layout is:

- ``model/ascot_synapse.va``, module ``ascot_synapse`` (VDD VSS VW VIN VREF A
  B C), drives the input pairs' currents into A, B and C;
- ``model/ascot_neuron.va``, module ``ascot_neuron`` (VDD VSS A B C), mirrors
  them onto C with its own diode voltages and headroom.

``make model`` compiles both with OpenVAF into build/model. signoff loads
them through ``[spice] osdi``. ``model/ascot_params.spice`` holds one
``.model`` card for each model at every corner (``ascot_synapse_tt``,
``ascot_neuron_ss_hot`` and so on), with a subcircuit
``ascot_multiplier_CORNER`` of one synapse on one neuron.
``model/example.sp`` is a deck that a user can copy: it loads the two
models, takes the tt cards and sweeps the weight.

The law
-------

The law is the tile's own circuit, cut down to one long-channel EKV
transistor for each device group:

.. code-block:: text

   I = 2 n beta UT^2 [F((vp - vs)/UT) - F((vp - vd)/UT)],
   vp = (vg - vth + sigma (vd - vs)) / n,   F(x) = ln^2(1 + exp(x/2))

All voltages are taken from the bulk, and the pfets are mirrored about VDD.
In the synapse the groups are:

- the nfet string M1 (gate VW) and its replica M2 (gate VREF);
- the pfet string M8 and its replica M3;
- the mirrors M9/M10, which return M2's current into T, and M11/M12, which
  take M3's out of it;
- the N-input pair M4/M5 (drains A and C);
- the P-input pair M13/M14 (drains C and B).

Each replica's drain sits on its mirror's diode voltage. The tail T is an
internal unknown that the simulator solves by Kirchhoff's current law. To
start Newton's iterations near the answer, T is written as an estimate (a
threshold below Vin when the nfet string wins, a threshold above it when the
pfet string wins) plus an internal node. In the neuron, M6/M7 and M15/M16
are each one such pair, diode and output.

The law gives, from the circuit itself:

- the two unequal halves: the nfet and pfet strings and pairs have their own
  parameters;
- the compression near the rails: the strings go into triode as T nears a
  rail, and M10 and M12 lose their headroom;
- the input pairs' compression (the EKV pair);
- the zero crossing, which is set by the balance of the strings against their
  replicas and by the DIBL of the mirrors.

Because the pairs' drains are A and B and the neuron's diodes set those
voltages, N synapse models on one neuron model compress as N synapses on
one neuron do. At full-scale weight the summed current pulls A down until M4
loses its drain headroom, and M7 loses its own against C. The supply current
is the sum of the branches from VDD. Each input has a capacitance to VSS
(``cw``, ``cin``, ``cref``). Each neuron diode node has one (``ca`` on A,
``cb`` on B), which sets the model's pole.

Why this law. The bilinear product g (Vw - Vref)(Vin - Vref) misses the
extracted grid by 25 to 34 % of full scale (bilinear bench, tt at 3.0 to 3.6
V, ``signoff sim signoff/otanps.toml bilinear --corner tt --at
vdd=3.0,3.3,3.6`` run while the model was made), five times the 5 % that the
model must hold. A table of the grid would hold the single tile, but it says
nothing about a row. Sixteen synapses on today's neuron give 0.35 to 0.83 of
sixteen times one synapse at Vw = 3.3 V and Vin = 1.75 V (schematic runs of
``study/model/compression.sp``), and that loss comes from the pairs' drain
headroom against the neuron's diode voltage. Only a law that carries T, A and
B can give it. The EKV form covers weak to strong inversion and the triode
region in one smooth expression, so the same equations serve the fit in Tcl
and the compiled model.

Outside 3.0 to 3.6 V the models print a warning through ``$warning`` at the
start of each analysis. ngspice shows it as ``OSDI(debug) nsyn: ascot_synapse:
supply 3.7 V is outside the fitted 3 to 3.6 V``, and the model runs on. A
supply still at 0 V, as in the first iteration of an operating point, is not
warned of. OpenVAF also compiles ``$fatal``, which stops the operating
point. It was not taken: a supply ramp or ngspice's source stepping passes
through low supplies and would stop runs that end inside the range.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Parameter
     - Meaning
   * - ``wl1 wl8 wl9 wl11 wl4 wl13``
     - width over length of each group, from ``netlist/otanps_sizes.spice``
       (strings as one device, mirrors and pairs as drawn); not fitted
   * - ``vtn nn kpn``, ``vtp np kpp``
     - threshold, slope factor and transconductance of the nfet and pfet
       groups; the mirrors use them as they are
   * - ``dvt1 k1``, ``dvt8 k8``
     - the strings' threshold shift and transconductance factor
   * - ``dvt4 dvt13``
     - the input pairs' threshold shifts: their sources sit on T, a volt from
       the bulk
   * - ``sgn sgp sg1 sg8 sg9 sg11``
     - DIBL of the pairs, the strings and the mirrors (threshold fall per volt
       of drain-source voltage)
   * - ``cw cin cref``
     - capacitances of VW, VIN and VREF to VSS
   * - ``vddmin vddmax``
     - the supply range of the fit, 3.0 and 3.6 V
   * - neuron ``vtp np kpp sgp``, ``vtn nn kpn sgn``, ``wlp wln``
     - the pfet mirror M6/M7 and the nfet mirror M15/M16
   * - neuron ``ca cb``
     - capacitances of A (to VDD) and B (to VSS)

The fit
-------

``make model-data`` runs three benches on the extracted cells with
``signoff sim`` at every corner and at 3.0, 3.3 and 3.6 V. It copies their
logs to build/model/data:

- the bilinear bench prints each grid point's output (``grid:``) and its
  tail, neuron inputs and supply current (``node:``). It also prints the
  input capacitances at full-scale weight and Vin = Vref (``cap:``). At
  Vw = Vref the tail has no set level, and VREF's reading there is not a
  capacitance;
- the neuron bench sweeps each mirror from 0.5 to 70 uA (``sweep:``);
- the bandwidth bench prints each -3 dB point (``pole:``).

``make model-fit`` then runs ``model/fit.tcl`` for each corner, six at a time,
and joins the cards into ``model/ascot_params.spice``. The file's first line
says that it was generated.

- **Synapse.** Levenberg-Marquardt fits the 18 synapse parameters on all
  three supplies at once. It fits the output current, in parts of each
  supply's full scale, and the supply current (weight 0.5). It also fits the
  tail voltage (weight 0.1 per 0.1 V), but only where the output is over 20
  % of full scale: near the zero crossing T moves by volts for picoamperes.
  At each point T is solved as the model solves it, by Newton's method inside
  a bracket, from the tail that the run read.
- **Start.** tt starts from a built-in guess. Every other corner starts both
  from that guess and from tt's card, and keeps the better fit.
- **Neuron.** Each mirror is fitted on its diode's current at the measured
  diode voltage and on its output current. Points where the source drove the
  diode's node past 0.2 V of the far rail are left out.
- **Pole.** The pair's other device reaches C at once, while the mirrored
  current goes through the diode's pole, so the output goes as
  (2 + s/p)/(1 + s/p) and falls 3 dB at the square root of 2 times p. Each
  diode node's capacitance puts that point at the -3 dB point measured at
  3.3 V and Vin = Vref.

The law's largest miss on its own grid, which the fit writes as a comment
under each corner's cards, is 2.5 to 4.3 % of full scale (largest at
ff_cold).

Three forms of the fit were tried before this one:

1. **Tail weighted 2 per 0.1 V.** The synapse law had 16 parameters (no
   pair threshold shifts), with the tail weighted 2 per 0.1 V at every
   point. The largest misses were 19 % (tt), 21 % (ff_cold) and 56 %
   (sf_cold): Levenberg-Marquardt stopped where the tail's misses near the
   crossing outweighed the output.
2. **Tail not fitted.** The same law with the tail weight at 0 fitted the
   output within 2.4 to 4.3 % at all 11 corners. But its T at full-scale
   weight was 0.2 V under the extracted one (0.45 against 0.66 V at tt), so
   M4 kept 0.2 V too much headroom. Sixteen synapse models then missed the
   schematic row by 32 % of its full scale at tt. The model gave 33.4 uA
   where the row gives 21.2 uA at Vw = 3.3 V, Vin = 1.75 V.
3. **Tail weighted lightly.** Still without pair threshold shifts, the tail
   was weighted 0.02 per 0.1 V at every point, and 0.2 only where the output
   was over 20 % of full scale. The largest misses at ff_cold were 6.0 % and
   5.7 %: the 16-parameter law cannot place T and the output together.

The shipped law adds the pairs' threshold shifts ``dvt4`` and ``dvt13``. In
trial fits at six corners (tt and the five cold corners) it put T within 4 mV
of the extracted tail at Vw = 3.3 V and Vin = 1.75 V, and the output within
4.3 %.

Error against the extracted cells
---------------------------------

The bench ``benches/model.sp`` runs the extracted multiplier and one model
set for each corner's cards side by side. The sets run on the same VW and Vin
sources, each with its own supply, 10 kOhm input resistors and output
source. The post script ``checks/model.tcl`` keeps the set of the corner
that the run is at. It prints three figures:

- ``model.error_pct``: the largest miss of the output over the bilinear grid,
  in percent of the extracted full scale;
- ``model.supply_error_pct``: the supply current's largest miss, in percent
  of the extracted largest;
- ``model.f3db_error_pct``: 100 (f_model / f_extracted - 1) at Vw = 3.3 and
  0 V.

The figures below come from ``signoff sim signoff/otanps.toml model --at
vdd=3.0,3.3,3.6`` on the tree of commit 9f45668. The own binding row
``model_error`` (5 % at most, every corner, at 3.0, 3.3 and 3.6 V) holds
them in every CI run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output miss at 3.0 / 3.3 / 3.6 V (%)
     - Supply current miss, largest (%)
     - -3 dB miss (%)
   * - tt
     - 2.91 / 1.69 / 2.70
     - 3.19
     - -8.5 to +10.8
   * - tt_cold
     - 2.95 / 1.92 / 2.91
     - 3.35
     - -8.6 to +10.2
   * - tt_hot
     - 3.39 / 2.22 / 2.64
     - 2.77
     - -8.0 to +10.9
   * - ss_cold
     - 2.01 / 1.90 / 2.98
     - 3.11
     - -8.1 to +11.4
   * - ss_hot
     - 2.51 / 1.76 / 2.02
     - 3.46
     - -7.6 to +11.9
   * - ff_cold
     - 4.14 / 2.35 / 4.26
     - 4.33
     - -9.1 to +9.1
   * - ff_hot
     - 3.46 / 1.83 / 3.84
     - 2.56
     - -8.4 to +10.3
   * - sf_cold
     - 2.91 / 2.10 / 2.90
     - 3.60
     - -8.4 to +10.8
   * - sf_hot
     - 3.31 / 2.30 / 2.53
     - 2.89
     - -8.1 to +11.6
   * - fs_cold
     - 2.68 / 1.98 / 2.91
     - 3.82
     - -8.7 to +9.5
   * - fs_hot
     - 2.96 / 1.88 / 2.83
     - 3.17
     - -8.1 to +10.5

The worst output miss is 4.26 % at ff_cold and 3.6 V. The model's -3 dB
point falls within 12 % of the extracted multiplier's. The model has one
pole a side, and the layout has more, which the fit puts at one point: Vin =
Vref and 3.3 V. The worst supply current miss is 4.3 % (ff_cold, 3.0 V).

Rows of synapses:

- **Five synapses.** ``benches/model_row5.sp`` holds five synapse models on
  one neuron model against the extracted row5. It uses the row bench's
  points: every Vw at 0 or 3.3 V, with every Vin at 1.55 or 1.75 V and then
  each synapse driven alone. The own binding row ``model_row5_error`` (5 %
  of the row's full scale) runs at tt, sf_hot and ff_cold, for the reason
  given in its ``reason``. Largest misses: 1.66 % (tt), 1.46 % (sf_hot) and
  2.28 % (ff_cold) (``signoff sim signoff/otanps.toml model_row5``, same
  tree).
- **Sixteen synapses.** ``benches/model_row16.sp`` holds sixteen on one
  neuron model against the schematic ``row16``, which ``netlist/row5.tcl
  row16`` types out. It runs every Vw at 0, 0.9, 2.4 and 3.3 V with every Vin
  at 1.55, 1.60, 1.70 and 1.75 V. The own row ``model_row16_error`` (5 %)
  runs at tt and at sf_hot, where the neuron compresses most. It is a
  stretch row, printed and gating nothing: row16 has no layout, and signoff
  holds a binding row only on a layout (the first CI run at 2be9d15 failed
  it as binding with "row16 has no layout yet; met on the schematic"). Largest misses: 4.56 % at tt and 4.29 % at sf_hot, both
  at Vw = 3.3 V and Vin = 1.75 V. At tt there the row gives 21.2 uA and the
  model 22.9 uA, against 36.5 uA for sixteen single synapses.

Checks and tests:

- **Hand check.** ``tests/model_hand.test`` works the output at Vw = 3.3 V,
  Vin = 1.75 V, 3.3 V and tt from the tt cards with the fit's own equations
  (tail by Newton's method, A and B from the neuron's diodes by bisection,
  repeated until they settle). It compares that with ngspice running the
  compiled models. Both give 2.2716 uA, a ratio of 1.00000. A second point
  (Vw = 0, Vin = 1.55 V, ss_hot, 3.0 V) agrees within 1 % once the deck runs
  at the corner's 85 C.
- **Faults.** ``model_input_sign_swapped`` reflects Vin about VREF in the
  synapse model. ``model_gain_doubled`` doubles every current of its weight
  stage, and with it the tail and the output. Each must fail a twin of
  model_error (the same bench, figure and limit) at the point where it
  missed by the least in the fault runs at 01f3ed4, so that it reruns one
  model run and not 33: ``model_error_twin_fs_cold`` (fs_cold, 3.0 V,
  188.50 %) for the swapped sign and ``model_error_twin_ff_cold`` (ff_cold,
  3.6 V, 60.36 %) for the doubled gain.
- **Fit and post script.** ``tests/model_fit.test`` holds the fit: a grid
  made from a known law gives four of its parameters back. A missing,
  doubled or garbled grid line, a missing node line and a point off the grid
  each stop it, and so do a missing capacitance, pole or mirror side and a
  garbled card. It also covers a miss of 5.01 % and two unequal misses in
  both orders. ``tests/model_check.test`` holds the post script in the same
  way.

Convergence and speed
---------------------

An operating point of the models starts from zero like any other. Without
a starting guess for the neuron's inputs, ngspice needs gmin stepping at
some points of some corners. With one synapse on one neuron this happened
at 6 of 66 corner, weight and input points (Vw = 0, 1.65 and 3.3 V, Vin =
1.55 and 1.75 V). With ``.nodeset v(A)=2.0 v(B)=1.0`` it happened at none
of the 24 points tried at the six corners that had failed. DC sweeps go on
from the point before.

The extracted multiplier and row5 need the same guesses on their A and B.
Without them, the bilinear grid of one run logs 56 gmin steppings and the
model bench 66. In a deck with an extracted cell, every stepping repeats the
cell's solution. The model benches therefore start every set's A and B, and
the extracted cell's, with ``.nodeset``. A guess only starts the
iterations: the figures at tt were the same to the printed digits.

One run of the model bench at tt and 3.3 V took 12.3 s of one core with the
guesses and 16.3 s without. The row5 bench took 19.0 s, against 9.5 s for
the extracted row5 alone and 47 s with neither the guesses nor the tail's
estimate.

Two other remedies were tried:

- **The tail's estimate.** Starting the tail from an estimate (see the law)
  cut the failing points of the synapse alone to none.
- **Limiting.** ``$limit`` with ``pnjlim`` on A and B, tried without the
  estimate, left 7 of 24 points stepping at six corners, against 10 without
  it. With the estimate it changed nothing, and it was not kept.

``make model-benchmark`` times the row bench's points on the extracted row5
and on five models in one session, each on one core, and a 16 x 16 array of
models. The figures are in the README's notes.

Where the model must not be trusted
-----------------------------------

- **VW outside 0 to 3.3 V, VIN outside 1.55 to 1.75 V.** The fit saw only
  the bilinear grid. VREF was held at 1.65 V, and C, the output, at 1.65 V:
  a neuron output that moves is outside the fit.
- **Supply outside 3.0 to 3.6 V.** The models warn and run on.
- **Temperatures other than the corner's.** Each card was fitted at its
  corner's temperature, and the models use the simulator's temperature for
  UT only. Give the deck the corner's ``.temp`` (27 C for tt, -40 C for
  _cold, 85 C for _hot).
- **A neuron other than today's.** The neuron cards are fitted to today's
  four-finger 3/12 mirrors. Sixteen synapses are checked against the
  schematic row only, not against an extracted one; and a larger array on
  one neuron, or a resized neuron16, is outside the fit.
- **Mismatch, noise, and large-signal dynamics beyond one pole a side.** The
  models have none of these. Their -3 dB point is within 12 % of the
  extracted multiplier's at Vin = Vref; at other inputs it is not checked.
- **A layout change.** Any change to the synapse, neuron or sizing needs
  ``make model-data model-fit``; ``model_error`` fails CI until the cards
  are fitted again.
