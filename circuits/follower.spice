* Residue source follower

.subckt follower NODE COL READ VRST VDD VSS
* follower, small against the READ step
XM1 VDD NODE COL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ lvt for headroom down to 0.90 V; the least gate area, since its channel charge steps NODE when READ turns the sink on
* READ step compensation
* Turning the sink on forms the follower's channel from NODE's charge, about 0.2 fC at every corner and
* node level with the sink at 1 uA (4.5 mV at slow to 6.3 mV at fast), enough to reset a node that sits
* a few mV above VTHR. A PMOS overlap on NODE, whose source and drain rise from VSS to VRST with READ,
* gives the charge back. The column, left high by the reset level, falls further at READ at low node
* levels and takes more through the follower's overlap; the PMOS overlap gives more there at the fast
* corner, and less at the slow one.
XM2 READR NODE READR VRST sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08 nf=1 $ w from the readout bench on the extracted core, whose wiring couples READ into NODE: 1 left +1.6 to +3.0 mV, 0.55 left -1.0 to -1.7 mV, 0.75 leaves -0.36 to +0.69 mV over three levels and corners; n-well on VRST
* invert READ
XM3 READB READ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
XM4 READB READ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
* READ onto VRST
XM5 READR READB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
XM6 READR READB VRST VRST sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum; swings READR to VRST, so the compensation does not follow VDD
.ends follower
