* Threshold bench

.include lib/testbed.spice
.include lib/stimulus.spice
.include lib/photodiode.spice
.include ../circuits/pixel_core.spice
.include ../circuits/ricora_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* 8 nA brings the node from VRST to 25 mV above VTHR in about 1.9 us, about four sigma above the
* threshold's mean (4 mV below VTHR on the extracted core, 6.6 mV of sigma); 120 pA then walks it down
* about 3 mV a clock until the first decision. A seed whose threshold lies above the start decides one
* clock into the walk and fails the run, below.
.param tclk=1u e0=3 tint=200 readfirst=0 ia=8n ib=8n tswitch=1

.control
set num_threads=1
save v(vdrive) v(node) v(vthr) v(clk) v(xdut.xcore.rstb)

* forced resets up to e0
stop when time > 3.6u
tran 1n 60u 0 5n
delete all
let half = v(vdrive)[length(v(vdrive))-1]/2
let start = v(vthr)[length(v(vthr))-1] + 0.025
set half = "$&half"

* fast approach to 25 mV above VTHR, then the walk
stop when v(node) < $&start
resume
delete all
let now = time[length(time)-1]
let switch = now + 1e-9
let switch2 = switch + 1e-9
alter @iph[pwl] = [ 0 8e-9 $&switch 8e-9 $&switch2 120e-12 ]
let limit = now + 40e-6
set now = "$&now"
stop when v(xdut.xcore.rstb) < $half
stop when time > $&limit
resume
delete all

* node at the deciding edge and one clock before
meas tran tfirst when v(xdut.xcore.rstb)=$half fall=1 from=$now
let edge = floor(tfirst*1e6 + 0.5)*1e-6
let before = edge - 5e-9
let after = edge - 1e-6 - 5e-9
meas tran vdecided find v(node) at=$&before
meas tran vprevious find v(node) at=$&after
meas tran tedge when v(clk)=$half rise=1 from=$&before
let vthr_mv = vdecided*1000
let step_mv = (vprevious - vdecided)*1000
let decision_ns = (tfirst - tedge)*1e9
let walk_clocks = (edge - $now)*1e6
echo "vthr_mv = $&vthr_mv"
echo "ramp_step_mv = $&step_mv"
echo "decision_ns = $&decision_ns"
echo "walk_clocks = $&walk_clocks"
if step_mv > 4
  echo "Error: the node fell $&step_mv mV in the deciding clock, too coarse for the threshold"
end
if vprevious > $&start
  echo "Error: the node decided one clock into the walk, above its start"
end
let simulated_us = time[length(time)-1]*1e6
echo "simulated_us = $&simulated_us"
rusage time
.endc
.end
