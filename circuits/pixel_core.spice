* Pixel core

* children, so that LVS has the whole circuit
.include pixel_node.spice
.include comparator.spice
.include reset_driver.spice
.include follower.spice

.subckt pixel_core NODE VRST VTHR CMP CMPB ENL PD READ COL DEC READY VDD VSS
* node and reset switch
XNODE NODE RSTB VRST VSS pixel_node
* comparator, cascodes on VRST
XCOMP NODE VTHR CMP CMPB VRST FIRE DEC READY RSTB PD VDD VSS comparator
* reset switch driver
XDRIVE FIRE CMP ENL PD RSTB VDD VSS reset_driver
* residue readout
XREAD NODE COL READ VRST VDD VSS follower
.ends pixel_core
