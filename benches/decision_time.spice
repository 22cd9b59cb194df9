* Decision time bench

.include lib/testbed.spice
.include lib/stimulus.spice
.include lib/photodiode.spice
.include ../circuits/pixel_core.spice
.include ../circuits/ricora_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The threshold lies from about 10 mV below VTHR to 30 mV above it, by corner and drawn wiring, so the
* bench finds it first. 8 nA brings the node from VRST to 45 mV above VTHR in about 1.8 us, and 200 pA
* walks it down about 5 mV a clock to a first decision. After that reset the node comes down fast to
* 3 mV above its level one clock before that decision, which leaves room for the fast approach's
* overshoot (up to 2 mV), and 26 pA walks it by 0.55 to 0.9 mV a clock over the node's 29 to 46 fF, so
* the deciding clock of that walk has at most that much overdrive.
* The fine walk may need to cover the coarse step (5 mV), the 3 mV start and the approach's overshoot,
* at 0.44 mV a clock where the overshoot recovers: 17 clocks at tt on the extracted core. It may run
* 30 clocks, and stops at the decision.
.param tclk=1u e0=3 tint=200 readfirst=0 ia=8n ib=8n tswitch=1

.control
set num_threads=1
save v(vdrive) v(node) v(vthr) v(clk) v(dec) v(xdut.xcore.rstb)

* forced resets up to e0
echo "decision_time: forced resets up to edge 3"
stop when time > 3.6u
tran 1n 60u 0 5n
delete all
let half = v(vdrive)[length(v(vdrive))-1]/2
let start = v(vthr)[length(v(vthr))-1] + 0.045
set half = "$&half"

* fast approach to 45 mV above VTHR, then the coarse walk
echo "decision_time: fast approach to VTHR + 45 mV"
stop when v(node) < $&start
resume
delete all
let now = time[length(time)-1]
let switch = now + 1e-9
let switch2 = switch + 1e-9
alter @iph[pwl] = [ 0 8e-9 $&switch 8e-9 $&switch2 200e-12 ]
let limit = now + 14e-6
echo "decision_time: coarse walk"
stop when v(xdut.xcore.rstb) < $half
stop when time > $&limit
resume
delete all
let coarse = time[length(time)-1]
let failed = 0
let vcoarse = -1
let vabove = -1
if coarse > limit - 10e-9
  echo "Error: no decision within 14 us of the coarse walk"
  let failed = 1
else
  let coarseedge = floor(coarse*1e6 + 0.5)*1e-6 - 5e-9
  let aboveedge = coarseedge - 1e-6
  meas tran vcoarse find v(node) at=$&coarseedge
  meas tran vabove find v(node) at=$&aboveedge
  if vcoarse < 0
    echo "Error: the node level at the coarse decision was not measured"
    let failed = 1
  end
  if vabove < 0
    echo "Error: the node level one clock before the coarse decision was not measured"
    let failed = 1
  end
end

* fast approach after the reset's release, then the fine walk
if failed = 0
  let target = vabove + 0.003
  echo "decision_time: coarse decision between $&vcoarse and $&vabove V"
  let switch = coarse + 1e-9
  let switch2 = switch + 1e-9
  alter @iph[pwl] = [ 0 200e-12 $&switch 200e-12 $&switch2 8e-9 ]
  stop when v(xdut.xcore.rstb) > $half
  resume
  delete all
  stop when v(node) < $&target
  resume
  delete all
  let now = time[length(time)-1]
  let switch = now + 1e-9
  let switch2 = switch + 1e-9
  alter @iph[pwl] = [ 0 8e-9 $&switch 8e-9 $&switch2 26e-12 ]
  let limit = now + 30e-6
  set now = "$&now"
  echo "decision_time: fine walk from $now s"
  stop when v(xdut.xcore.rstb) < $half
  stop when time > $&limit
  resume
  delete all

  * on to the release, 300 ns past the reset's start
  let past = time[length(time)-1] + 0.3e-6
  stop when time > $&past
  resume
  delete all
end
let simulated_us = time[length(time)-1]*1e6

* A failed measure keeps an old value, so each one starts from a value that no run can give.
let tfirst = -1
let tedge = -1
let tdec = -1
let trelease = -1
let vdecided = -1
let vprevious = -1

* first reset after the fine walk started
if failed = 0
  meas tran tfirst when v(xdut.xcore.rstb)=$half fall=1 from=$now
  if tfirst < 0
    echo "Error: no decision within 30 us of the fine walk"
    let failed = 1
  end
end

* deciding edge, DEC and release
if failed = 0
  let edge = floor(tfirst*1e6 + 0.5)*1e-6
  let before = edge - 5e-9
  let after = edge - 1e-6 - 5e-9
  meas tran vdecided find v(node) at=$&before
  meas tran vprevious find v(node) at=$&after
  meas tran tedge when v(clk)=$half rise=1 from=$&before
  meas tran tdec when v(dec)=$half rise=1 from=$&before
  meas tran trelease when v(xdut.xcore.rstb)=$half rise=1 from=$&tfirst
  if tedge < 0
    echo "Error: no clock edge found at the decision"
    let failed = 1
  end
  if tdec < tedge
    echo "Error: DEC did not rise after the deciding edge"
    let failed = 1
  end
  if trelease < tfirst
    echo "Error: the reset switch was not released after the decision"
    let failed = 1
  end
  if vdecided < 0
    echo "Error: the node level at the deciding edge was not measured"
    let failed = 1
  end
  if vprevious < 0
    echo "Error: the node level one clock before the decision was not measured"
    let failed = 1
  end
end

* figures
if failed = 0
  let overdrive_mv = (vprevious - vdecided)*1000
  let decision_ns = (tdec - tedge)*1e9
  let release_ns = (trelease - tedge)*1e9
  let dead_fraction = (trelease - tedge)/1e-6
  let walk_clocks = (edge - $now)*1e6
  if vprevious > target
    echo "Error: the node decided one clock into the fine walk, above its start, so the overdrive is not small"
  else
    if overdrive_mv > 1
      echo "Error: the node fell $&overdrive_mv mV in the deciding clock, more than 1 mV"
    else
      echo "walk_clocks = $&walk_clocks"
      echo "overdrive_mv = $&overdrive_mv"
      echo "decision_ns = $&decision_ns"
      echo "release_ns = $&release_ns"
      echo "dead_fraction = $&dead_fraction"
      echo "simulated_us = $&simulated_us"
    end
  end
end
rusage time
.endc
.end
