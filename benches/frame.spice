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
save v(vdrive) v(xdut.xcore.rstb) i(v.xdark.vdark) v(n_value) v(t_value) v(col) v(node)

* readout calibration, then the threshold charge in the same run
set edge0 = 5
set qguess = 15.6e-15
.include lib/readout_calibration.control
.include lib/threshold_charge.control
echo "qthr $qthr" >> calibration.txt
set simulated = "$calibrated"

* frames at mid-bin currents, k = 0 for a frame with no reset; each ends a few clocks after its
* last reset (k = 4, 6, 10, 20 and 40) or at half the threshold charge (k = 0)
set kset = ( 4 6 10 20 40 0 )
set tintset = ( 14 21 25 30 50 20 )
set readset = ( 0 0 0 0 0 0 )
set alsoset = ( 0 0 0 0 0 0 )
.include lib/frames.control
let simulated_us = $simulated*1e6 + 6*($edge0 + 0.6) + 14 + 21 + 25 + 30 + 50 + 20
echo "simulated_us = $&simulated_us"
rusage time
.endc
.end
