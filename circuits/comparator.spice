* Ricora comparator
.subckt comparator INP INN CMP CMPB VCAS FIRE DEC READY RSTB PD VDD VSS

* Input pair
XM_INPUT_P drain_p INP source VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ 1 um2: input capacitance and kickback cap the area; pair offset about 4.8 mV sigma
XM_INPUT_N drain_n INN source VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ matched to M_INPUT_P

* Cascodes on VCAS
XM_CASCODE_P out_p VCAS drain_p VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ low threshold keeps the pair saturated under a 1.45 V gate
XM_CASCODE_N out_n VCAS drain_n VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ matched to M_CASCODE_P

* Timing replica: a third input device on INN that discharges the small timer node,
* which falls faster than the outputs and stops the integration near 0.4 V of output fall.
XM_REPLICA drain_r INN source VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ same as the pair so its current tracks one side
XM_CASCODE_R timer VCAS drain_r VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ same as the pair cascodes
XM_PRECHARGE_R timer restore_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ same as the output precharge
XC_TIMER timer VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ smallest MIM; the timer falls faster than the outputs

* Tail resistor and switch
XM_TAIL tail integrate source VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ switch above the resistor, so the pair stops at once when it opens
XR_TAIL_UPPER tail tap VSS sky130_fd_pr__res_high_po w=0.35 l=98 $ with the lower part sets the tail current; 0.7 of the first 140 + 260 um brings the decision at slow and 1 mV overdrive from 31.7 to 25.5 ns
XR_TAIL_LOWER tap VSS VSS sky130_fd_pr__res_high_po w=0.35 l=182 $ tap at 0.65 of the tail swing sizes the compensation charge
XC_COMPENSATE INP tap sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ the tap rises while the source falls, cancelling the input device charge; 1.1 um keeps the threshold within 4 mV of VTHR at the larger tail current

* Pair clamps
* After a compare, the pair's common source and drains recover for microseconds through the pair
* alone, and their coupling into NODE through the input device made the node's first clock after a
* reset differ from the rest (5.5 mV), and a forced reset start NODE 12 mV above a self-reset.
* Clamping the drains only in a reset left the NODE-side drain, pulled to 0.8 V in each compare, to
* creep back through the cascode's subthreshold current for longer than a clock; its overlap on NODE
* then took 0.5 to 1.9 mV a compare, more in the first after a reset. Source and drains are now held
* at INN whenever the tail is off, so every compare starts from the same state.
XM_CLAMP_SOURCE source integrate clamp_idle INN sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ settles the source in about 1 ns; n-well on INN for drive at the slow corner
XM_CLAMP_DRAIN_P drain_p integrate clamp_reset INN sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ as M_CLAMP_SOURCE; restores the drain within the 30 ns after a compare
XM_CLAMP_DRAIN_N drain_n integrate clamp_reset INN sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ matches M_CLAMP_DRAIN_P, so the drains stay balanced
XM_CLAMP_RESET clamp_reset integrate clamp_idle INN sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ open while the tail integrates; clamping the tail in a forced reset let the pair take no current and never decide
XM_CLAMP_PD clamp_idle PD INN INN sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ open in power-down, so the pair draws no current into INN

* Preamplifier precharge
* The outputs are restored only after FIRE has fallen, so the reset switch is open
* before the pair drains move and kick INP.
XM_PRECHARGE_P out_p restore_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ restores the output within 1 ns; L 0.25 for leakage
XM_PRECHARGE_N out_n restore_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ matched to M_PRECHARGE_P

* Integration capacitors
XC_OUT_P out_p VSS sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ with the timer capacitor sets the stop at about 0.4 V of output fall
XC_OUT_N out_n VSS sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ matched to XC_OUT_P

* Integration end detector
XM_DETECT_ENABLE detect_supply CMPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ blocks the leakage of the short detectors while idle
XM_DETECT_P detect out_p detect_supply VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ backup stop when INP is far above INN; L 0.15 trips about 0.6 V below VDD
XM_DETECT_N detect out_n detect_supply VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ matched to M_DETECT_P
XM_DETECT_R detect timer detect_supply VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ main stop on the timer; same size as the backups
XM_DETECT_RESET detect CMPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ clears the detector while idle

* Latch clock: CMP high and stop detected, one gate after the integration stops
XM_CLOCK_NAND_P1 latch_clock_b CMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ L 0.25 for leakage at the fast corner
XM_CLOCK_NAND_P2 latch_clock_b detect VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ L 0.25 for leakage at the fast corner
XM_CLOCK_NAND_N1 latch_clock_b detect clock_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
XM_CLOCK_NAND_N2 clock_stack CMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
XM_CLOCK_INV_P latch_clock latch_clock_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1 $ drives the latch tail and four precharge gates
XM_CLOCK_INV_N latch_clock latch_clock_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum

