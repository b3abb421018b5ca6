neuron and pair headroom in the five-synapse row at full scale (schematic, device probes)

* Run by: signoff sim study/row5/headroom.toml headroom --schematic
* Devices are renumbered after extraction, so the probes need the schematic.
* The five VIN ports share one source; they drive gates only, so one 10 kOhm
* resistor drops what five would (nothing in DC).
Xrow VDD VSS VW VW VW VW VW RIN RIN RIN RIN RIN RREF OUT row5
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vw VW 0 3.3
Vin VIN 0 1.75
Vref VREF 0 1.65
Rin VIN RIN 10k
Rref VREF RREF 10k
Vout OUT 0 1.65

.control
* Margin = |vds| - |vdsat| of a device, each at the full-scale point where
* its side carries the row's whole current: the N side (M4 into A, the pfet
* mirror M6/M7) at Vw = 3.3 V, the P side (M14 into B, the nfet mirror
* M15/M16) at Vw = 0 V, both at Vin = 1.75 V.
alter vw dc = 3.3
op
let mirror_ua = 4e6*abs(@m.xrow.xneuron.xm6a.msky130_fd_pr__pfet_g5v0d10v5[id])
let m7_margin = abs(@m.xrow.xneuron.xm7a.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xrow.xneuron.xm7a.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let m4_margin = abs(@m.xrow.xsynapse1.xm4.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xrow.xsynapse1.xm4.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let vsg = 3.3 - v(xrow.a)
echo "n side: M6 $&mirror_ua uA, VSG $&vsg V, A $&v(xrow.a) V, T1 $&v(xrow.xsynapse1.t) V"
echo "n_mirror_ua = $&mirror_ua"
echo "m7_margin_v = $&m7_margin"
echo "m4_margin_v = $&m4_margin"
alter vw dc = 0
op
let mirror_ua = 4e6*abs(@m.xrow.xneuron.xm15a.msky130_fd_pr__nfet_g5v0d10v5[id])
let m16_margin = abs(@m.xrow.xneuron.xm16a.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xrow.xneuron.xm16a.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let m14_margin = abs(@m.xrow.xsynapse1.xm14.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xrow.xsynapse1.xm14.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "p side: M15 $&mirror_ua uA, VGS $&v(xrow.b) V, T1 $&v(xrow.xsynapse1.t) V"
echo "p_mirror_ua = $&mirror_ua"
echo "m16_margin_v = $&m16_margin"
echo "m14_margin_v = $&m14_margin"
.endc

.end
