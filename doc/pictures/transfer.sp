Transfer curves of the multiplier, Iout against Vw and against Vin

Xdut VDD VSS VW VINR VREFR OUT multiplier
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vw VW 0 0
Vin VIN 0 1.65
Vref VREF 0 1.65
Rin VIN VINR 10k
Rref VREF VREFR 10k
Vout OUT 0 1.65

.control
* Iout against Vw, one curve a Vin of the bilinear grid
foreach input 1.55 1.60 1.65 1.70 1.75
  alter vin dc = $input
  dc vw 0 3.3 0.05
  let iout = i(vout)
  let sweep = v(vw)
  let point = 0
  while point < length(iout)
    let value = iout[point]
    let level = sweep[point]
    echo "vw_curve: $input $&level $&value"
    let point = point + 1
  end
end

* Iout against Vin, one curve a Vw
alter vin dc = 1.65
foreach weight 0 0.825 1.65 2.475 3.3
  alter vw dc = $weight
  dc vin 1.55 1.75 0.005
  let iout = i(vout)
  let sweep = v(vin)
  let point = 0
  while point < length(iout)
    let value = iout[point]
    let level = sweep[point]
    echo "vin_curve: $weight $&level $&value"
    let point = point + 1
  end
end
.endc

.end
