* Frame bench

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
save v(vdrive) v(xdut.xcore.rstb) i(v.xphoto.vdark) v(n_value) v(t_value) v(col) v(node)

* readout calibration, then the threshold charge in the same run
set edge0 = 5
set qguess = 15.6e-15
.include lib/readout_calibration.control
.include lib/threshold_charge.control
echo "qthr $qthr" >> calibration.txt
echo "delay $delay" >> calibration.txt
set simulated = "$calibrated"

* frames of 50 clocks at mid-bin currents, k = 0 for a frame with no reset
set kset = ( 4 6 10 20 40 0 )
set tintset = ( 50 50 50 50 50 50 )
set readset = ( 0 0 0 0 0 0 )
set alsoset = ( 0 0 0 0 0 0 )
.include lib/frames.control
let simulated_us = $simulated*1e6 + 6*($edge0 + 50.6)
echo "simulated_us = $&simulated_us"
rusage time
.endc
.end
