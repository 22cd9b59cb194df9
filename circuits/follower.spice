* Residue source follower

.subckt follower NODE COL READ VRST VDD VSS
* follower, small against the READ step
XM1 VDD NODE COL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ lvt for headroom down to 0.90 V; the least gate area, since its channel charge steps NODE when READ turns the sink on
* READ step compensation
* Turning the sink on forms the follower's channel from NODE's charge and steps NODE down by 5.5 to
* 9 mV, enough to reset a node that sits a few mV above VTHR. A PMOS overlap on NODE, whose source
* and drain rise from VSS to VRST with READ, gives the charge back; its channel forms a little at low
* node levels, where the follower's step is larger too.
XM2 READR NODE READR VRST sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 as=0.2755 ad=0.2755 ps=2.48 pd=2.48 nf=1 $ w from a sweep at three levels and corners: the step stays within -1.1 to +1.3 mV; n-well on VRST
* invert READ
XM3 READB READ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
XM4 READB READ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
* READ onto VRST
XM5 READR READB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
XM6 READR READB VRST VRST sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum; swings READR to VRST, so the compensation does not follow VDD
.ends follower
