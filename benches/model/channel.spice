* Model bench channel run

* One transient of the whole channel with the counter in d_cosim. It narrows the threshold charge, then
* runs one frame at a current of about 6.65 clocks a reset (k = 7, between the bins of the other benches)
* with READ and the residue sample as in a frame, then a dark interval of compares after the frame's
* closing reset. The caller includes the header, the netlist, ricora_channel, the testbed, the
* photodiode, the counter library and the standard cells ahead of this file.
* Writes channel_schedule.txt (name value) and channel_trace.txt (wrdata), and echoes its progress.

.param tclk=1u e0=5 ifirst={15.6e-15/5.5e-6}

* supply, clock and the idle pins; EN, READ, SAMPLE and IPH are set again once the threshold is known
VSUPPLYSOURCE VSUPPLY 0 pwl(0 0 1u {vdd})
VCLK CLK_N 0 pulse({vdd} 0 {tclk-0.5n} 1n 1n {tclk/2-1n} {tclk})
VEN EN_N 0 pwl(0 {vdd} {(e0+0.5)*tclk} {vdd} {(e0+0.5)*tclk+1n} 0)
VPD PD_N 0 {vdd}
VREAD READ_N 0 pwl(0 {vdd} 1 {vdd})
VSAMPLE SAMPLE_N 0 pwl(0 {vdd} 1 {vdd})
VRESET RESET_N 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)

* no photocurrent while the forced resets hold the node
IPH NODE 0 pwl(0 0 {(e0-0.2)*tclk} 0 {(e0-0.2)*tclk+1n} {ifirst})

XCOUNTER CLK RST_N DECBUF EN PD N_VALUE T_VALUE OVER VDRIVE 0 counter

.control
set num_threads=1
save v(vdrive) v(node) v(col) v(xdut.xcore.rstb) v(n_value) v(t_value) i(v.xdark.vdark)

* schedule
let edge0 = 5
let qguess = 15.6e-15
let ifast = qguess/5.5e-6
let stages = 2
* A node whose reset level follows its level at the decision narrows slowly: five stages reach 0.2 %
* where three left 5.8 % (a reset switch 4 um long, tt).
let most_stages = 5
let bracket_target = 0.01
* the bench's own limit on the bracket (BRACKET_LIMIT in model_bench.py)
let bracket_limit = 0.02
let crossing = 6
let frame_clocks = 26
let frame_target = 6.65
let dark_compares = 5
let lead = 21e-9
echo "model channel: forced resets up to edge $&edge0"

* forced resets up to edge0, half the supply, the replica junction's dark current
let pause = (edge0 + 0.6)*1e-6
stop when time > $&pause
tran 1n 400u 0 5n
delete all
let supply = v(vdrive)[length(v(vdrive))-1]
let half = supply/2
set half = "$&half"
let dark1 = (edge0 - 3.25)*1e-6
let dark2 = (edge0 - 0.25)*1e-6
* A failed measure keeps an older value, so each starts from a value that no measure can give.
let darkcurrent = 1
meas tran darkcurrent avg i(v.xdark.vdark) from=$&dark1 to=$&dark2
if darkcurrent = 1
  echo "Error: model channel: no dark current from the replica junction"
end
let idark = -darkcurrent
let from = (edge0 - 0.5)*1e-6
let start = -1
meas tran start when v(xdut.xcore.rstb)=$half rise=1 from=$&from
if start < 0
  echo "Error: model channel: no forced release at edge $&edge0"
end
let current = ifast + idark

* first interval, fast, from the forced release
stop when v(xdut.xcore.rstb) < $half
resume
delete all
let edge = floor(time[length(time)-1]*1e6 + 0.5)*1e-6
let low = current*(edge - 1e-6 - start)
let high = current*(edge - start)
let first_bracket = (high - low)/high
let previous = edge
echo "model channel: first decision at edge $&edge"

* narrowing stages from a self-reset, each crossing the bracket in about crossing clocks
* A stage that decides before its slow current brackets the charge by one fast clock from its own
* release; further stages, up to most_stages, narrow that. It happens where the forced release leaves
* NODE at another level than a self-reset does, and the first bracket is then not a self-reset's.
let stage = 1
let release_stage1 = 0
let bracket = first_bracket
let trip_time = 0
let islow = ifast
while stage <= most_stages
  stop when v(xdut.xcore.rstb) > $half
  resume
  delete all
  let from = previous + 0.02e-6
  let release = -1
  meas tran release when v(xdut.xcore.rstb)=$half rise=1 from=$&from
  if release < 0
    echo "Error: model channel: no release in stage $&stage"
  end
  if stage = 1
    let release_stage1 = release
    let edge_stage1 = previous
  end

  * slow current and its switch, so that the first slow edge carries the bracket's lower end less a margin
  let margin = 0.1*(high - low)
  let target = low - margin
  let slow = (high - low + 2*margin)/(crossing*1e-6)
  let edge = ceil((release + target/current)*1e6 - 1e-6)*1e-6
  let lead_time = (current*(edge - release) - target)/(current - slow)
  let switch = edge - lead_time
  let now = time[length(time)-1]
  let hold = now + 1e-9
  if switch < hold
    let edge = edge + 1e-6
    let lead_time = (current*(edge - release) - target)/(current - slow)
    let switch = edge - lead_time
  end
  let islow = slow - idark
  let switch2 = switch + 1e-9
  alter @iph[pwl] = [ 0 $&ifast $&hold $&ifast $&switch $&ifast $&switch2 $&islow ]

  * decision of this stage
  let limit = edge + 2*crossing*1e-6
  stop when v(xdut.xcore.rstb) < $half
  stop when time > $&limit
  resume
  delete all
  let now = time[length(time)-1]
  let decided = floor(now*1e6 + 0.5)*1e-6
  * A stage past the first that makes no decision within its window leaves its node above the bracket:
  * the previous stage's bracket stands if it is within the bench's limit (a node whose reset level
  * follows its decision level), and the frame's forced reset starts from here.
  if now > limit - 0.01e-6
    if stage > 1 and bracket < bracket_limit
      echo "model channel: stage $&stage made no decision within its window; the bracket of the stage before stands"
      let previous = decided
      break
    end
    echo "Error: model channel: stage $&stage made no decision within its window"
  end
  if decided <= switch
    let high = current*(decided - release)
    let low = current*(decided - 1e-6 - release)
  else
    let high = current*(switch - release) + slow*(decided - switch)
    let low = high - slow*1e-6
    if decided - 1e-6 <= switch
      let low = current*(decided - 1e-6 - release)
    end
  end
  let bracket = (high - low)/high
  let trip_time = decided - release
  echo "model channel: stage $&stage decided at edge $&decided, bracket $&bracket"
  let previous = decided
  let stage = stage + 1
  if stage > stages and bracket < bracket_target
    break
  end
