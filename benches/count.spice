* Count bench

.include lib/testbed.spice
.include lib/stimulus.spice
.include lib/photodiode.spice
.include lib/counter.spice
XCOUNTER CLK RST_N DECBUF EN PD N_VALUE T_VALUE OVER VDRIVE 0 counter
.include ../circuits/pixel_core.spice
.include ../circuits/ricora_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tclk=1u e0=6 tint=201 readfirst=0 ia=0.4n ib=0.4n tswitch=1

.control
set num_threads=1
save v(vdrive) v(xdut.xcore.rstb) i(v.xphoto.vdark) v(n_value) v(over)

* threshold charge at this corner
let edge0 = 6
let iguess = 0.4e-9
.include lib/threshold_charge.control

* 200 clocks at 3.5 and 39.5 clocks a reset
alterparam tint = 201
alterparam tswitch = 1
let readout = 207.6e-6
foreach bin 3.5 39.5
  let iphoto = qthr/($bin*1e-6) - idark
  alterparam ia = $&iphoto
  alterparam ib = $&iphoto
  reset
  tran 1n 208u 0 5n
  meas tran nread find v(n_value) at=$&readout
  meas tran overread find v(over) at=$&readout
  let counted = floor(nread + 0.5)
  let expected = floor(200/ceil(qthr/((iphoto + idark)*1e-6)))
  let error = abs(counted - expected)
  if $bin < 10
    let n_error_k4 = error
    echo "n_k4 = $&counted"
    echo "n_expected_k4 = $&expected"
  else
    let n_error_k40 = error
    echo "n_k40 = $&counted"
    echo "n_expected_k40 = $&expected"
  end
end
echo "n_error_k4 = $&n_error_k4"
echo "n_error_k40 = $&n_error_k40"
rusage time
.endc
.end