* Integrate enable: CMP high and no stop detected
XM_ENABLE_NOR_P1 enable_stack CMPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ L 0.25 for leakage at the fast corner
XM_ENABLE_NOR_P2 integrate detect enable_stack VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ L 0.25 for leakage at the fast corner
XM_ENABLE_NOR_N1 integrate CMPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
XM_ENABLE_NOR_N2 integrate detect VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum

* StrongARM latch
XM_LATCH_TAIL latch_tail latch_clock VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ fast resolution
XM_LATCH_INPUT_P stack_p out_p latch_tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ low threshold: resolves with its gates near 0.8 V at the slow corner
XM_LATCH_INPUT_N stack_n out_n latch_tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ matched to M_LATCH_INPUT_P
* The cross-coupled NMOS pair set most of the threshold spread at 0.5 x 0.15 (about 10 mV sigma at NODE);
* at 1.5 x 0.2 its threshold mismatch is a quarter of that.
XM_LATCH_NMOS_P latch_p latch_n stack_p VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.2 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1 $ cross-coupled; 0.3 um2 for matching, short for speed at the slow corner
XM_LATCH_NMOS_N latch_n latch_p stack_n VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.2 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1 $ matched to M_LATCH_NMOS_P
XM_LATCH_PMOS_P latch_p latch_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ cross-coupled; L 0.25 for leakage
XM_LATCH_PMOS_N latch_n latch_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ matched to M_LATCH_PMOS_P
XM_LATCH_RESET_P latch_p latch_clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ precharge
XM_LATCH_RESET_N latch_n latch_clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ precharge
XM_LATCH_RESET_SP stack_p latch_clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ clears the stack node so no decision carries over
XM_LATCH_RESET_SN stack_n latch_clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ clears the stack node so no decision carries over

* Low-threshold inverters on the latch outputs
* A latch output counts as low only below about 0.6 V, and the other as high only above about 0.9 V,
* so a common-mode dip of both outputs cannot set or reset the decision.
XM_LOW_P_P low_p latch_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ weak pull-up lowers the threshold
XM_LOW_P_N low_p latch_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ strong pull-down lowers the threshold
XM_LOW_N_P low_n latch_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ matched to M_LOW_P_P
XM_LOW_N_N low_n latch_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ matched to M_LOW_P_N

* Set and reset requests (active low)
XM_SET_P1 set_b low_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ L 0.25 for leakage at the fast corner
XM_SET_P2 set_b latch_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ L 0.25 for leakage at the fast corner
XM_SET_N1 set_b low_p set_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
XM_SET_N2 set_stack latch_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
XM_RESET_P1 reset_b low_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ matched to M_SET_P1
XM_RESET_P2 reset_b latch_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ matched to M_SET_P2
XM_RESET_N1 reset_b low_n reset_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ matched to M_SET_N1
XM_RESET_N2 reset_stack latch_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ matched to M_SET_N2

* FIRE driver
XM_FIRE_P FIRE set_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1 $ drives about 3 fF within 1 ns
XM_FIRE_N FIRE set_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum

* Restore enable: CMP low and FIRE low
XM_FIRE_SENSE_P fire_b FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ L 0.25 for leakage at the fast corner
XM_FIRE_SENSE_N fire_b FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
XM_RESTORE_P1 restore_b CMPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ L 0.25 for leakage at the fast corner
XM_RESTORE_P2 restore_b fire_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ L 0.25 for leakage at the fast corner
XM_RESTORE_N1 restore_b CMPB restore_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
XM_RESTORE_N2 restore_stack fire_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum

* SR latch of NAND gates
XM_SR_Q_P1 hold set_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ L 0.25 for leakage at the fast corner
XM_SR_Q_P2 hold hold_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ L 0.25 for leakage at the fast corner
XM_SR_Q_N1 hold set_b hold_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
XM_SR_Q_N2 hold_stack hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
XM_SR_QB_P1 hold_b reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ L 0.25 for leakage at the fast corner
XM_SR_QB_P2 hold_b hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ L 0.25 for leakage at the fast corner
XM_SR_QB_N1 hold_b reset_b hold_b_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
XM_SR_QB_N2 hold_b_stack hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum

* DEC driver
XM_DEC_P DEC hold_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1 $ drives about 5 fF
XM_DEC_N DEC hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum

* READY once either side resolves
XM_READY_P1 READY set_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ L 0.25 for leakage at the fast corner
XM_READY_P2 READY reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ L 0.25 for leakage at the fast corner
XM_READY_N1 READY set_b ready_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
XM_READY_N2 ready_stack reset_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
.ends comparator
