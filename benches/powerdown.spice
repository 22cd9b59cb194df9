* Power-down bench

.include lib/testbed.spice
.include lib/stimulus.spice
.include lib/photodiode.spice
.include ../circuits/pixel_core.spice
.include ../circuits/ricora_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* PD rises at 2 us and the clock keeps running; the node is held in reset
.param tclk=1u e0=6 tint=200 readfirst=0 ia=1n ib=1n tswitch=1 tpd=2u tpdoff=1

.control
set num_threads=1
save i(vmeasure)
tran 1n 32u 0 5n
meas tran supply avg i(vmeasure) from=22u to=32u
let idd_na = supply*1e9
echo "idd_na = $&idd_na"
echo "simulated_us = 32"
rusage time
.endc
.end
