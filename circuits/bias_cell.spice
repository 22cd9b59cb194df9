* Ricora bias cell
* Vgs-over-R reference: Xsense sets the resistor voltage, Xdrive follows it onto the
* resistor, and Xfollower with Xdiode copies the two-Vgs stack onto VBN (translinear).
* VBR is a second diode output for the column sink, whose noise filter would load VBN at start-up.
.subckt bias_cell PD VBN VBR VDD VSS

* enable inverter
Xenable_n enable PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ logic only, long for low leakage
Xenable_p enable PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ logic only, long for low leakage

* supply mirror
Xmirror_diode mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1 $ lvt keeps 0.2 V of headroom for Xdrive at 1.62 V; l=4 against supply ripple
Xmirror_out stack mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ a quarter of the resistor current into the stack, saves power

* core
Xsense stack top VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6.72 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ same current density as Xdiode at a quarter of the current; small gate keeps the top node fast
Xdrive mirror stack top VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ matches Xfollower, so the stack copies onto VBN
* resistor: 10 x 625 um of 0.35 um res_high_po, about 6.2 MOhm, sets 100 nA with the Vgs of Xsense
Xresistor1 top tap1 VSS sky130_fd_pr__res_high_po w=0.35 l=625 $ segment 1 of 10
Xresistor2 tap1 tap2 VSS sky130_fd_pr__res_high_po w=0.35 l=625 $ segment 2 of 10
Xresistor3 tap2 tap3 VSS sky130_fd_pr__res_high_po w=0.35 l=625 $ segment 3 of 10
Xresistor4 tap3 tap4 VSS sky130_fd_pr__res_high_po w=0.35 l=625 $ segment 4 of 10
Xresistor5 tap4 tap5 VSS sky130_fd_pr__res_high_po w=0.35 l=625 $ segment 5 of 10
Xresistor6 tap5 tap6 VSS sky130_fd_pr__res_high_po w=0.35 l=625 $ segment 6 of 10
Xresistor7 tap6 tap7 VSS sky130_fd_pr__res_high_po w=0.35 l=625 $ segment 7 of 10
Xresistor8 tap7 tap8 VSS sky130_fd_pr__res_high_po w=0.35 l=625 $ segment 8 of 10
Xresistor9 tap8 tap9 VSS sky130_fd_pr__res_high_po w=0.35 l=625 $ segment 9 of 10
Xresistor10 tap9 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=625 $ segment 10 of 10

* output
Xfollower VDD stack VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ sources IREF; its current rises exponentially when a load pulls VBN down
Xdiode VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ the interface diode, fixed by the consumers

* column sink reference
Xmirror_read VBR mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1 $ copy of Xmirror_diode, the resistor current of about 100 nA
Xdiode_read VBR VBR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ same as Xdiode, so the sink's w=7 l=4 carries seven times the reference

* power down
Xoff_mirror mirror enable VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ switch, minimum width for leakage
Xoff_stack stack PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ switch, minimum width for leakage
Xoff_vbn VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ switch, holds VBN at VSS
Xoff_vbr VBR PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ switch, holds VBR at VSS

* start-up
* The idle node is high while the stack is low and VBN has no current; it then pulls the mirror down.
Xidle_enable idle_feed PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ switch, no idle pull-up in power-down
Xidle_pull_upper idle_link stack idle_feed VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=6 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ hvt in series pair: 2.4 nA at ff once running; hvt l=6 is the longest valid bin at ss
Xidle_pull_lower idle stack idle_link VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=6 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ second of the series pair
Xidle_sense idle VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ mirrors about 40 nA from VBN, far above the pull-up
Xidle_reset idle PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ switch, clears idle in power-down
Xkick mirror idle VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ about 1 uA kick; longer starts too slowly at ss
Xidle_couple VDD idle sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF lifts idle on a fast supply ramp, where the stack is left floating near 0.5 V at ss

* wire loads
Cvbn VBN VSS 5f $ estimated wire load
Cvbr VBR VSS 3f $ estimated wire load
Cstack stack VSS 2f $ estimated wire load
Ctop top VSS 3f $ estimated wire load
Cmirror mirror VSS 2f $ estimated wire load
Cpd PD VSS 2f $ estimated wire load
.ends bias_cell
