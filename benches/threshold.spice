* Threshold bench

.include lib/testbed.spice
.include lib/stimulus.spice
.include lib/photodiode.spice
.include ../circuits/pixel_core.spice
.include ../circuits/ricora_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* 4.7 nA brings the node of about 39 fF to about 1.10 V in 2.9 us, then 115 pA walks it down about 3 mV a clock
.param tclk=1u e0=4 tint=200 readfirst=0 ia=4.7n ib=115p tswitch=6.9u

.control
set num_threads=1
save v(vdrive) v(node) v(clk) v(xdut.xcore.rstb)
tran 1n 48u 0 5n
let half = v(vdrive)[length(v(vdrive))-1]/2
meas tran tfirst when v(xdut.xcore.rstb)=$&half fall=1 from=7.2u
let edge = floor(tfirst*1e6 + 0.5)*1e-6
let before = edge - 5e-9
let after = edge - 1e-6 - 5e-9
meas tran vdecided find v(node) at=$&before
meas tran vprevious find v(node) at=$&after
meas tran tedge when v(clk)=$&half rise=1 from=$&before
let vthr_mv = vdecided*1000
let step_mv = (vprevious - vdecided)*1000
let decision_ns = (tfirst - tedge)*1e9
echo "vthr_mv = $&vthr_mv"
echo "ramp_step_mv = $&step_mv"
echo "decision_ns = $&decision_ns"
if step_mv > 4
  echo "Error: the node fell $&step_mv mV in the deciding clock, too coarse for the threshold"
end
rusage time
.endc
.end
