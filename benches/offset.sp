output offset at Vin = Vref with the weight at either end of its range

Xdut VDD VSS VW VINR VREFR OUT multiplier
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vw VW 0 3.3
Vin VIN 0 1.65
Vref VREF 0 1.65
Rin VIN VINR 10k
Rref VREF VREFR 10k
Vout OUT 0 1.65

.control
* Full scale is the mean magnitude at Vin of 1.55 and 1.75 V, taken at the
* same weight, so each offset is in percent of its own side's full scale.
foreach weight 3.3 0
  alter vw dc = $weight
  alter vin dc = 1.55
  op
  let low = abs(i(vout))
  set low = $&low
  alter vin dc = 1.75
  op
  let high = abs(i(vout))
  set high = $&high
  alter vin dc = 1.65
  op
  let offset = 200*i(vout)/($low + $high)
  if $weight > 1.65
    echo "offset_high_pct = $&offset"
  else
    echo "offset_low_pct = $&offset"
  end
end
.endc

.end
