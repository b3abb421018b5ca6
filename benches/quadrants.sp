sign of the output in all four quadrants, outside the dead band on Vw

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
* Each value is Iout times the sign of (Vw - Vref)(Vin - Vref), less a floor
* of 0.1 nA, so that a dead output or solver noise fails the row.
foreach input 1.55 1.60 1.70 1.75
  alter vin dc = $input
  foreach start 0 1.8
    let stop = $start + 1.5
    dc vw $start $&stop 0.1
    let product = (v(vw) - 1.65)*($input - 1.65)
    let signed = product/abs(product)*i(vout)*1e9 - 0.1
    let point = 0
    while point < length(signed)
      let value = signed[point]
      echo "signed_iout_na = $&value"
      let point = point + 1
    end
  end
end
.endc

.end
