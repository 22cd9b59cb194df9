* Power bench

.include lib/testbed.spice
.include lib/stimulus.spice
.include lib/photodiode.spice
.include ../circuits/pixel_core.spice
.include ../circuits/ricora_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* the current is set from the threshold charge for 3.5 clocks a reset; the deck checks the spacing
.param tclk=1u e0=6 tint=200 readfirst=0 ia=4n ib=4n tswitch=1

.control
set num_threads=1
save v(vdrive) v(xdut.xcore.rstb) i(vmeasure) i(v.xphoto.vdark)

* threshold charge at this corner
set edge0 = 6
set iguess = 0.7e-9
.include lib/threshold_charge.control

* 4 clocks a reset
let iphoto = $qthr/3.5e-6 - $idark
alterparam ia = $&iphoto
alterparam ib = $&iphoto
alterparam tswitch = 1
alterparam tint = 200
reset
tran 1n 51u 0 5n
let half = v(vdrive)[length(v(vdrive))-1]/2
meas tran tfirst when v(xdut.xcore.rstb)=$&half fall=1 from=10.6u
meas tran tlast when v(xdut.xcore.rstb)=$&half fall=3 from=10.6u
let spacing = (tlast - tfirst)*1e6/2
echo "clocks_per_reset = $&spacing"
if abs(spacing - 4) > 0.1
  echo "Error: the bench current gives $&spacing clocks a reset, not 4"
end
meas tran supply avg i(vmeasure) from=11u to=51u
let integrating_uw = supply*v(vdrive)[length(v(vdrive))-1]*1e6
echo "integrating_uw = $&integrating_uw"
rusage time
.endc
.end
