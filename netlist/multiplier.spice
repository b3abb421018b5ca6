* multiplier: one synapse on one neuron, OUT is wire C
.subckt multiplier VDD VSS VW VIN VREF OUT
Xsynapse VDD VSS VW VIN VREF A B OUT synapse
Xneuron VDD VSS A B OUT neuron
.ends multiplier
