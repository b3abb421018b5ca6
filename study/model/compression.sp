sixteen synapses on one neuron against sixteen times one synapse on its own

* The schematic row16 and the schematic multiplier, every weight and input
* alike, at the four corners of the input square. ratio is the row's output
* over sixteen times the multiplier's; the corner with the least ratio at
* Vw = 3.3 V, Vin = 1.75 V is where the neuron compresses most.
Xrow VDD VSS W W W W W W W W W W W W W W W W RIN1 RIN2 RIN3 RIN4 RIN5 RIN6 RIN7 RIN8 RIN9 RIN10 RIN11 RIN12 RIN13 RIN14 RIN15 RIN16 RREF OUTR row16
Xdut VDD VSS W RINM RREFM OUTM multiplier
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vw W 0 3.3
Vin I 0 1.75
Vref R 0 1.65
Rin1 I RIN1 10k
Rin2 I RIN2 10k
Rin3 I RIN3 10k
Rin4 I RIN4 10k
Rin5 I RIN5 10k
Rin6 I RIN6 10k
Rin7 I RIN7 10k
Rin8 I RIN8 10k
Rin9 I RIN9 10k
Rin10 I RIN10 10k
Rin11 I RIN11 10k
Rin12 I RIN12 10k
Rin13 I RIN13 10k
Rin14 I RIN14 10k
Rin15 I RIN15 10k
Rin16 I RIN16 10k
Rref R RREF 10k
Rinm I RINM 10k
Rrefm R RREFM 10k
Voutr OUTR 0 1.65
Voutm OUTM 0 1.65

.control
foreach weight 0 3.3
  alter vw dc = $weight
  foreach input 1.55 1.75
    alter vin dc = $input
    op
    let ratio = i(voutr)/(16*i(voutm))
    echo "point vw $weight vin $input row16 $&i(voutr) multiplier $&i(voutm) A $&v(xrow.a) B $&v(xrow.b) T1 $&v(xrow.xsynapse1.t)"
    echo "ratio = $&ratio"
  end
end
.endc

.end
