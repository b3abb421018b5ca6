leakage of the open switch of the hold cell at sf and 85 C, for the hand check of droop

* The test writes sf_models.spice into the run folder from PDK_ROOT, and puts
* the project root on the sourcepath for the netlists. VW is held at the
* stored level of 3.0 V by a source, with WE low and WBL parked at 0 V, as in
* the retention bench's case of the largest droop.
.include sf_models.spice
.include netlist/synapse.spice
.include netlist/neuron.spice
.include netlist/multiplier.spice
.include netlist/weight_hold.spice
.temp 85

Xhold VDD VSS WBL WE VW weight_hold
Xload VDD VSS VW VINR VREFR OUT multiplier
Vdd VDD 0 3.3
Vss VSS 0 0
Vin VIN 0 1.65
Vref VREF 0 1.65
Rin VIN VINR 10k
Rref VREF VREFR 10k
Vout OUT 0 1.65
Vwe WE 0 0
Vwbl WBL 0 0
Vheld VW 0 3.0

* the retention bench's gmin, so that both see the same leakage
.options gmin=1e-15

.control
op
* The current that leaves the source into VW is what the held node loses.
let leak = -i(vheld)
echo "leak_a = $&leak"
.endc

.end
