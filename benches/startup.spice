* Start-up bench

.include lib/testbed.spice
.include lib/stimulus.spice
.include lib/photodiode.spice
.include ../circuits/pixel_core.spice
.include ../circuits/ricora_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tclk=1u e0=2 tint=200 readfirst=0 ia=1n ib=1n tswitch=1 tpd=1 tpdoff=2

* measurement only: the bias current as a w=1 l=4 consumer sees it, gate copied from VBN without loading it
BCOPY VBNPROBE 0 V = v(xdut.vbn)
XPROBE PROBE VBNPROBE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
VPROBE VDRIVE PROBE 0

.control
set num_threads=1
save i(vprobe) v(vdrive)
set worst = 0

* supply ramp with PD low, then PD release with CLK high and with CLK low, each followed for 9 us
foreach release 0 4.2 4.7
  if $release = 0
    alterparam tpd = 1
    alterparam tpdoff = 2
    set label = ramp
  else
    let pdoff = $release*1e-6
    alterparam tpd = 0.2e-6
    alterparam tpdoff = $&pdoff
    if $release < 4.5
      set label = release_clock_high
    else
      set label = release_clock_low
    end
  end
  let stop = ($release + 9)*1e-6
  let last = stop - 0.05e-6
  set stop = "$&stop"
  reset
  tran 1n $stop 0 20n
  meas tran final find i(vprobe) at=$&last
  let final_na = final*1e9

  * Sample just before each clock edge, away from the window's kick on VBN.
  * The current is settled by the sample after the last one outside 5%, so that sample bounds the time.
  let settle = 0
  let edge = 1
  while edge < $release + 9
    let sample = edge*1e-6 - 50e-9
    meas tran current find i(vprobe) at=$&sample
    if abs(current - final) gt 0.05*abs(final)
      let settle = sample*1e6 + 1 - $release
    end
    let edge = edge + 1
  end
  echo "bias_na_$label = $&final_na"
  echo "settle_us_$label = $&settle"
  if abs(final) < 20e-9
    echo "Error: the bias current is $&final_na nA after $label, the reference did not start"
  end
  if settle > $worst
    set worst = "$&settle"
  end
end
echo "settle_us = $worst"
let simulated_us = 9 + 13.2 + 13.7
echo "simulated_us = $&simulated_us"
rusage time
.endc
.end
