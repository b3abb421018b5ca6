full-scale output at the four corners of the input square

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
* Iout leaves OUT into the summing node, so it is the current into Vout.
* Each value is Iout times the sign of (Vw - Vref)(Vin - Vref).
foreach weight 0 3.3
  alter vw dc = $weight
  foreach input 1.55 1.75
    alter vin dc = $input
    op
    let product = ($weight - 1.65)*($input - 1.65)
    let signed = product/abs(product)*i(vout)*1e6
    echo "signed_iout_ua = $&signed"
  end
end
.endc

.end
