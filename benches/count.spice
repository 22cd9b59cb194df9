* Count bench

.include lib/testbed.spice
.include lib/stimulus.spice
.include lib/photodiode.spice
.include lib/counter.spice
XCOUNTER CLK RST_N DECBUF EN PD N_VALUE T_VALUE OVER VDRIVE 0 counter
.include ../circuits/pixel_core.spice
.include ../circuits/ricora_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tclk=1u e0=5 tint=201 readfirst=0 ia=0.4n ib=0.4n tswitch=1

.control
set num_threads=1
save v(vdrive) v(xdut.xcore.rstb) i(v.xdark.vdark) v(n_value) v(over)

* threshold charge at this corner
set edge0 = 5
set qguess = 15.6e-15
.include lib/threshold_charge.control
set simulated = "$calibrated"

* 200 clocks at 3.5 and 39.5 clocks a reset
alterparam tint = 201
alterparam tswitch = 1
foreach bin 3.5 39.5
  let iphoto = $qthr/($bin*1e-6) - $idark
  set iphoto = "$&iphoto"
  alterparam ia = $iphoto
  alterparam ib = $iphoto
  reset
  tran 1n 207u 0 5n
  meas tran nread find v(n_value) at=206.6u
  meas tran overread find v(over) at=206.6u
  let counted = floor(nread + 0.5)
  let expected = floor(200/ceil($qthr/(($iphoto + $idark)*1e-6)))
  let error = abs(counted - expected)
  if $bin < 10
    set label = k4
  else
    set label = k40
  end
  echo "n_$label = $&counted"
  echo "n_expected_$label = $&expected"
  echo "over_$label = $&overread"
  echo "n_error_$label = $&error"
end
let simulated_us = $simulated*1e6 + 2*207
echo "simulated_us = $&simulated_us"
rusage time
.endc
.end
