replica currents of the weight stage, read at the labelled nodes D and E of each synapse tile alone

* The ten-device tile and the shipped tile each have their own supply. A, B
* and C sit where the neuron holds them at small currents, and A follows VDD
* through a controlled source, so that its current stays out of the VDD pins.
Xten VDDT VSST VW VIN VREF AT BT CT synapse10
Xtwelve VDDS VSSS VW VIN VREF AS BS CS synapse
Vddt VDDT 0 {vdd}
Vsst VSST 0 0
Vdds VDDS 0 {vdd}
Vsss VSSS 0 0
Eat AT DROP VDDT 0 1
Eas AS DROP VDDS 0 1
Vdrop DROP 0 -1.1
Vbt BT 0 1.1
Vct CT 0 1.65
Vbs BS 0 1.1
Vcs CS 0 1.65
Vw VW 0 0
Vin VIN 0 1.65
Vref VREF 0 1.65

* Copies of the M9 diode (four fingers of 2/2, as drawn) and of the M11
* diode, on a supply of their own, later biased at the tiles' D and E.
Vddc VDDC 0 {vdd}
XC9a DCOPY DCOPY VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
XC9b DCOPY DCOPY VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
XC9c DCOPY DCOPY VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
XC9d DCOPY DCOPY VDDC VDDC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Vdcopy DCOPY 0 0
XC11a ECOPY ECOPY 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XC11b ECOPY ECOPY 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XC11c ECOPY ECOPY 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XC11d ECOPY ECOPY 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Vecopy ECOPY 0 0

.control
* With Vw = 0 the M1 string is off, so VSS of the ten-device tile carries
* the M2 string alone (I2), and D takes the M3 string and the M9 diode.
* Values are kept in variables, because a new op drops the vectors of the last.
op
set i2_ten = $&i(vsst)
set vd_ten = $&v(xten.d)
set vd_twelve = $&v(xtwelve.d)
set ve_twelve = $&v(xtwelve.e)

* the diode copies at each node give the current of M9 and of M11
alter vdcopy dc = $vd_ten
op
set i9_ten = $&i(vdcopy)
alter vdcopy dc = $vd_twelve
alter vecopy dc = $ve_twelve
op
set i9_twelve = $&i(vdcopy)
set i11_twelve = $&i(vecopy)

* ten devices: I3 = I2 - I9
let i2 = $i2_ten
let i3 = $i2_ten - $i9_ten
let ratio = i2/i3
echo "ratio = $&ratio"
let value = i2*1e6
echo "ten_i2_ua = $&value"
let value = i3*1e6
echo "ten_i3_ua = $&value"
echo "ten_vd_v = $vd_ten"

* twelve devices: M9 carries I2 and M11 carries I3
let i2 = $i9_twelve
let i3 = -$i11_twelve
let ratio = i2/i3
echo "twelve_ratio = $&ratio"
let value = i2*1e6
echo "twelve_i2_ua = $&value"
let value = i3*1e6
echo "twelve_i3_ua = $&value"
echo "twelve_vd_v = $vd_twelve"
echo "twelve_ve_v = $ve_twelve"
.endc

.end
