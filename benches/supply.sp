supply current of one synapse on its neuron over the whole weight range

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
* Vw from 0 to 3.3 V in 50 mV steps, at three inputs
foreach vin 1.55 1.65 1.75
  alter vin dc = $vin
  dc vw 0 3.3 0.05
  let idd = -i(vdd)*1e6
  let point = 0
  while point < length(idd)
    let value = idd[point]
    echo "idd_ua = $&value"
    let point = point + 1
  end
end
.endc

.end
