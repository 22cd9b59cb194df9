* Estimate bench

.include lib/testbed.spice
.include lib/stimulus.spice
.include lib/photodiode.spice
.include lib/counter.spice
XCOUNTER CLK RST_N DECBUF EN PD N_VALUE T_VALUE OVER VDRIVE 0 counter
.include ../circuits/pixel_core.spice
.include ../circuits/ricora_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tclk=1u e0=5 tint=400 readfirst=0 ia=1n ib=1n tswitch=1

.control
set num_threads=1
save v(vdrive) v(xdut.xcore.rstb) i(v.xdark.vdark) v(n_value) v(t_value) v(col) v(node)

* readout calibration, then the threshold charge in the same run
set edge0 = 5
set qguess = 15.6e-15
.include lib/readout_calibration.control
.include lib/threshold_charge.control
echo "qthr $qthr" >> calibration.txt
set simulated = "$calibrated"

* frames at mid-bin currents ending 1, k/2 and k-1 clocks after the last reset, READ before and after
* the last reset, a k = 10 frame whose closing edge would decide, and a k = 40 frame whose READ rises
* half a clock before an edge at which NODE lies about 5 mV above the threshold, with the reset at the
* edge after it
set kset = ( 10 10 10 40 40 40 )
set tintset = ( 31 39 30 41 79 42 )
set readset = ( 0 31.5 0 0 56.5 0 )
set alsoset = ( 0 35 0 0 60 0 )
.include lib/frames.control
let simulated_us = $simulated*1e6 + 6*($edge0 + 0.6) + 31 + 39 + 30 + 41 + 79 + 42
echo "simulated_us = $&simulated_us"
rusage time
.endc
.end
