output over the whole weight range against the best-fit bilinear product

Xdut VDD VSS VW VINR VREFR OUT multiplier
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vw VW 0 0
Vin VIN 0 1.55
Vref VREF 0 1.65
Rin VIN VINR 10k
Rref VREF VREFR 10k
Vout OUT 0 1.65

.control
* Every grid point goes to the log as "grid: VIN VW IOUT", and the post
* script fits g (Vw - Vref)(Vin - Vref) to all of them.
foreach input 1.55 1.60 1.65 1.70 1.75
  alter vin dc = $input
  dc vw 0 3.3 0.1
  let iout = i(vout)
  let weight = v(vw)
  let point = 0
  while point < length(iout)
    let value = iout[point]
    let level = weight[point]
    echo "grid: $input $&level $&value"
    let point = point + 1
  end
end
.endc

.end
