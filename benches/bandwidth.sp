small-signal bandwidth from Vin to Iout with the weight at either end of its range

Xdut VDD VSS VW VINR VREFR OUT multiplier
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vw VW 0 3.3
Vin VIN 0 dc 1.65 ac 1
Vref VREF 0 1.65
Rin VIN VINR 10k
Rref VREF VREFR 10k
Vout OUT 0 1.65

.control
* The -3 dB level is taken from the first point, 100 Hz, and the first fall
* through it is measured. When the response never falls that far, meas fails
* and the echo that uses it is an error, so the run is void and no value is
* printed. A low end that moves more than 0.1 dB by 1 kHz is not flat, so it
* gets an unreachable level and fails the same way. Each ac run makes a new
* plot, so a failed point cannot read the measure of the point before it.
foreach weight 3.3 0
  alter vw dc = $weight
  foreach input 1.60 1.65 1.70
    alter vin dc = $input
    ac dec 50 100 10g
    let gain_db = db(i(vout))
    let level = gain_db[0] - 3
    set level = "$&level"
    let droop = abs(gain_db[0] - gain_db[50])
    if droop > 0.1
      set level = 1000
    end
    meas ac f3db when gain_db=$level fall=1
    let f3db_mhz = f3db/1e6
    echo "f3db_mhz = $&f3db_mhz"
    echo "pole: $weight $input $&f3db_mhz"
  end
end
.endc

.end
