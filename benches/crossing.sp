weight at which the output changes sign, at both ends of the input range

Xdut VDD VSS VW VINR VREFR OUT multiplier
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vw VW 0 1.65
Vin VIN 0 1.55
Vref VREF 0 1.65
Rin VIN VINR 10k
Rref VREF VREFR 10k
Vout OUT 0 1.65

.control
* The sweep covers the dead band, 1.50 to 1.80 V, with 50 mV to spare, in
* 5 mV steps read by interpolation. The copy made for the published steering
* sweeps 0.5 to 2.8 V, because its crossing leaves the dead band. The last sign change is taken, so that
* pA of leakage far below the crossing cannot be read as the crossing itself.
foreach input 1.55 1.75
  alter vin dc = $input
  dc vw 1.45 1.85 0.005
  let iout = i(vout)
  meas dc crossing when iout=0 cross=last
  echo "zero_vw_v = $&crossing"
end
.endc

.end
