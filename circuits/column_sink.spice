* Column sink

.subckt column_sink COL READ VBR VDD VSS
* sink, mirror of VBR
* Ten copies of the w=1 l=4 reference diode. The kit's corner shift of the threshold grows at narrow
* widths, so a single w=7 device carried 8.7 times the reference at ff and 11.4 times at ss, and the
* sink spread from 0.62 to 1.51 uA over the crossings; matched copies carry ten times it at every corner.
XM1_1 SINKDRAIN FILTER VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ 0.97 to 1.00 uA at the three corners, 0.72 to 1.32 uA at the crossings
XM1_2 SINKDRAIN FILTER VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XM1_3 SINKDRAIN FILTER VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XM1_4 SINKDRAIN FILTER VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XM1_5 SINKDRAIN FILTER VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XM1_6 SINKDRAIN FILTER VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XM1_7 SINKDRAIN FILTER VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XM1_8 SINKDRAIN FILTER VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XM1_9 SINKDRAIN FILTER VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XM1_10 SINKDRAIN FILTER VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
* bias noise filter
* The bias cell's thermal noise reaches COL one to one through the sink, so VBR is filtered. The sink
* gate stays on the filter and READ switches the sink's drain: switching the gate shared the filter's
* charge with 0.34 pF of gate at each READ and sagged the bias for microseconds.
XR1 VBR FILTER VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kOhm, a pole near 0.25 MHz with the MIM and the sink gate
XC1 FILTER VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
* drain switch
XM2 COL READ SINKDRAIN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ about 7 kOhm on, 7 mV of the sink's headroom; l=0.5 for leakage at 85 C
* filter charge compensation
* Entering saturation at READ, the sink gate gives up its drain-side channel charge and lifts FILTER
* by about 8 mV, which took microseconds to leave through VBR. A device of 0.29 of the sink's gate
* area forms its channel from FILTER at the same moment and cancels the lift.
XM3 READB FILTER READB VSS sky130_fd_pr__nfet_01v8 w=2.9 l=4 as=0.841 ad=0.841 ps=6.38 pd=6.38 nf=1 $ 0.29 of the sink's gate area; FILTER is 0.11 to 0.26 mV low 1.5 us after READ at tt, slow, fast and the two outer crossings (design runs)
* invert READ
XM4 READB READ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
XM5 READB READ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
C1 SINKDRAIN VSS 1f $ estimated wire load
C2 READB VSS 1f $ estimated wire load
.ends column_sink
