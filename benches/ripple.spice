* Ripple bench

.include lib/testbed.spice
.include lib/stimulus.spice
.include lib/photodiode.spice
.include ../circuits/pixel_core.spice
.include ../circuits/ricora_channel.spice
* blocks that stay schematic, for the drawn core's own configuration
.include ../circuits/column_sink.spice
.include ../circuits/phase_gen.spice
.include ../circuits/bias_cell.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* 270 pA takes about 0.2 V from the node in the 30 clocks of the frame, so no reset falls in it.
* The shift does not grow with the frame, so 30 clocks show it.
.param tclk=1u e0=5 tint=30 readfirst=0 ia=270p ib=270p tswitch=1

.control
set num_threads=1
save v(vdrive) v(col) v(xdut.xcore.rstb)

* frame without ripple
alterparam ripple = 0
alterparam ripplephase = 0
reset
tran 1n 35.2u 0 5n
let half = v(vdrive)[length(v(vdrive))-1]/2
meas tran lowest min v(xdut.xcore.rstb) from=5.6u to=34.9u
if lowest < half
  echo "Error: a reset fell inside the ripple frame"
end
meas tran residue find v(col) at=34.979u
set residue_quiet = "$&residue"
echo "residue_quiet_v = $&residue"

* ripple rising with CLK
alterparam ripple = 0.05
alterparam ripplephase = 0
reset
tran 1n 35.2u 0 5n
let half = v(vdrive)[length(v(vdrive))-1]/2
meas tran lowest min v(xdut.xcore.rstb) from=5.6u to=34.9u
if lowest < half
  echo "Error: a reset fell inside the ripple frame"
end
meas tran residue find v(col) at=34.979u
set residue_rising = "$&residue"
echo "residue_rising_v = $&residue"

* ripple rising with the falling edge of CLK
alterparam ripple = 0.05
alterparam ripplephase = 500n
reset
tran 1n 35.2u 0 5n
let half = v(vdrive)[length(v(vdrive))-1]/2
meas tran lowest min v(xdut.xcore.rstb) from=5.6u to=34.9u
if lowest < half
  echo "Error: a reset fell inside the ripple frame"
end
meas tran residue find v(col) at=34.979u
set residue_falling = "$&residue"
echo "residue_falling_v = $&residue"

* larger shift of the two phases
let shift_rising = abs($residue_rising - $residue_quiet)*1000
let shift_falling = abs($residue_falling - $residue_quiet)*1000
let residue_shift_mv = shift_rising
if shift_falling > shift_rising
  let residue_shift_mv = shift_falling
end
echo "shift_rising_mv = $&shift_rising"
echo "shift_falling_mv = $&shift_falling"
echo "residue_shift_mv = $&residue_shift_mv"
let simulated_us = 3*35.2
echo "simulated_us = $&simulated_us"
rusage time
.endc
.end
