retention of the weight on the hold cell, loaded by one synapse on its neuron

* The hold cell drives the multiplier's VW, as it does in a row. The write
* line WBL and the write enable WE come from ideal sources with 10 ns edges.
Xhold VDD VSS WBL WE VW weight_hold
Xload VDD VSS VW VINR VREFR OUT multiplier
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin VIN 0 1.65
Vref VREF 0 1.65
Rin VIN VINR 10k
Rref VREF VREFR 10k
Vout OUT 0 1.65

* WE is high from the start, so that every operating point finds VW on
* WBL, and falls at 40 us. WBL first holds the rail opposite to the level
* (0 V for 1.65 V and above, the top rail below), so that the cell is
* written across most of the range, then the level from 10 us, and from
* 42 us the level at which it is parked for the hold, 0 V or the top rail.
* The written level is limited to VDD (design review U4), so the top rail
* is 3.3 V or VDD, whichever is lower; at the specification's 3.3 V supply
* it is 3.3 V. opposite_high and parked_high pick the top rail (1) or 0 V (0).
.param top = {min(vdd, 3.3)}
.param level = 0.3
.param opposite_high = 1
.param parked_high = 0
Vwe WE 0 pwl(0 {vdd} 40u {vdd} 40.01u 0)
Vwbl WBL 0 pwl(0 {opposite_high*top} 10u {opposite_high*top} 10.1u {level} 42u {level} 42.1u {parked_high*top})

* A unit current into VW for the small-signal capacitance of the held node
Icap 0 VW dc 0 ac 1

* A millivolt over 2 ms asks for tight tolerances on every node. ngspice's
* gmin of 1e-12 S across each junction would leak 2.7 pA from VW at 0.3 or
* 3.0 V, as much as the switch itself at 85 C, so it is set 1000 times lower.
.options reltol=1e-5 vntol=1e-8 abstol=1e-15 gmin=1e-15 method=gear

.control
* Capacitance of the held node from the imaginary part of its admittance at
* 1 MHz. The switch is closed at this operating point, so the real part
* holds its conductance and the imaginary part the capacitors, the wiring,
* the synapse's gates and the closed switch's channel.
ac lin 1 1e6 1e6
let cap = 1e12*imag(1/v(vw))/(2*pi*1e6)
echo "cap_pf = $&cap"
destroy all

* The written level is read at 39.9 us, just before WE falls; the held
* level at 41.2 us, 1.1 us after WE is low and before WBL moves; the end of
* the hold 2 ms after that. Each figure is a magnitude; the signed levels
* are on the line before.
foreach level 0.3 1.65 3.0
  foreach parked_high 0 1
    let v_level = $level
    alterparam level = $level
    if $level < 1.65
      alterparam opposite_high = 1
    else
      alterparam opposite_high = 0
    end
    alterparam parked_high = $parked_high
    if $parked_high = 1
      set parked = top
    else
      set parked = 0
    end
    reset
    tran 0.1e-6 2.05e-3 0 5e-6
    meas tran v_written find v(vw) at=39.9e-6
    meas tran v_held find v(vw) at=41.2e-6
    meas tran v_end find v(vw) at=2.0412e-3
    let write_error = abs(v_written - v_level)*1000
    let step = abs(v_held - v_written)*1000
    let droop = abs(v_end - v_held)*1000
    echo "case level $level parked $parked written $&v_written held $&v_held end $&v_end"
    echo "write_error_mv = $&write_error"
    echo "step_mv = $&step"
    echo "droop_mv = $&droop"
    destroy all
  end
end
.endc

.end
