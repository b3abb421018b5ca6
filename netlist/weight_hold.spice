* weight_hold: the weight VW held on MIM capacitors, written from WBL through a transmission gate while WE is high
.subckt weight_hold VDD VSS WBL WE VW

* the transmission gate, L = 2 um: MN on WE, MP on its complement WEB
XMN VW WE WBL VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2
XMP VW WEB WBL VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2

* the inverter that makes WEB from WE
XMNI WEB WE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMPI WEB WE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5

* the hold capacitors, top plate (capm) on VW and metal-3 plate on VSS: one
* each side of the column kept free for the synapse's VIN
XC1 VW VSS sky130_fd_pr__cap_mim_m3_1 w=18.04 l=25.37
XC2 VW VSS sky130_fd_pr__cap_mim_m3_1 w=51.87 l=25.37
.ends weight_hold