end
let qthr = (low + high)/2
let delay = (release_stage1 - edge_stage1)*1e6

* frame: forced reset at edge frame_edge, EN taken high at the next edge (index 1), closed at index frame_clocks
let frame_edge = decided*1e6 + 1
let frame_total = qthr/((frame_target - delay)*1e-6)
let frame_current = frame_total - idark
let now = time[length(time)-1]
let back = now + 0.01e-6
let back2 = back + 1e-9
let close = (frame_edge + frame_clocks)*1e-6
let close2 = close + 1e-9
let close3 = close + 2e-9
alter @iph[pwl] = [ 0 $&islow $&back $&islow $&back2 $&frame_current $&close2 $&frame_current $&close3 0 ]
let enlow = (edge0 + 0.5)*1e-6
let enlow2 = enlow + 1e-9
let forced = (frame_edge - 0.5)*1e-6
let forced2 = forced + 1e-9
let opened = (frame_edge + 0.5)*1e-6
let opened2 = opened + 1e-9
let closing = close - 0.5e-6
let closing2 = closing + 1e-9
let reopened = close + 0.5e-6
let reopened2 = reopened + 1e-9
alter @ven[pwl] = [ 0 $&supply $&enlow $&supply $&enlow2 0 $&forced 0 $&forced2 $&supply $&opened $&supply $&opened2 0 $&closing 0 $&closing2 $&supply $&reopened $&supply $&reopened2 0 ]

* READ and the sample switch 3.5 clocks before the closing edge; the switch opens 20 ns before it
* READ falls 10 ns before the closing edge, after the sample, so that its step on NODE is cleared by the
* closing reset and does not fall into the idle slope before the first dark compare.
let read = close - 3.5e-6
let read2 = read + 1e-9
let sample_open = close - 20e-9
let sample_open1 = sample_open - 1e-9
let read_fall = close - 10e-9
let read_fall2 = read_fall + 1e-9
alter @vread[pwl] = [ 0 $&supply $&read $&supply $&read2 0 $&read_fall 0 $&read_fall2 $&supply ]
alter @vsample[pwl] = [ 0 $&supply $&read $&supply $&read2 0 $&sample_open1 0 $&sample_open $&supply ]

* frame, then dark compares after the closing reset
let stop_time = close + (dark_compares + 1)*1e-6
echo "model channel: frame from edge $&frame_edge, $&frame_clocks clocks at $&frame_current A"
stop when time > $&stop_time
resume
delete all

* schedule and trace for the bench
let qthr_low = low
let qthr_high = high
echo "tclk 1e-6" > channel_schedule.txt
echo "half_supply $&half" >> channel_schedule.txt
echo "junction_dark_current $&idark" >> channel_schedule.txt
echo "first_release $&start" >> channel_schedule.txt
echo "first_bracket $&first_bracket" >> channel_schedule.txt
echo "qthr_low $&qthr_low" >> channel_schedule.txt
echo "qthr_high $&qthr_high" >> channel_schedule.txt
echo "trip_time $&trip_time" >> channel_schedule.txt
echo "release_edge $&edge_stage1" >> channel_schedule.txt
echo "release_time $&release_stage1" >> channel_schedule.txt
echo "frame_edge $&frame_edge" >> channel_schedule.txt
echo "frame_clocks $&frame_clocks" >> channel_schedule.txt
echo "frame_current $&frame_current" >> channel_schedule.txt
echo "read_time $&read" >> channel_schedule.txt
echo "sample_lead $&lead" >> channel_schedule.txt
echo "dark_compares $&dark_compares" >> channel_schedule.txt
echo "stop $&stop_time" >> channel_schedule.txt
set wr_singlescale
set wr_vecnames
let rstb = v(xdut.xcore.rstb)
let darkreplica = -i(v.xdark.vdark)
wrdata channel_trace.txt v(node) v(col) rstb v(n_value) v(t_value) darkreplica
let simulated_us = stop_time*1e6
echo "model channel: simulated $&simulated_us us"
.endc
