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
.endc

.end
