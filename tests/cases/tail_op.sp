tail current of the synapse at full weight, for the sizing model test

* The test writes tt_models.spice into the run folder from PDK_ROOT, and puts
* the project root on the sourcepath for the netlists.
.include tt_models.spice
.include netlist/synapse.spice
.include netlist/neuron.spice
.include netlist/multiplier.spice

Xdut VDD VSS VW VIN VREF OUT multiplier
Vdd VDD 0 3.3
Vss VSS 0 0
Vw VW 0 3.3
Vin VIN 0 1.65
Vref VREF 0 1.65
Vout OUT 0 1.65

.control
* The N pair carries the whole tail at full weight.
op
let pair = @m.xdut.xsynapse.xm4.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xsynapse.xm5.msky130_fd_pr__nfet_g5v0d10v5[id]
let t = v(xdut.xsynapse.t)
echo "tail_a = $&pair"
echo "t_v = $&t"
.endc

.end
