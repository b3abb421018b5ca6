* multiplier_published: the paper's synapse on our neuron, for comparison only
.subckt multiplier_published VDD VSS VW VIN VREF OUT
Xsynapse VDD VSS VW VIN VREF A B OUT otanps_published
Xneuron VDD VSS A B OUT neuron
.ends multiplier_published
