* Clock phase generator

.subckt phase_gen CLK EN PD VBN READY CMP CMPB ENL VDD VSS
* invert clock
XM1 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum, the only gate that toggles in power-down
XM2 CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
* latch PD, transparent while CLK is low
XMP1 PD CLKB PIN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ input gate, minimum
XMP2 PD CLK PIN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ input gate, minimum
XMP3 PDLB PIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ forward inverter, minimum
XMP4 PDLB PIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ forward inverter, minimum
XMP5 PDL PDLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ feedback inverter, minimum
XMP6 PDL PDLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ feedback inverter, minimum
XMP7 PDL CLK PIN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ hold gate, minimum
XMP8 PDL CLKB PIN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ hold gate, minimum
* latch EN, transparent while CLK is low
XME1 EN CLKB EIN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ input gate, minimum
XME2 EN CLK EIN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ input gate, minimum
XME3 ENLB EIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ forward inverter, minimum
XME4 ENLB EIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ forward inverter, minimum
XME5 ENL ENLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ feedback inverter, minimum
XME6 ENL ENLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ feedback inverter, minimum
XME7 ENL CLK EIN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ hold gate, minimum
XME8 ENL CLKB EIN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ hold gate, minimum
* gate clock with latched PD
XM3 CLKGB CLK GATEN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1 $ series pair, doubled width
XM4 GATEN PDLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1 $ series pair
XM5 CLKGB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
XM6 CLKGB PDLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
XM7 CLKG CLKGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
XM8 CLKG CLKGB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
* hold the reset a fixed time after the decision
* The pull-down is a copy of the bias reference, so the hold time tracks VBN and not the gate drive.
XM9 HOLD READY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ fast release of the hold node
XM10 HOLD READY STARVE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ switch of the starved pull-down
XM11 STARVE HOLDBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ twice the w=1 l=4 reference, sets about 10 ns
* local copy of VBN, so the hold stage's switching does not kick the shared bias line
XM30 VBN VDD HOLDBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ about 300 kOhm, with the MIM a 60 ns filter
XC1 HOLDBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds the starve bias against the hold stage's kick
XM12 HELD HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ long channel limits crowbar on the slow input
XM13 HELD HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ long channel limits crowbar on the slow input
* end the window, set by HELD and cleared while the clock is low
XM14 OVERB HELD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
XM15 OVERB OVER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
XM16 OVERB HELD NORA VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1 $ series pair, doubled width
XM17 NORA OVER VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1 $ series pair
XM18 OVER CLKGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
XM19 OVER OVERB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
XM20 OVER CLKGB NORB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1 $ series pair, doubled width
XM21 NORB OVERB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1 $ series pair
* window is gated clock and not over
XM22 CMPX CLKGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
XM23 CMPX OVER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
XM24 CMPX CLKGB NORC VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1 $ series pair, doubled width
XM25 NORC OVER VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1 $ series pair
XM26 CMPB CMPX VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1 $ drives comparator clock gates
XM27 CMPB CMPX VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1 $ drives comparator clock gates
XM28 CMP CMPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1 $ drives comparator and reset driver
XM29 CMP CMPB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1 $ drives comparator and reset driver
C1 CMP VSS 3f $ estimated wire load
C2 CMPB VSS 3f $ estimated wire load
.ends phase_gen
