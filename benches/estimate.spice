* Estimate bench

.include lib/testbed.spice
.include lib/stimulus.spice
.include lib/photodiode.spice
.include lib/counter.spice
XCOUNTER CLK RST_N DECBUF EN PD N_VALUE T_VALUE OVER VDRIVE 0 counter
.include ../circuits/pixel_core.spice
.include ../circuits/ricora_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tclk=1u e0=6 tint=200 readfirst=0 ia=0.4n ib=0.4n tswitch=1

.control
set num_threads=1
save v(vdrive) v(xdut.xcore.rstb) i(v.xphoto.vdark) v(n_value) v(t_value) v(col) v(node)

* threshold charge at this corner
set edge0 = 6
set iguess = 0.7e-9
.include lib/threshold_charge.control

* column level against charge and lag
.include lib/readout_calibration.control

* frames at mid-bin currents, k = 0 for a frame with no reset
set kset = ( 10 10 10 10 40 40 40 )
set tintset = ( 31 35 39 30 41 60 79 )
.include lib/frames.control

* READ step left after compensation
.include lib/read_step.control
rusage time
.endc
.end
