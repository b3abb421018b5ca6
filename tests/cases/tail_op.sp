net current of the weight stage into T at full weight, for the sizing model test

* The test writes tt_models.spice into the run folder from PDK_ROOT, and puts
* the project root on the sourcepath for the netlists.
.include tt_models.spice
.include netlist/synapse.spice

.param vt = 0.6
Xsynapse VDD VSS VW VIN VREF A B C synapse
Vdd VDD 0 3.3
Vss VSS 0 0
Vw VW 0 3.3
Vin VIN 0 1.65
Vref VREF 0 1.65

* T is held by its flattened name, which ngspice gives the internal node of
* the instance. The pair drains sit at T too, so the pairs carry nothing and
* the source takes exactly what the weight stage puts into T.
Vt xsynapse.t 0 {vt}
Va A 0 {vt}
Vb B 0 {vt}
Vc C 0 {vt}

.control
op
let net = i(vt)
let d = v(xsynapse.d)
echo "net_a = $&net"
echo "d_v = $&d"
.endc

.end
