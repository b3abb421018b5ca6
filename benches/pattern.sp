write-and-read pattern on the row of five synapses with hold cells

* Five weights are written in turn through WBL, each after the opposite
* rail, then held with WBL parked at 0 V and read one synapse at a time.
* VIN and VREF are driven through 10 kOhm, as in the other benches.
* The written level is limited to VDD (design review U4), so the top
* weight and the opposite rail are 3.3 V or VDD, whichever is lower; at the
* specification's 3.3 V supply they are 3.3 V.
.param top = {min(vdd, 3.3)}
Vtop TOP 0 {top}
Xdut VDD VSS WBL WE1 WE2 WE3 WE4 WE5 RIN1 RIN2 RIN3 RIN4 RIN5 RREF OUT row5_hold
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vref VREF 0 1.65
Rref VREF RREF 10k
Vout OUT 0 1.65

* Every WE is high until 1 us, so the operating point puts each held node
* on WBL at 1.65 V, away from every target. Slot k starts at
* 2 + 11 (k - 1) us: WBL moves to the opposite rail, WE_k rises 0.1 us
* later, WBL moves to the target 5 us into the slot, WE_k falls at 10 us
* and WBL keeps the target for 1 us more.
Vwe1 WE1 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 2.1u 0 2.11u {vdd} 12u {vdd} 12.01u 0)
Vwe2 WE2 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 13.1u 0 13.11u {vdd} 23u {vdd} 23.01u 0)
Vwe3 WE3 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 24.1u 0 24.11u {vdd} 34u {vdd} 34.01u 0)
Vwe4 WE4 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 35.1u 0 35.11u {vdd} 45u {vdd} 45.01u 0)
Vwe5 WE5 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 46.1u 0 46.11u {vdd} 56u {vdd} 56.01u 0)
Vwbl WBL 0 pwl(0 1.65 2u 1.65 2.01u {top} 7u {top} 7.01u 0.9
+ 13u 0.9 13.01u {top} 18u {top} 18.01u 0
+ 24u 0 24.01u 0 29u 0 29.01u 2.4
+ 35u 2.4 35.01u 0 40u 0 40.01u {top}
+ 46u {top} 46.01u {top} 51u {top} 51.01u 1.2
+ 57u 1.2 57.01u 0)

* Reads of 3 us each from 57 us: every input at Vref first (the baseline),
* then each synapse alone at 1.75 V, then synapses 2 and 4 (0 and 3.3 V)
* at 1.55 V.
Vin1 VIN1 0 pwl(0 1.65 60u 1.65 60.01u 1.75 63u 1.75 63.01u 1.65)
Vin2 VIN2 0 pwl(0 1.65 63u 1.65 63.01u 1.75 66u 1.75 66.01u 1.65 75u 1.65 75.01u 1.55 78u 1.55 78.01u 1.65)
Vin3 VIN3 0 pwl(0 1.65 66u 1.65 66.01u 1.75 69u 1.75 69.01u 1.65)
Vin4 VIN4 0 pwl(0 1.65 69u 1.65 69.01u 1.75 72u 1.75 72.01u 1.65 78u 1.65 78.01u 1.55)
Vin5 VIN5 0 pwl(0 1.65 72u 1.65 72.01u 1.75 75u 1.75 75.01u 1.65)
Rin1 VIN1 RIN1 10k
Rin2 VIN2 RIN2 10k
Rin3 VIN3 RIN3 10k
Rin4 VIN4 RIN4 10k
Rin5 VIN5 RIN5 10k

.control
tran 0.2u 81u
let top = v(top)[0]
set targets = ( 0.9 0 2.4 $&top 1.2 )

* Level of each held node 0.9 us after its WE falls, and at every read
let k = 1
foreach target $targets
  let written = 1.3e-5 + 1.1e-5*(k - 1) - 1e-7
  meas tran level find v(xdut.w$&k) at=$&written
  let error = 1000*abs(level - $target)
  echo "written W$&k target $target level $&level"
  echo "write_error_mv = $&error"
  let k = k + 1
end

* Iout leaves OUT into the summing node, so it is the current into Vout.
* Each read is its mean over the last microsecond of its window, because a
* single time point wanders by a few tenths of a nanoampere about a 2 uA
* baseline, as much as the floor. It is taken less the baseline and times
* the sign of (Vw - Vref)(Vin - Vref); the signed read has the 0.1 nA floor
* taken off, and the reads of the 0 and 3.3 V weights are full scale.
meas tran baseline avg i(vout) from=58.95e-6 to=59.95e-6
echo "read baseline iout $&baseline"
let read = 1
foreach cell 1 2 3 4 5 2 4
  if $&read < 6
    set input = 1.75
  else
    set input = 1.55
  end
  let instant = 5.995e-5 + 3e-6*read
  let start = instant - 1e-6
  meas tran iout avg i(vout) from=$&start to=$&instant
  let product = ($targets[$cell] - 1.65)*($input - 1.65)
  let signed = (iout - baseline)*product/abs(product)
  let signed_na = 1e9*signed - 0.1
  echo "read synapse $cell weight $targets[$cell] vin $input iout $&iout"
  echo "signed_iout_na = $&signed_na"
  if abs($targets[$cell] - 1.65) > 1.3
    let signed_ua = 1e6*signed
    echo "fullscale_ua = $&signed_ua"
  end
  let k = 1
  foreach target $targets
    meas tran level find v(xdut.w$&k) at=$&instant
    let error = 1000*abs(level - $target)
    echo "held W$&k target $target level $&level"
    echo "write_error_mv = $&error"
    let k = k + 1
  end
  let read = read + 1
end
.endc

.end
