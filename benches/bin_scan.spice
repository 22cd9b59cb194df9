* Bin edge scan

.include lib/testbed.spice
.include lib/stimulus.spice
.include lib/photodiode.spice
.include lib/counter.spice
XCOUNTER CLK RST_N DECBUF EN PD N_VALUE T_VALUE OVER VDRIVE 0 counter
.include ../circuits/pixel_core.spice
.include ../circuits/ricora_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tclk=1u e0=5 tint=201 readfirst=0 ia=0.4n ib=0.4n tswitch=1

* Search range: positions in the k = 4 bin (0 at Qthr/(4 Tclk), 1 at Qthr/(3 Tclk)), centre and half width.
* The sources only carry the settings to the control section, which reads them as @VSETTING[dc].
.param centre=0.06 width=0.1 steps=5
VCENTRE SETTING_CENTRE 0 {centre}
VWIDTH SETTING_WIDTH 0 {width}
VSTEPS SETTING_STEPS 0 {steps}
RSETTINGS SETTING_CENTRE 0 1meg

.control
set num_threads=1
save v(vdrive) v(xdut.xcore.rstb) i(v.xphoto.vdark)

* Search settings, kept as variables: each analysis makes a new plot, which leaves earlier vectors behind.
let setting = @vcentre[dc]
set centre = "$&setting"
let setting = @vwidth[dc]
set width = "$&setting"
let setting = floor(@vsteps[dc] + 0.5)
set steps = "$&setting"
echo "centre = $centre"

* threshold charge at this corner, which leaves the run paused at a decision
set edge0 = 5
set qguess = 15.6e-15
.include lib/threshold_charge.control
set simulated = "$calibrated"
echo "bin_scan: threshold charge $&qthr_fc fC, release delay $delay clocks"

* Each probe holds one current for two intervals from a self-reset and judges the second. The first
* follows a release set by the previous current's decision, whose overdrive and so its delay differ.
let previousedge = decided
let icurrent = islow
let lower = ($centre) - ($width)
let upper = ($centre) + ($width)
let probe = 0
let probes = $steps + 2
let delaysum = 0
let delaycount = 0
let delaylongest = 0
let failed = 0
while probe < probes
  if probe = 0
    let position = lower
  end
  if probe = 1
    let position = upper
  end
  if probe > 1
    let position = (lower + upper)/2
  end

  * photocurrent of this probe, switched while the reset holds the node
  let total = $qthr*(0.25 + position/12)/1e-6
  let iprobe = total - $idark
  let formula = ceil($qthr/(total*1e-6))
  let now = time[length(time)-1]
  let change = now + 0.01e-6
  let change2 = change + 1e-9
  alter @iph[pwl] = [ 0 $&icurrent $&change $&icurrent $&change2 $&iprobe ]
  let icurrent = iprobe

  * two intervals, each from its release to its deciding edge
  let interval = 1
  let inside = 1
  let clocklist = vector(2)
  let delaylist = vector(2)
  while interval < 3
    stop when v(xdut.xcore.rstb) > $half
    resume
    delete all
    let from = previousedge + 0.01e-6
    let release = -1
    meas tran release when v(xdut.xcore.rstb)=$half rise=1 from=$&from
    if release < previousedge
      echo "Error: bin_scan found no release after the edge at $&previousedge s"
      let failed = 1
      break
    end
    let limit = release + 8e-6
    stop when v(xdut.xcore.rstb) < $half
    stop when time > $&limit
    resume
    delete all
    let now = time[length(time)-1]
    if now > limit - 0.01e-6
      echo "Error: bin_scan made no decision within 8 clocks at position $&position"
      let failed = 1
      break
    end
    let edge = floor(now*1e6 + 0.5)*1e-6
    let clocks = floor((edge - previousedge)*1e6 + 0.5)
    let delay = (release - previousedge)*1e6
    let clocklist[interval - 1] = clocks
    let delaylist[interval - 1] = delay
    if interval > 1
      if clocks <> 4
        let inside = 0
      end
    end
    let previousedge = edge
    let interval = interval + 1
  end
  if failed = 1
    break
  end

  * this probe's line
  let c1 = clocklist[0]
  let c2 = clocklist[1]
  let d1 = delaylist[0]
  let d2 = delaylist[1]
  echo "probe position $&position current $&total formula $&formula clocks $&c1 $&c2 delay $&d1 $&d2"

  * release delay of the judged intervals
  let delaysum = delaysum + d2
  let delaycount = delaycount + 1
  if d2 > delaylongest
    let delaylongest = d2
  end

  * range ends first, then halve the range on the side that holds the edge
  if probe = 0
    let insidelower = inside
  end
  if probe = 1
    let insideupper = inside
    if insidelower = insideupper
      echo "Error: bin_scan found the same clocks per reset at both ends of $&lower to $&upper"
      let failed = 1
      break
    end
  end
  if probe > 1
    if inside = insidelower
      let lower = position
    else
      let upper = position
    end
  end
  let probe = probe + 1
end

* edge between the last two probes
if failed = 0
  let edgeposition = (lower + upper)/2
  let edgestep = upper - lower
  let edgecurrent = 0.25 + edgeposition/12
  let deadfraction = 4 - 1/edgecurrent
  if insideupper = 0
    let deadfraction = 3 - 1/edgecurrent
  end
  let delaymean = delaysum/delaycount
  echo "edge_position = $&edgeposition"
  echo "edge_step = $&edgestep"
  echo "edge_dead_clocks = $&deadfraction"
  echo "release_delay_mean_clocks = $&delaymean"
  echo "release_delay_longest_clocks = $&delaylongest"
end
let now = time[length(time)-1]
let simulated_us = now*1e6
echo "simulated_us = $&simulated_us"
rusage time
.endc
.end
