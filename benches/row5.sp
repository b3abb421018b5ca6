five synapses on one neuron against five times the single synapse

* The row and the multiplier are both extracted; each has its own sources,
* with VIN and VREF through 10 kOhm.
Xrow VDD VSS VW1 VW2 VW3 VW4 VW5 RIN1 RIN2 RIN3 RIN4 RIN5 RREF OUTR row5
Xdut VDDM VSS VWM RINM RREFM OUTM multiplier
Vdd VDD 0 {vdd}
Vddm VDDM 0 {vdd}
Vss VSS 0 0
Vw1 VW1 0 3.3
Vw2 VW2 0 3.3
Vw3 VW3 0 3.3
Vw4 VW4 0 3.3
Vw5 VW5 0 3.3
Vin1 VIN1 0 1.65
Vin2 VIN2 0 1.65
Vin3 VIN3 0 1.65
Vin4 VIN4 0 1.65
Vin5 VIN5 0 1.65
Vref VREF 0 1.65
Rin1 VIN1 RIN1 10k
Rin2 VIN2 RIN2 10k
Rin3 VIN3 RIN3 10k
Rin4 VIN4 RIN4 10k
Rin5 VIN5 RIN5 10k
Rref VREF RREF 10k
Vwm VWM 0 3.3
Vinm VINM 0 1.65
Vrefm VREFM 0 1.65
Rinm VINM RINM 10k
Rrefm VREFM RREFM 10k
Voutr OUTR 0 1.65
Voutm OUTM 0 1.65

.control
* Gain: every Vw and every Vin of the row at one full-scale point, the
* multiplier at the same point; 100 (I_row5 / (5 I_multiplier) - 1).
* At each point the row's supply current is printed per synapse-neuron pair
* (I_row5 / 5) beside the multiplier's, and the neuron's inputs A and B.
foreach weight 0 3.3
  foreach k 1 2 3 4 5
    alter vw$k dc = $weight
  end
  alter vwm dc = $weight
  foreach input 1.55 1.75
    foreach k 1 2 3 4 5
      alter vin$k dc = $input
    end
    alter vinm dc = $input
    op
    let gain = 100*(i(voutr)/(5*i(voutm)) - 1)
    echo "point vw $weight vin $input row5 $&i(voutr) multiplier $&i(voutm)"
    echo "gain_error_pct = $&gain"
    let pair = -1e6*i(vdd)/5
    let single = -1e6*i(vddm)
    echo "supply vw $weight vin $input row5 per pair $&pair multiplier $&single"
    echo "idd_per_pair_ua = $&pair"
    let tail = v(xrow.xsynapse1.t)
    echo "nodes vw $weight vin $input A $&v(xrow.a) B $&v(xrow.b) T1 $&tail"
  end
end

* Position: one synapse of the row driven alone, the others at Vref, every Vw
* at the full-scale point. Each current is taken less its baseline with every
* Vin at Vref, so the other four tiles' offsets are not counted against it:
* 100 ((I_row5 - I_row5,ref) / (I_multiplier - I_multiplier,ref) - 1).
foreach weight 0 3.3
  foreach k 1 2 3 4 5
    alter vw$k dc = $weight
    alter vin$k dc = 1.65
  end
  alter vwm dc = $weight
  alter vinm dc = 1.65
  op
  let pair = -1e6*i(vdd)/5
  let single = -1e6*i(vddm)
  echo "supply vw $weight vin 1.65 row5 per pair $&pair multiplier $&single"
  echo "idd_per_pair_ua = $&pair"
  let base = i(voutr)
  set base_row = $&base
  let base = i(voutm)
  set base_mult = $&base
  foreach k 1 2 3 4 5
    foreach input 1.55 1.75
      alter vin$k dc = $input
      alter vinm dc = $input
      op
      let position = 100*((i(voutr) - $base_row)/(i(voutm) - $base_mult) - 1)
      echo "tile $k vw $weight vin $input"
      echo "position_error_pct = $&position"
    end
    alter vin$k dc = 1.65
  end
end
.endc

.end
