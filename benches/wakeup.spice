* Wake-up bench

.include lib/testbed.spice
.include lib/stimulus.spice
.include lib/photodiode.spice
.include ../circuits/pixel_core.spice
.include ../circuits/ricora_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* 25 nA takes the released node below the threshold within about half a clock
.param tclk=1u e0=2 tint=200 readfirst=0 ia=25n ib=25n tswitch=1 tpd=0.2u tpdoff=5.2u

.control
set num_threads=1
save v(vdrive) v(xdut.xcore.rstb) v(pd)
set worst = 0
foreach release 5.2 5.7
  if $release < 5.5
    set phase = clock_high
  else
    set phase = clock_low
  end
  let releasetime = $release*1e-6
  alterparam tpdoff = $&releasetime
  let stop = releasetime + 8e-6
  let from = releasetime - 1e-6
  set stop = "$&stop"
  set from = "$&from"
  reset
  tran 1n $stop 0 5n
  let half = v(vdrive)[length(v(vdrive))-1]/2
  meas tran woken when v(pd)=$&half fall=1 from=$from
  let after = woken + 0.1e-6
  meas tran decided when v(xdut.xcore.rstb)=$&half fall=1 from=$&after
  let edges = ceil((decided - woken)*1e6 - 0.1)
  echo "first_decision_clocks_$phase = $&edges"
  if edges > $worst
    set worst = "$&edges"
  end
end
echo "first_decision_clocks = $worst"
let simulated_us = 13.2 + 13.7
echo "simulated_us = $&simulated_us"
rusage time
.endc
.end
