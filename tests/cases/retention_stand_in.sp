* stand-in hold cell with known figures, for the retention bench's own test
*
* An ideal switch (1 kOhm on, 1e15 Ohm off) writes VW from WBL less 5 mV, so
* the write error is 5 mV. It opens as WE falls past 3.25 V, so the 10 fF
* from WE to VW then steps VW down by nearly 3.3 V times 10 fF over the
* node's capacitance. 1 TOhm drains VW to VSS, so the droop is the held
* level times 2 ms over 1 TOhm times that capacitance, and VW falls.
.subckt weight_hold VDD VSS WBL WE VW
Voff WBL WBLO dc 5m
S1 WBLO VW WE VSS stand_in_switch
.model stand_in_switch sw vt=3.25 vh=0 ron=1k roff=1e15
C1 VW VSS 1p
Cfeed WE VW 10f
Rleak VW VSS 1e12
.ends weight_hold

* stand-in load: the synapse's gates on VW as 20 fF, nothing else
.subckt multiplier VDD VSS VW VIN VREF OUT
Cgates VW VSS 20f
.ends multiplier
