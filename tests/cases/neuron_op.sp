neuron mirror operating points for the hand estimate of gain error

* The test writes tt_models.spice into the run folder from PDK_ROOT, and puts
* the project root on the sourcepath for the netlist.
.include tt_models.spice
.include netlist/neuron.spice

Xdut VDD VSS A B C neuron
Vdd VDD 0 3.3
Vss VSS 0 0
Vc C 0 1.65
Ip A 0 0
In VDD B 0

.control
* Whole-device values are four times one finger, because the fingers are identical.
* The kit reports id and vds of a pfet as magnitudes, so one formula serves both sides.

* P side
foreach current 3 15
  let iin = $current*1e-6
  alter ip dc = $&iin
  op
  let id = 4*@m.xdut.xm6a.msky130_fd_pr__pfet_g5v0d10v5[id]
  let gds = 4*@m.xdut.xm7a.msky130_fd_pr__pfet_g5v0d10v5[gds]
  let vds_in = @m.xdut.xm6a.msky130_fd_pr__pfet_g5v0d10v5[vds]
  let vds_out = @m.xdut.xm7a.msky130_fd_pr__pfet_g5v0d10v5[vds]
  let error_pct = 100*(i(vc)/iin - 1)
  echo "id_p$current = $&id"
  echo "gds_p$current = $&gds"
  echo "vds_in_p$current = $&vds_in"
  echo "vds_out_p$current = $&vds_out"
  echo "error_pct_p$current = $&error_pct"
end
alter ip dc = 0

* N side
foreach current 3 15
  let iin = $current*1e-6
  alter in dc = $&iin
  op
  let id = 4*@m.xdut.xm15a.msky130_fd_pr__nfet_g5v0d10v5[id]
  let gds = 4*@m.xdut.xm16a.msky130_fd_pr__nfet_g5v0d10v5[gds]
  let vds_in = @m.xdut.xm15a.msky130_fd_pr__nfet_g5v0d10v5[vds]
  let vds_out = @m.xdut.xm16a.msky130_fd_pr__nfet_g5v0d10v5[vds]
  let error_pct = 100*(-i(vc)/iin - 1)
  echo "id_n$current = $&id"
  echo "gds_n$current = $&gds"
  echo "vds_in_n$current = $&vds_in"
  echo "vds_out_n$current = $&vds_out"
  echo "error_pct_n$current = $&error_pct"
end
.endc

.end
