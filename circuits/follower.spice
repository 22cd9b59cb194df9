* Residue source follower

.subckt follower NODE COL READ VBN VDD VSS
* follower, small against the READ step
XM1 VDD NODE COL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ lvt for headroom down to 0.90 V; the least gate area, since its channel charge steps NODE when READ turns the sink on
* column sink, mirror of VBN
XM2 COL SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1 $ ten times the w=1 l=4 reference for 1 uA
* bias noise filter, always charged
* The bias cell's thermal noise reaches COL one to one through the sink, so VBN is filtered. The filter
* stays charged between reads: charging 1.8 pF at each READ sagged VBN for microseconds.
XR1 VBN FILTER VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kOhm, a pole near 0.3 MHz with the MIM
XC1 FILTER VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF; the sink gate takes 16% of its charge at READ and it recovers in 0.5 us
* sink gate switch
XM3 FILTER READ SINKGATE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ passes VBN, below 0.8 V
XM4 SINKGATE READB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ holds the sink off
* invert READ
XM5 READB READ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
XM6 READB READ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
C1 COL VSS 2f $ estimated wire load inside the core
.ends follower
