* Column sink

.subckt column_sink COL READ VBR VDD VSS
* sink, mirror of VBR
XM1 SINKDRAIN FILTER VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 as=2.03 ad=2.03 ps=14.58 pd=14.58 nf=1 $ seven times the w=1 l=4 reference: 0.88 to 1.12 uA over the corners; w=10 carried 1.6 uA at slow and left COL 25 mV above the knee at NODE 0.90 V
* bias noise filter
* The bias cell's thermal noise reaches COL one to one through the sink, so VBR is filtered. The sink
* gate stays on the filter and READ switches the sink's drain: switching the gate shared the filter's
* charge with 0.34 pF of gate at each READ and sagged the bias for microseconds.
XR1 VBR FILTER VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kOhm, a pole near 0.25 MHz with the MIM and the sink gate
XC1 FILTER VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
* drain switch
XM2 COL READ SINKDRAIN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ about 3.5 kOhm on, 5 mV of the sink's headroom at 1.5 uA (ss, cold, low passives), where w=1 left the column 23.8 mV above the knee; l=0.5 for leakage at 85 C
* filter charge compensation
* Entering saturation at READ, the sink gate gives up its drain-side channel charge and lifts FILTER
* by about 8 mV, which took microseconds to leave through VBR. A device of a third of the sink's gate
* area forms its channel from FILTER at the same moment and cancels the lift.
XM3 READB FILTER READB VSS sky130_fd_pr__nfet_01v8 w=2.03 l=4 as=0.5887 ad=0.5887 ps=4.64 pd=4.64 nf=1 $ 0.29 of the sink's gate area, as w=2.9 was to w=10 (a sweep there: 2.5 left +1.3 mV, 3.3 left -0.8 mV at tt); unscaled it dipped FILTER by 2 mV
* invert READ
XM4 READB READ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
XM5 READB READ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
C1 SINKDRAIN VSS 1f $ estimated wire load
C2 READB VSS 1f $ estimated wire load
.ends column_sink
