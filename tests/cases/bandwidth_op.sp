multiplier mirror poles at both ends of the weight range, for the hand estimate of bandwidth

* The test writes tt_models.spice into the run folder from PDK_ROOT, and puts
* the project root on the sourcepath for the netlists.
.include tt_models.spice
.include netlist/synapse.spice
.include netlist/neuron.spice
.include netlist/multiplier.spice

Xdut VDD VSS VW VINR VREFR OUT multiplier
Vdd VDD 0 3.3
Vss VSS 0 0
Vw VW 0 3.3
Vin VIN 0 dc 1.65 ac 1
Vref VREF 0 1.65
Rin VIN VINR 10k
Rref VREF VREFR 10k
Vout OUT 0 1.65

.control
* Whole-mirror values are four times one finger. The node capacitance is the
* cgg of the four diode fingers and the four output fingers. The diode's own
* cgd joins its gate to its drain, both on the node, but in saturation it is
* a few aF against 66 fF of cgg, so it is left in.

* Vw = 3.3 V, N pair into node A, mirror M6/M7
alter vw dc = 3.3
op
let id_a = 4*@m.xdut.xneuron.xm6a.msky130_fd_pr__pfet_g5v0d10v5[id]
let gm_a = 4*@m.xdut.xneuron.xm6a.msky130_fd_pr__pfet_g5v0d10v5[gm]
let cgg_diode_a = 4*@m.xdut.xneuron.xm6a.msky130_fd_pr__pfet_g5v0d10v5[cgg]
let cgg_output_a = 4*@m.xdut.xneuron.xm7a.msky130_fd_pr__pfet_g5v0d10v5[cgg]
let c_a = cgg_diode_a + cgg_output_a
echo "id_a = $&id_a"
echo "gm_a = $&gm_a"
echo "c_a = $&c_a"
ac dec 50 100 10g
let gain_db = db(i(vout))
let level = gain_db[0] - 3
set level = "$&level"
meas ac f3db when gain_db=$level fall=1
let f3db_a_mhz = f3db/1e6
echo "f3db_a_mhz = $&f3db_a_mhz"

* Vw = 0 V, P pair into node B, mirror M15/M16
alter vw dc = 0
op
let id_b = 4*@m.xdut.xneuron.xm15a.msky130_fd_pr__nfet_g5v0d10v5[id]
let gm_b = 4*@m.xdut.xneuron.xm15a.msky130_fd_pr__nfet_g5v0d10v5[gm]
let cgg_diode_b = 4*@m.xdut.xneuron.xm15a.msky130_fd_pr__nfet_g5v0d10v5[cgg]
let cgg_output_b = 4*@m.xdut.xneuron.xm16a.msky130_fd_pr__nfet_g5v0d10v5[cgg]
let c_b = cgg_diode_b + cgg_output_b
echo "id_b = $&id_b"
echo "gm_b = $&gm_b"
echo "c_b = $&c_b"
ac dec 50 100 10g
let gain_db = db(i(vout))
let level = gain_db[0] - 3
set level = "$&level"
meas ac f3db when gain_db=$level fall=1
let f3db_b_mhz = f3db/1e6
echo "f3db_b_mhz = $&f3db_b_mhz"
.endc

.end
