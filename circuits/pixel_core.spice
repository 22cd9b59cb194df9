* Pixel core

.subckt pixel_core NODE VRST VTHR CMP CMPB ENL PD READ COL DEC READY VDD VSS
* node and reset switch
XNODE NODE RSTB VRST VSS pixel_node
* comparator, cascodes on VRST
XCOMP NODE VTHR CMP CMPB VRST FIRE DEC READY RSTB PD VDD VSS comparator
* reset switch driver
XDRIVE FIRE CMP ENL PD RSTB VDD VSS reset_driver
* residue readout
XREAD NODE COL READ VRST VDD VSS follower
C1 FIRE VSS 1f $ estimated wire load
C2 DEC VSS 2f $ estimated wire load
.ends pixel_core
