output over the whole weight range against the best-fit bilinear product

Xdut VDD VSS VW VINR VREFR OUT multiplier
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vw VW 0 dc 0 ac 0
Vin VIN 0 dc 1.55 ac 0
Vref VREF 0 dc 1.65 ac 0
Rin VIN VINR 10k
Rref VREF VREFR 10k
Vout OUT 0 1.65

.control
* Every grid point goes to the log as "grid: VIN VW IOUT", and the post
* script fits g (Vw - Vref)(Vin - Vref) to all of them. The same point's
* tail T, neuron inputs A and B and supply current go to "node: VIN VW T A B
* IDD", which the Verilog-A model's fit reads (model/fit.tcl).
foreach input 1.55 1.60 1.65 1.70 1.75
  alter vin dc = $input
  dc vw 0 3.3 0.1
  let iout = i(vout)
  let weight = v(vw)
  let tail = v(xdut.xsynapse.t)
  let left = v(xdut.a)
  let right = v(xdut.b)
  let supply = -i(vdd)
  let point = 0
  while point < length(iout)
    let value = iout[point]
    let level = weight[point]
    echo "grid: $input $&level $&value"
    let t = tail[point]
    let a = left[point]
    let b = right[point]
    let idd = supply[point]
    echo "node: $input $&level $&t $&a $&b $&idd"
    let point = point + 1
  end
end

* Input capacitances at full-scale weight and Vin = Vref, the bandwidth
* bench's point, from the imaginary part of the source's current at 1 kHz
* with 1 V on it alone: "cap: NAME FARADS". VIN and VREF are read through
* their 10 kOhm, which is a million times less than the gates' reactance
* there. (At Vw = Vref the tail has no set level, and VREF's reading there
* is not a capacitance.)
alter vw dc = 3.3
alter vin dc = 1.65
alter @vw[acmag] = 1
ac lin 1 1k 1k
let cw = -imag(i(vw))/(2*pi*1e3)
echo "cap: vw $&cw"
alter @vw[acmag] = 0
alter @vin[acmag] = 1
ac lin 1 1k 1k
let cin = -imag(i(vin))/(2*pi*1e3)
echo "cap: vin $&cin"
alter @vin[acmag] = 0
alter @vref[acmag] = 1
ac lin 1 1k 1k
let cref = -imag(i(vref))/(2*pi*1e3)
echo "cap: vref $&cref"
.endc

.end
