* Power bench

.include lib/testbed.spice
.include lib/stimulus.spice
.include lib/photodiode.spice
.include ../circuits/pixel_core.spice
.include ../circuits/ricora_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tclk=1u e0=5 tint=400 readfirst=0 ia=1n ib=1n tswitch=1

.control
set num_threads=1
save v(vdrive) v(xdut.xcore.rstb) i(vmeasure) i(v.xdark.vdark)

* threshold charge at this corner
set edge0 = 5
set qguess = 15.6e-15
.include lib/threshold_charge.control

* 4 clocks a reset, in the same run
let iphoto = $qthr/3.5e-6 - $idark
let now = time[length(time)-1]
let change = now + 0.005e-6
let change2 = change + 1e-9
let current = iphoto
alter @iph[pwl] = [ 0 $&current $&change $&current $&change2 $&current ]
let limit = now + 26e-6
stop when time > $&limit
resume
delete all

* whole intervals from the second decision on
meas tran tfirst when v(xdut.xcore.rstb)=$half fall=2 from=$&now
meas tran tlast when v(xdut.xcore.rstb)=$half fall=6 from=$&now
let spacing = (tlast - tfirst)*1e6/4
echo "clocks_per_reset = $&spacing"
if abs(spacing - 4) > 0.1
  echo "Error: the bench current gives $&spacing clocks a reset, not 4"
end
meas tran supply avg i(vmeasure) from=$&tfirst to=$&tlast
let integrating_uw = supply*v(vdrive)[length(v(vdrive))-1]*1e6
echo "integrating_uw = $&integrating_uw"
let simulated_us = time[length(time)-1]*1e6
echo "simulated_us = $&simulated_us"
rusage time
.endc
.end
