* Photodiode junction

.subckt photodiode CATHODE ANODE
* kit junction, about 5 fF, with its own dark current
XD1 ANODE JUNCTION sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=9
* sense of the dark current
VDARK JUNCTION CATHODE 0
.ends photodiode
