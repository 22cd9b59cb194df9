* Pixel integrating node

.subckt pixel_node NODE RSTB VRST VSS
* node capacitor, top plate on NODE
XC1 NODE VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF of MIM: with the input pair, switch, follower and the drawn wiring (about 8 fF) the node is about 39 fF at the typical corner
* reset switch, n-well on VRST so no junction on NODE faces VDD
XM1 NODE RSTB VRST VRST sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ thick oxide: its drain junction leaks 4 fA at ff and 85 C, where the thin-oxide hvt switch leaked 0.28 pA at its field edge; the least size
.ends pixel_node
