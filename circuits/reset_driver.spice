* Reset switch driver

.subckt reset_driver FIRE CMP ENL PD RSTB VDD VSS
* invert latched enable
XM1 ENLB ENL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum, drives one gate pair
XM2 ENLB ENL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum
* pull RSTB low on PD, FIRE, or CMP with EN low
XM3 RSTB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ power-down hold, not timed
XM4 RSTB FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1 $ self-reset starts within 1 ns of FIRE
XM5 RSTB CMP FORCE VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1 $ forced reset in the compare window
XM6 FORCE ENLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1 $ series pair, doubled width
* pull RSTB high to release
XM7 RSTB FIRE PULLA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ slow release edge: the switch opens about 5 ns after the window ends, once the preamplifier has restored
XM8 PULLA PD PULLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1 $ stack member
XM9 PULLB CMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1 $ parallel pair for CMP + ENLB
XM10 PULLB ENLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1 $ parallel pair
.ends reset_driver
