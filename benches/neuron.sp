neuron mirror gain error at one and five synapses of full-scale current

Xdut VDD VSS A B C neuron
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vc C 0 1.65
Ip A 0 0
In VDD B 0

.control
* Vc carries the difference of the two outputs, so one mirror runs at a time
* with the other input at zero.

* P side, M7 sources into C
alter ip dc = 3u
op
let p_error_3ua_pct = 100*(i(vc)/3u - 1)
echo "mirror_error_pct = $&p_error_3ua_pct"
echo "p_error_3ua_pct = $&p_error_3ua_pct"
alter ip dc = 15u
op
let p_error_15ua_pct = 100*(i(vc)/15u - 1)
echo "mirror_error_pct = $&p_error_15ua_pct"
echo "p_error_15ua_pct = $&p_error_15ua_pct"

* N side, M16 sinks from C
alter ip dc = 0
alter in dc = 3u
op
let n_error_3ua_pct = 100*(-i(vc)/3u - 1)
echo "mirror_error_pct = $&n_error_3ua_pct"
echo "n_error_3ua_pct = $&n_error_3ua_pct"
alter in dc = 15u
op
let n_error_15ua_pct = 100*(-i(vc)/15u - 1)
echo "mirror_error_pct = $&n_error_15ua_pct"
echo "n_error_15ua_pct = $&n_error_15ua_pct"

* The two mirrors swept from 0.5 to 70 uA, the most that sixteen synapses
* draw, one side at a time: "sweep: SIDE IIN V(input) IOUT", where V(input)
* is A for side p and B for side n, and IOUT is the magnitude in Vc. The
* Verilog-A model's fit (model/fit.tcl) reads these lines.
alter in dc = 0
foreach current 0.5u 1u 2u 3u 5u 8u 12u 16u 20u 25u 30u 40u 50u 60u 70u
  alter ip dc = $current
  op
  let forced = $current
  let out = i(vc)
  echo "sweep: p $&forced $&v(a) $&out"
end
alter ip dc = 0
foreach current 0.5u 1u 2u 3u 5u 8u 12u 16u 20u 25u 30u 40u 50u 60u 70u
  alter in dc = $current
  op
  let forced = $current
  let out = -i(vc)
  echo "sweep: n $&forced $&v(b) $&out"
end
.endc

.end
