one synapse model on one neuron model: Iout against Vw at three inputs
* A deck to copy. It loads the two compiled models (make model), takes the
* corner's cards from model/ascot_params.spice and sweeps the weight, from
* the project's root:
*   ngspice -b model/example.sp
* For an array, put many Nsyn lines on one neuron's A, B and C, as
* ascot_multiplier_tt in the parameter file does for one. The cards hold
* for VW from 0 to 3.3 V and VDD from 3.0 to 3.6 V on today's neuron only
* (the page "Verilog-A model"). Each corner's cards were fitted at that
* corner's temperature (27 C for tt, -40 C for _cold, 85 C for _hot), so
* give the deck the same .temp.
.temp 27

.include model/ascot_params.spice

* ascot_synapse: VDD VSS VW VIN VREF A B C; ascot_neuron: VDD VSS A B C
Nsyn VDD 0 VW VIN VREF A B OUT ascot_synapse_tt
Nneu VDD 0 A B OUT ascot_neuron_tt
Vdd VDD 0 3.3
Vw VW 0 0
Vin VIN 0 1.75
Vref VREF 0 1.65
Vout OUT 0 1.65
* Starting guesses for the neuron's inputs: without them some operating
* points take gmin stepping (page "Verilog-A model")
.nodeset v(A)=2.0 v(B)=1.0

.control
pre_osdi build/model/ascot_synapse.osdi
pre_osdi build/model/ascot_neuron.osdi
foreach input 1.55 1.65 1.75
  alter vin dc = $input
  dc vw 0 3.3 0.3
  let iout_ua = i(vout)*1e6
  print v(vw) iout_ua
end
.endc

.end
