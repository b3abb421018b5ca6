branch currents of the multiplier at the four full-scale points (schematic, device probes)

* Run by: signoff sim study/weight_stage/currents.toml currents --schematic --corner ff_cold,x_ff_cold_3v6
* Devices are renumbered after extraction, so the probes need the schematic.
Xdut VDD VSS VW VINR VREFR OUT multiplier
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vw VW 0 0
Vin VIN 0 1.75
Vref VREF 0 1.65
Rin VIN VINR 10k
Rref VREF VREFR 10k
Vout OUT 0 1.65

.control
* Strings and replicas are read at one unit, the four-finger mirrors at one finger times four
foreach weight 0 3.3
  foreach input 1.55 1.75
    alter vw dc = $weight
    alter vin dc = $input
    op
    let supply = -1e6*i(vdd)
    let i1 = 1e6*abs(@m.xdut.xsynapse.xm1a.msky130_fd_pr__nfet_g5v0d10v5[id])
    let i2 = 1e6*abs(@m.xdut.xsynapse.xm2a.msky130_fd_pr__nfet_g5v0d10v5[id])
    let i3 = 1e6*abs(@m.xdut.xsynapse.xm3a.msky130_fd_pr__pfet_g5v0d10v5[id])
    let i8 = 1e6*abs(@m.xdut.xsynapse.xm8a.msky130_fd_pr__pfet_g5v0d10v5[id])
    let i10 = 4e6*abs(@m.xdut.xsynapse.xm10a.msky130_fd_pr__pfet_g5v0d10v5[id])
    let i12 = 4e6*abs(@m.xdut.xsynapse.xm12a.msky130_fd_pr__nfet_g5v0d10v5[id])
    let i4 = 1e6*abs(@m.xdut.xsynapse.xm4.msky130_fd_pr__nfet_g5v0d10v5[id])
    let i6 = 4e6*abs(@m.xdut.xneuron.xm6a.msky130_fd_pr__pfet_g5v0d10v5[id])
    let i7 = 4e6*abs(@m.xdut.xneuron.xm7a.msky130_fd_pr__pfet_g5v0d10v5[id])
    echo "point vw $weight vin $input supply $&supply I1 $&i1 I2 $&i2 I3 $&i3 I8 $&i8 M10 $&i10 M12 $&i12 M4 $&i4 M6 $&i6 M7 $&i7"
    echo "supply_ua = $&supply"
  end
end
.endc

.end
