drain currents of the Vw strings M1 and M8 at full gate drive, for the sizing model test

* The test writes tt_models.spice into the run folder from PDK_ROOT, and puts
* the project root on the sourcepath for the netlists.
.include tt_models.spice
.include netlist/synapse.spice

.param vw = 3.3
.param vt = 3.3
Xsynapse VDD VSS VW VIN VREF A B C synapse
Vdd VDD 0 3.3
Vss VSS 0 0
Vw VW 0 {vw}
Vin VIN 0 1.65
Vref VREF 0 1.65
Vt xsynapse.t 0 {vt}
Va A 0 {vt}
Vb B 0 {vt}
Vc C 0 {vt}

* Each string is read at its unit next to T, which carries the whole string current.
.control
op
let current = @m.xsynapse.xm1f.msky130_fd_pr__nfet_g5v0d10v5[id]
echo "m1_saturated = $&current"

alterparam vw = 0
alterparam vt = 0
reset
op
let current = @m.xsynapse.xm8b.msky130_fd_pr__pfet_g5v0d10v5[id]
echo "m8_saturated = $&current"

alterparam vt = 2.7
reset
op
let current = @m.xsynapse.xm8b.msky130_fd_pr__pfet_g5v0d10v5[id]
echo "m8_triode = $&current"
.endc

.end
